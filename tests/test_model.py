import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kalvi_measure as km  # noqa: E402
import model_bench as mb  # noqa: E402
import model_measure as mm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"

UNIT = 73.3e-6
CONDUCTANCE = 80e-9
LOAD = 37.5
NOMINAL = np.array(mm.UNITS, dtype=float)


# Synthetic switch curves

def sweep(weights, conductance=CONDUCTANCE, steered=True, unit=UNIT):
    """Curves as switch_curves gives them, for pairs that follow the model's own law."""
    volts = np.linspace(-0.08, 0.85, 300)
    if steered:
        currents = np.array([weight * unit - units * conductance * (volts - mm.MID_V)
                             for weight, units in zip(weights, mm.UNITS)])
    else:
        currents = np.zeros((km.SWITCHES, volts.size))
    return {"swept": volts / LOAD - currents.sum(axis=0), "volts": volts, "currents": currents}


def write_sweep(path, curves):
    names = ["time", "v(iout)", "v(sweep)"] + [f"@n.xdut.xswitch{pair}.xm1.nsg13_hv_pmos[ide]"
                                              for pair in range(km.SWITCHES)]
    rows = np.vstack([np.arange(curves["volts"].size) * 20e-9, curves["volts"], curves["swept"],
                      curves["currents"]]).T
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def step_record(tau, edge=300e-9, delay=2.5e-9, span=0.71, stop=315e-9):
    time = np.concatenate(([edge - 5e-9, edge], edge + np.linspace(0.01e-9, stop - edge, 3000)))
    moving = np.clip(time - edge - delay, 0, None)
    return time, span * (1 - np.exp(-moving / tau))


STEP_AT = 6400e-9


def falling_step(tau, span=0.71):
    """The code 255 to 0 step of one session, 15 ns from its edge."""
    time, rising = step_record(tau, edge=STEP_AT, span=span, stop=STEP_AT + 15e-9)
    return time, span - rising


