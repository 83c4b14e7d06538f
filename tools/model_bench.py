#!/usr/bin/env python3
"""Real-number model against the transistors: one ngspice session on the inl netlist, then Icarus."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kalvi_measure import (CODES, NS, MeasurementError, measure_inl, read_table,  # noqa: E402
                           solve_levels, state_sweeps, switch_curves, transient_columns)
from model_measure import (RECORD, RECORD_CYCLES, extract_parameters, fit_tau, format_parameters,  # noqa: E402
                           inl_difference, read_levels, read_record, sfdr_dbc, signed_inl,
                           sine_codes)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INL_DECK = os.path.join(ROOT, "benches", "inl.sp")
MODEL_SOURCES = [os.path.join(ROOT, "rtl", "kalvi_logic.sv"),
                 os.path.join(ROOT, "model", "kalvi_dac_model.sv")]
TESTBENCH = os.path.join(ROOT, "benches", "kalvi_model_tb.sv")
PARAMETER_FILE = "kalvi_model.params"
CODE_FILE = "kalvi_model_codes.hex"
SFDR_POINTS = 20

# The inl deck changes code 255 to 0 between its sweeps with no forced
# current, at step_at. The record of the step runs 15 ns from the edge, which
# holds the 2.5 ns driver delay, the tail down to one LSB and a 2 ns final
# window, and ends before the forced current moves again 20 ns after the edge.
STEP_PARAMETER = re.compile(r"^\.param step_at=(\d+(?:\.\d+)?)n$", re.MULTILINE)
STEP_RECORD_NS = 15


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def session_deck():
    """The inl bench's deck with the run's models and cells."""
    with open(INL_DECK) as handle:
        lines = handle.read().splitlines(keepends=True)
    body = "".join(lines[1:]).replace("$ROOT", ROOT)
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    return ("Kalvi model characterisation on the inl netlist\n" + header.rstrip("\n") + "\n"
            + f".include {os.environ['SIGNOFF_NETLIST']}\n" + body)


def step_edge_ns(deck):
    """Time of the code 255 to 0 step in the inl deck."""
    found = STEP_PARAMETER.findall(deck)
    if len(found) != 1:
        raise MeasurementError(f"the inl deck holds {len(found)} lines '.param step_at=...n', not one")
    return float(found[0])


def run_ngspice(name, text):
    path = os.path.join(folder(), f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder(), capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder(), f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")

    # a failed transient leaves the data of the one before, so any error voids the run
    for line in output.splitlines():
        if "error" in line.lower() or "too small" in line.lower():
            raise MeasurementError(f"ngspice reported '{line.strip()}' in {name}.sp, see {name}.log")


def run_icarus(name, *plusargs):
    """Output of the model testbench, run in the run folder beside the parameter file."""
    binary = os.path.join(folder(), f"{name}.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *MODEL_SOURCES, TESTBENCH],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed on {TESTBENCH}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder(), capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder(), f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or any(line.startswith(("FATAL", "ERROR")) for line in output.splitlines()):
        raise MeasurementError(f"vvp failed on {name}, see {name}.log")
    return result.stdout


def measure_session(path):
    """Transistor levels, load, model parameters and step fit from the session's data files."""
    record = read_table(os.path.join(path, "inl.dat"))
    on, off = (switch_curves(sweep) for sweep in state_sweeps(record))
    levels, load = solve_levels(on, off)
    parameters = extract_parameters(on)
    time, volts = transient_columns(record, "v(iout)")
    with open(INL_DECK) as handle:
        edge = step_edge_ns(handle.read()) * NS
    window = (time >= edge - 5 * NS) & (time <= edge + STEP_RECORD_NS * NS)
    if time[-1] < edge + STEP_RECORD_NS * NS:
        raise MeasurementError(f"the record ends before the step at {edge / NS:g} ns has settled")
    step = fit_tau(time[window], volts[window], edge, falling=True)
    return levels, load, parameters, step


def characterise():
    """One ngspice session, its figures, and the model's parameter file written from them."""
    run_ngspice("session", session_deck())
    levels, load, parameters, step = measure_session(folder())
    seed = os.environ.get("SIGNOFF_SEED")
    run = (f"{os.path.relpath(os.path.join(folder(), 'session.sp'), ROOT)} at "
           f"{os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
           + (f"mismatch seed {seed}" if seed else "without mismatch"))
    with open(os.path.join(folder(), PARAMETER_FILE), "w") as handle:
        handle.write(format_parameters(parameters, step["tau_s"], run))
    return levels, load, parameters, step


def bench_model():
    levels, load, parameters, step = characterise()
    model = read_levels(run_icarus("model_inl"))
    difference, code = inl_difference(model, levels)
    own = measure_inl(np.arange(CODES), model)
    transistors = measure_inl(np.arange(CODES), levels)
    return {
        "inl_diff_lsb": difference,
        "inl_diff_code": code,
        "inl_lsb": own["inl_lsb"],
        "dnl_lsb": own["dnl_lsb"],
        "inl_signed_lsb": signed_inl(model)[code],
        "transistor_inl_lsb": transistors["inl_lsb"],
        "transistor_dnl_lsb": transistors["dnl_lsb"],
        "span_v": own["span_v"],
        "transistor_span_v": transistors["span_v"],
        "load_ohm": load,
        "unit_current_ua": parameters["unit_current_a"] * 1e6,
        "unit_conductance_na_per_v": parameters["unit_conductance_s"] * 1e9,
        "tau_ns": step["tau_s"] / NS,
    }


def bench_sfdr():
    _, _, parameters, step = characterise()
    with open(os.path.join(folder(), CODE_FILE), "w") as handle:
        handle.write("".join(f"{code:02x}\n" for code in sine_codes()))
    record = read_record(run_icarus("model_sfdr", "+record"), RECORD * SFDR_POINTS)
    amplitude = 2 * np.abs(np.fft.rfft(record)[RECORD_CYCLES]) / record.size
    return {"sfdr_dbc": sfdr_dbc(record),
            "fundamental_v": amplitude,
            "tau_ns": step["tau_s"] / NS,
            "unit_conductance_na_per_v": parameters["unit_conductance_s"] * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the converter model and measure it.")
    parser.add_argument("figure", choices=["inl", "sfdr"])
    arguments = parser.parse_args(argv)
    try:
        figures = bench_model() if arguments.figure == "inl" else bench_sfdr()
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