def write_session_record(path, on, off, step=None):
    """inl.dat of one session: the all-on sweep, the step if given, and the all-off sweep."""
    names = ["time", "v(iout)", "v(sweep)", "v(bits)"] + [f"@n.xdut.xswitch{pair}.xm1.nsg13_hv_pmos[ide]"
                                                          for pair in range(km.SWITCHES)]
    blank = [0.0] * km.SWITCHES

    def sweep_rows(curves, level, start, stop):
        time = np.linspace(start, stop, curves["volts"].size)
        return [[t, v, i, level, *c] for t, v, i, c in
                zip(time, curves["volts"], curves["swept"], curves["currents"].T)]

    rows = sweep_rows(on, 1.2, 1300e-9, 6300e-9)
    rows.append([6350e-9, 0.71, 0.0, 1.2] + blank)
    if step is not None:
        rows += [[t, v, 0.0, 0.0 if t > STEP_AT else 1.2] + blank for t, v in zip(*step)]
    rows.append([STEP_AT + 21e-9, off["volts"][0], off["swept"][0], 0.0] + list(off["currents"][:, 0]))
    rows += sweep_rows(off, 0.0, 6900e-9, 11900e-9)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def run_model(folder, parameters, monkeypatch):
    """Settled levels of the Icarus model with PARAMETERS, run in FOLDER."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with open(folder / mb.PARAMETER_FILE, "w") as handle:
        handle.write(parameters)
    return mm.read_levels(mb.run_icarus("model_inl"))


# Parameter extraction

def test_extraction_finds_weights_and_conductance():
    weights = NOMINAL.copy()
    weights[6] += 0.4
    weights[1] -= 0.05
    weights *= 255 / weights.sum()
    found = mm.extract_parameters(sweep(weights))
    assert found["weights"] == pytest.approx(weights, abs=1e-9)
    assert found["unit_current_a"] == pytest.approx(UNIT, rel=1e-9)
    assert found["unit_conductance_s"] == pytest.approx(CONDUCTANCE, rel=1e-6)
    top = 255 * LOAD * (UNIT + CONDUCTANCE * mm.MID_V) / (1 + 255 * CONDUCTANCE * LOAD)
    assert found["code255_v"] == pytest.approx(top, rel=1e-4)


def test_extraction_takes_weights_at_mid_scale():
    # with a steep slope on one pair alone, only the current at 0.35 V gives 16 units
    curves = sweep(NOMINAL)
    curves["currents"][9] -= 3e-6 * (curves["volts"] - mm.MID_V)
    curves["swept"] = curves["volts"] / LOAD - curves["currents"].sum(axis=0)
    assert mm.extract_parameters(curves)["weights"][9] == pytest.approx(16, abs=1e-9)


def test_extraction_fails_on_a_sweep_short_of_mid_scale():
    curves = sweep(NOMINAL)
    short = curves["volts"] < 0.3
    with pytest.raises(km.MeasurementError, match="not 0.3500 V"):
        mm.extract_parameters({name: value[..., short] for name, value in curves.items()})


def test_extraction_fails_on_a_rising_current():
    with pytest.raises(km.MeasurementError, match="rises with the output"):
        mm.extract_parameters(sweep(NOMINAL, conductance=-CONDUCTANCE))


# Time constant

@pytest.mark.parametrize("tau", [0.24e-9, 0.6e-9])
def test_tau_fit_on_a_known_exponential(tau):
    time, volts = step_record(tau)
    fit = mm.fit_tau(time, volts, 300e-9)
    assert fit["tau_s"] == pytest.approx(tau, rel=0.01)
    assert fit["final_v"] == pytest.approx(0.71, rel=1e-6)


@pytest.mark.parametrize("overshoot", [0.05, 0.12, 0.3])
def test_tau_fit_takes_the_tail_after_an_overshoot(overshoot):
    # a fast edge through the final value, then a slow return from above
    time, _ = step_record(0.5e-9)
    moving = np.clip(time - 302.5e-9, 0, None)
    volts = 0.71 * (1 - np.exp(-moving / 0.1e-9)
                    + overshoot * (np.exp(-moving / 0.5e-9) - np.exp(-moving / 0.1e-9)))
    fit = mm.fit_tau(time, volts, 300e-9)
    assert fit["tau_s"] == pytest.approx(0.5e-9, rel=0.03)
    assert fit["fit_from_s"] > 2.5e-9 + 0.3e-9


@pytest.mark.parametrize("tau", [0.24e-9, 0.6e-9])
def test_tau_fit_on_a_falling_step(tau):
    time, rising = step_record(tau)
    fit = mm.fit_tau(time, 0.71 - rising, 300e-9, falling=True)
    assert fit["tau_s"] == pytest.approx(tau, rel=0.01)
    assert fit["final_v"] == pytest.approx(0.0, abs=1e-6)


def test_tau_fit_refuses_a_step_of_the_other_sign():
    time, rising = step_record(0.5e-9)
    with pytest.raises(km.MeasurementError, match="falls -0.71"):
        mm.fit_tau(time, rising, 300e-9, falling=True)
    with pytest.raises(km.MeasurementError, match="rises -0.71"):
        mm.fit_tau(time, 0.71 - rising, 300e-9)


def test_tau_fit_fails_on_a_frozen_output():
    time, volts = km.transient_columns(km.read_table(CASES / "step_frozen.dat"), "v(iout)")
    with pytest.raises(km.MeasurementError, match="not full scale"):
        mm.fit_tau(time, volts, 300e-9)


def test_tau_fit_fails_without_a_hold():
    time, volts = step_record(0.5e-9, stop=301e-9)
    with pytest.raises(km.MeasurementError, match="hold after it"):
        mm.fit_tau(time, volts, 300e-9)


# INL difference

def test_signed_inl_keeps_its_sign():
    levels = np.arange(256) * 2.75e-3
    levels[100] += 0.5 * 2.75e-3
    levels[200] -= 0.25 * 2.75e-3
    inl = mm.signed_inl(levels)
    assert inl[100] == pytest.approx(0.5)
    assert inl[200] == pytest.approx(-0.25)


def test_inl_difference_picks_the_worst_in_both_orders():
    lsb = 2.75e-3
    first = np.arange(256) * lsb
    second = first.copy()
    first[40] += 0.12 * lsb
    second[90] -= 0.15 * lsb
    second[150] += 0.1 * lsb
    assert mm.inl_difference(first, second) == pytest.approx((0.15, 90))
    assert mm.inl_difference(second, first) == pytest.approx((0.15, 90))
    first[150] -= 0.2 * lsb
    assert mm.inl_difference(first, second) == pytest.approx((0.3, 150))
    assert mm.inl_difference(second, first) == pytest.approx((0.3, 150))


def test_inl_difference_needs_256_codes():
    with pytest.raises(km.MeasurementError, match="256 levels"):
        mm.inl_difference(np.arange(255.0), np.arange(256.0))


# Planted unit offset, through the Icarus model

def test_planted_unit_offset_shows_in_both_inl_curves(tmp_path, monkeypatch):
    weights = NOMINAL.copy()
    weights[7] += 1
    on, off = sweep(weights), sweep(weights, steered=False)
    levels, _ = km.solve_levels(on, off)
    found = mm.extract_parameters(on)
    assert found["weights"][7] == pytest.approx(17 * 255 / 256, rel=1e-6)

    model = run_model(tmp_path, mm.format_parameters(found, 0.6e-9, "a planted offset"), monkeypatch)
    transistors = mm.signed_inl(levels)
    modelled = mm.signed_inl(model)

    # pair 7 is segment T3, on from code 64, so the extra unit shows as a DNL step there
    for curve in (transistors, modelled):
        assert np.argmax(curve) == 64
        assert curve[64] - curve[63] == pytest.approx(2 * 255 / 256 - 1, abs=0.005)
        assert curve[64] == pytest.approx(65 * 255 / 256 - 64, abs=0.06)
    assert mm.inl_difference(model, levels)[0] < 0.02


def test_model_follows_a_nominal_converter(tmp_path, monkeypatch):
    found = mm.extract_parameters(sweep(NOMINAL))
    model = run_model(tmp_path, mm.format_parameters(found, 0.6e-9, "a nominal converter"), monkeypatch)
    levels, _ = km.solve_levels(sweep(NOMINAL), sweep(NOMINAL, steered=False))
    assert model[255] == pytest.approx(levels[255], rel=1e-5)
    assert mm.inl_difference(model, levels)[0] < 0.005


# Session data files

def test_session_files_give_parameters_and_levels(tmp_path):
    write_session_record(tmp_path / "inl.dat", sweep(NOMINAL), sweep(NOMINAL, steered=False),
                         falling_step(0.6e-9))
    levels, load, parameters, step = mb.measure_session(tmp_path)
    assert load == pytest.approx(LOAD, rel=1e-6)
    assert parameters["unit_conductance_s"] == pytest.approx(CONDUCTANCE, rel=1e-4)
    assert step["tau_s"] == pytest.approx(0.6e-9, rel=0.01)
    assert levels.size == 256


@pytest.mark.parametrize("case", ["inl_on_garbled.dat", "inl_on_truncated.dat", None])
def test_session_fails_on_bad_curves(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "inl.dat")
    with pytest.raises(km.MeasurementError):
        mb.measure_session(tmp_path)


def test_session_fails_without_its_step(tmp_path):
    write_session_record(tmp_path / "inl.dat", sweep(NOMINAL), sweep(NOMINAL, steered=False))
    with pytest.raises(km.MeasurementError, match="edge and a hold"):
        mb.measure_session(tmp_path)


def test_session_step_stops_before_the_forced_current_moves(tmp_path):
    # a slow tail that is still moving when the forced current steps must not be fitted past it
    write_session_record(tmp_path / "inl.dat", sweep(NOMINAL), sweep(NOMINAL, steered=False),
                         falling_step(0.6e-9))
    _, _, _, step = mb.measure_session(tmp_path)
    assert step["fit_to_s"] < 15e-9


def test_step_edge_is_read_from_the_deck():
    assert mb.step_edge_ns(".param step_at=6400n\n") == 6400
    for deck in ("", ".param step_at=6400n\n.param step_at=6500n\n", ".param step_at=6.4u\n"):
        with pytest.raises(km.MeasurementError, match="not one"):
            mb.step_edge_ns(deck)


# Parameter file and Icarus output

@pytest.mark.parametrize("case", ["params_garbled.params", "params_missing_weight.params",
                                  "params_zero_tau.params", "params_repeated_name.params",
                                  "params_missing_name.params", None])
def test_model_fails_on_a_bad_parameter_file(tmp_path, monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if case:
        shutil.copy(CASES / case, tmp_path / mb.PARAMETER_FILE)
    with pytest.raises(km.MeasurementError, match="vvp failed"):
        mb.run_icarus("model_inl")


@pytest.mark.parametrize("case", ["levels_missing_code.txt", "levels_garbled.txt",
                                  "levels_repeated_code.txt"])
def test_bad_model_output_fails(case):
    with pytest.raises(km.MeasurementError):
        mm.read_levels((CASES / case).read_text())


def test_short_or_garbled_record_fails():
    lines = [f"sample {value:.9e}" for value in np.zeros(100)]
    with pytest.raises(km.MeasurementError, match="99 finite samples"):
        mm.read_record("\n".join(lines[:99]), 100)
    lines[50] = "sample 0.0x1"
    with pytest.raises(km.MeasurementError, match="unreadable"):
        mm.read_record("\n".join(lines), 100)


# SFDR

def test_ideal_quantiser_gives_67_4_dbc():
    assert mm.sfdr_dbc(mm.sine_codes()) == pytest.approx(67.40, abs=0.01)


def test_sfdr_reads_a_fine_grid_up_to_half_the_clock_rate():
    periods = np.arange(4096 * 20) / 20
    record = (np.sin(2 * np.pi * 821 * periods / 4096) + 1e-3 * np.sin(2 * np.pi * 1500 * periods / 4096)
              + 1e-2 * np.sin(2 * np.pi * 2100 * periods / 4096))
    assert mm.sfdr_dbc(record) == pytest.approx(60, abs=0.01)
    record += 2e-3 * np.sin(2 * np.pi * 2048 * periods / 4096 + 0.3)
    assert mm.sfdr_dbc(record) < 55


def test_model_record_is_coherent(tmp_path, monkeypatch):
    # with nominal weights and no conductance the model holds each code, so
    # its record must match the held ideal codes
    found = mm.extract_parameters(sweep(NOMINAL, conductance=1e-15))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / mb.PARAMETER_FILE).write_text(mm.format_parameters(found, 0.3e-9, "ideal codes"))
    (tmp_path / mb.CODE_FILE).write_text("".join(f"{code:02x}\n" for code in mm.sine_codes()))
    record = mm.read_record(mb.run_icarus("model_sfdr", "+record"), 4096 * mb.SFDR_POINTS)
    held = np.repeat(mm.sine_codes(), mb.SFDR_POINTS)
    assert mm.sfdr_dbc(record) == pytest.approx(mm.sfdr_dbc(held), abs=0.05)
    assert mm.sfdr_dbc(record) == pytest.approx(68.3, abs=0.1)


def test_model_record_fails_without_codes(tmp_path, monkeypatch):
    found = mm.extract_parameters(sweep(NOMINAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / mb.PARAMETER_FILE).write_text(mm.format_parameters(found, 0.3e-9, "no codes"))
    (tmp_path / mb.CODE_FILE).write_text("".join(f"{code:02x}\n" for code in mm.sine_codes()[:4000]))
    with pytest.raises(km.MeasurementError, match="vvp failed"):
        mb.run_icarus("model_sfdr", "+record")


def test_sfdr_fails_on_a_record_off_the_periods():
    with pytest.raises(km.MeasurementError, match="whole number"):
        mm.sfdr_dbc(np.zeros(4096 * 20 - 1))
    with pytest.raises(km.MeasurementError, match="not the largest"):
        mm.sfdr_dbc(np.sin(2 * np.pi * 500 * np.arange(4096) / 4096))


# Session deck

def test_session_deck_is_the_inl_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".option seed=3\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = mb.session_deck()
    inl = (ROOT / "benches" / "inl.sp").read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    assert "$ROOT" not in deck and deck.endswith(inl)
    assert deck.index(".option seed=3") < deck.index(f".include {tmp_path}/cells.spice") < deck.index(inl)
    assert mb.step_edge_ns(deck) == STEP_AT * 1e9
