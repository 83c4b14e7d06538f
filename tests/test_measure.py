import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import kalvi_measure as km  # noqa: E402
import switching_measure as sm  # noqa: E402

CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "tools" / "kalvi_measure.py"

PERIOD = 10e-9
START = 5e-9
STEP = 20e-12
EDGE = 50e-12
LOGIC = 1.2
LSB = 0.7 / 255
TAU = 0.25e-9
BAND = 1.4e-3


# Synthetic converter

def converter_record(codes, levels=None, tau=TAU, extra_cycles=2, tail=PERIOD,
                     switch_on="falling", delay=1):
    """Waveforms of an ideal converter fed CODES, one per rising CLK edge."""
    codes = np.asarray(codes)
    count = len(codes)
    levels = codes * LSB if levels is None else np.asarray(levels, dtype=float)
    rising = START + PERIOD * np.arange(count + extra_cycles)
    falling = rising + PERIOD / 2
    switch = (falling if switch_on == "falling" else rising)[delay:count + delay]
    stop = switch[-1] + tail
    time = np.arange(int(round(stop / STEP)) + 1) * STEP

    corners = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        corners += [(up - EDGE / 2, 0.0), (up + EDGE / 2, LOGIC),
                    (down - EDGE / 2, LOGIC), (down + EDGE / 2, 0.0)]
    corners.append((max(stop, corners[-1][0]) + PERIOD, 0.0))
    clk = np.interp(time, *zip(*corners))

    # data changes 0.3 ns after the falling edge ahead of its rising edge
    changes = np.concatenate(([0.0], falling[:count - 1] + 0.3e-9))
    held = codes[np.clip(np.searchsorted(changes, time, side="right") - 1, 0, count - 1)]
    bits = [np.where((held >> bit) & 1, LOGIC, 0.0) for bit in range(8)]

    iout = np.zeros_like(time)
    start_value = 0.0
    for index, begin in enumerate(switch):
        end = switch[index + 1] if index + 1 < count else np.inf
        inside = (time >= begin) & (time < end)
        iout[inside] = levels[index] + (start_value - levels[index]) * np.exp(-(time[inside] - begin) / tau)
        start_value = levels[index] + (start_value - levels[index]) * math.exp(-(end - begin) / tau)
    return {"time": time, "iout": iout, "clk": clk, "bits": bits, "switch": switch}


def function_taps(time, clk, delays=None):
    """CKA and CKAB at each latch: CKA follows CLK 0.3 ns late at 3 V, CKAB is its complement."""
    delays = delays or {}
    cka = 3.0 * np.interp(time - 0.3e-9, time, clk) / LOGIC
    return [(np.interp(time - delays.get(index, 0.0), time, cka),
             np.interp(time - delays.get(index, 0.0), time, 3.0 - cka)) for index in range(19)]


def tap_columns(taps):
    columns = {f"v(xdut.xcore.cka_tap{index})": cka for index, (cka, _) in enumerate(taps)}
    columns.update({f"v(xdut.xcore.ckab_tap{index})": ckab for index, (_, ckab) in enumerate(taps)})
    return columns


def output_columns(record, line=0.6, voff=1.0):
    """IOUTB, VOFF, the die rails and the 19 switch lines of a glitch or step record, all flat but IOUTB."""
    flat = np.ones_like(record["time"])
    columns = {"v(xdut.xcore.ioutb)": 0.7 - record["iout"], "v(xdut.xcore.voff)": voff * flat,
               "v(vdda_die)": 3.3 * flat, "v(vssa_die)": 0 * flat}
    columns.update({f"v(xdut.xcore.s{index}_switch)": line * flat for index in range(19)})
    return columns


def write_record(path, record, extra=None, bits=True):
    columns = {"time": record["time"], "v(iout)": record["iout"], "v(clk)": record["clk"]}
    for bit, data in enumerate(record["bits"] if bits else []):
        columns[f"v(d{bit})"] = data
    columns.update(extra or {})
    header = " " + " ".join(f"{name:<15}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e", header=header, comments="")


def function_of(record):
    return km.measure_function(record["time"], record["iout"], record["clk"], record["bits"])


def step_of(record):
    return km.measure_step(record["time"], record["iout"], record["clk"])


def sfdr_of(record):
    return km.measure_sfdr(record["time"], record["iout"], record["clk"])


def glitch_of(record):
    return km.measure_glitch(record["time"], record["iout"], record["clk"])


# function

FUNCTION_CODES = [0, 255, 1, 2, 4, 8, 16, 32, 64, 128, 127, 129, 191, 63, 77, 200,
                  15, 16, 240, 100, 0, 255, 170, 85]


def function_levels(errors):
    codes = np.array(FUNCTION_CODES)
    levels = codes * LSB
    for code, error in errors.items():
        levels[codes == code] += error * LSB
    return levels


def test_function_reads_planted_error():
    figures = function_of(converter_record(FUNCTION_CODES, function_levels({77: 0.3})))
    assert figures["err_lsb"] == pytest.approx(0.3, abs=0.02)
    assert figures["span_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["codes_sampled"] == len(set(FUNCTION_CODES))


def test_function_reads_negative_error_as_magnitude():
    figures = function_of(converter_record(FUNCTION_CODES, function_levels({128: -0.45})))
    assert figures["err_lsb"] == pytest.approx(0.45, abs=0.02)


@pytest.mark.parametrize("errors", [{4: 0.5, 200: -0.2}, {4: -0.2, 200: 0.5}])
def test_function_picks_worst_in_either_order(errors):
    figures = function_of(converter_record(FUNCTION_CODES, function_levels(errors)))
    assert figures["err_lsb"] == pytest.approx(0.5, abs=0.02)


def test_function_endpoint_line_ignores_gain_and_offset():
    levels = 0.02 + 1.1 * function_levels({})
    figures = function_of(converter_record(FUNCTION_CODES, levels))
    assert figures["err_lsb"] < 0.01
    assert figures["span_v"] == pytest.approx(0.77, abs=1e-6)


def test_function_samples_nine_ns_after_output_edge():
    # 0.8 ns settles a full-scale step to 0.003 LSB at 9 ns but leaves 1.7 LSB at 4 ns
    figures = function_of(converter_record(FUNCTION_CODES, tau=0.8e-9))
    assert figures["err_lsb"] < 0.02


def test_function_output_switching_on_rising_edge_reads_differently():
    record = converter_record(FUNCTION_CODES, function_levels({77: 0.3}), switch_on="rising")
    with pytest.raises(km.MeasurementError, match="span"):
        function_of(record)


def test_function_two_and_a_half_cycle_latency_reads_differently():
    record = converter_record(FUNCTION_CODES, function_levels({77: 0.3}), extra_cycles=3, delay=2)
    with pytest.raises(km.MeasurementError, match="span"):
        function_of(record)


def test_function_inverted_output_fails():
    levels = 0.7 - function_levels({})
    with pytest.raises(km.MeasurementError, match="span"):
        function_of(converter_record(FUNCTION_CODES, levels))


def test_function_frozen_output_fails():
    record = converter_record(FUNCTION_CODES)
    record["iout"] = np.zeros_like(record["iout"])
    with pytest.raises(km.MeasurementError, match="span"):
        function_of(record)


def test_function_needs_eight_codes():
    codes = [0, 255, 1, 128, 0, 255, 1, 128]
    with pytest.raises(km.MeasurementError, match="distinct codes"):
        function_of(converter_record(codes))


def test_function_needs_both_endpoint_codes():
    codes = [code for code in FUNCTION_CODES if code != 255]
    with pytest.raises(km.MeasurementError, match="code 255"):
        function_of(converter_record(codes))


def test_function_stopped_clock_fails():
    record = converter_record(FUNCTION_CODES)
    record["clk"] = np.zeros_like(record["clk"])
    with pytest.raises(km.MeasurementError, match="CLK"):
        function_of(record)


# inl

def inl_levels(errors, scale=1.0, offset=0.0):
    levels = offset + scale * np.arange(256) * LSB
    for code, error in errors.items():
        levels[code] += error * scale * LSB
    return levels


def test_inl_reads_planted_error():
    figures = km.measure_inl(np.arange(256.0), inl_levels({100: 0.3}))
    assert figures["inl_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["span_v"] == pytest.approx(0.7, abs=1e-9)


def test_inl_bow_is_integral_not_differential():
    codes = np.arange(256)
    bow = 0.5 * 4 * codes * (255 - codes) / 255 ** 2
    figures = km.measure_inl(codes.astype(float), codes * LSB + bow * LSB)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["dnl_lsb"] < 0.01


@pytest.mark.parametrize("errors", [{50: 0.45, 200: -0.2}, {50: -0.2, 200: 0.45}])
def test_inl_picks_worst_in_either_order(errors):
    figures = km.measure_inl(np.arange(256.0), inl_levels(errors))
    assert figures["inl_lsb"] == pytest.approx(0.45, abs=1e-6)
    assert figures["dnl_lsb"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("steps", [(60, 1.6, 190, 0.7), (60, 0.7, 190, 1.6)])
def test_dnl_picks_worst_in_either_order(steps):
    widths = np.ones(255)
    first, first_width, second, second_width = steps
    widths[first], widths[second] = first_width, second_width
    widths *= 255 / widths.sum()
    levels = np.concatenate(([0.0], np.cumsum(widths))) * LSB
    figures = km.measure_inl(np.arange(256.0), levels)
    assert figures["dnl_lsb"] == pytest.approx(1.6 * 255 / 255.3 - 1, abs=1e-6)


def test_inl_endpoint_line_ignores_gain_and_offset():
    figures = km.measure_inl(np.arange(256.0), inl_levels({100: 0.3}, scale=1.1, offset=0.05))
    assert figures["inl_lsb"] == pytest.approx(0.3, abs=1e-6)
    assert figures["span_v"] == pytest.approx(0.77, abs=1e-9)


@pytest.mark.parametrize("scale", [0.84, 1.16])
def test_inl_span_outside_fifteen_percent_fails(scale):
    with pytest.raises(km.MeasurementError, match="span"):
        km.measure_inl(np.arange(256.0), inl_levels({}, scale=scale))


def test_inl_inverted_output_fails():
    with pytest.raises(km.MeasurementError, match="span"):
        km.measure_inl(np.arange(256.0), 0.7 - inl_levels({}))


def test_inl_frozen_output_fails():
    with pytest.raises(km.MeasurementError, match="span"):
        km.measure_inl(np.arange(256.0), np.zeros(256))


@pytest.mark.parametrize("codes", [
    np.arange(255.0),
    np.delete(np.arange(257.0), 40),
    np.concatenate((np.arange(40.0), [39.0], np.arange(41.0, 256.0)))[:256],
    np.arange(255.0, -1, -1),
], ids=["short", "gap", "duplicate", "reversed"])
def test_inl_refuses_bad_sweep(codes):
    with pytest.raises(km.MeasurementError, match="sweep"):
        km.measure_inl(codes, np.arange(len(codes)) * LSB)


UNIT = 0.7 / 37.5 / 255
WEIGHTS = [1, 2, 4, 8] + [16] * 15


def sweep_curves(steered, errors=None, conductance=0.02, leakage=0.0, load=37.5):
    """An all-on or all-off sweep of ideal switch currents with a linear output conductance."""
    errors = errors or {}
    swept = np.arange(-22e-3, 4e-3, 0.2e-3) if steered else np.arange(-2e-3, 24e-3, 0.2e-3)
    scale = np.array([weight * UNIT * (1 + errors.get(k, 0.0)) for k, weight in enumerate(WEIGHTS)])
    if not steered:
        scale = np.full(len(WEIGHTS), leakage)
    # V = load (sum I0 (1 - g V) + swept), solved for V
    total = scale.sum()
    volts = load * (total + swept) / (1 + load * total * conductance)
    currents = np.array([current * (1 - conductance * volts) for current in scale])
    return swept, volts, currents


def exact_levels(errors=None, conductance=0.02, load=37.5):
    errors = errors or {}
    scale = np.array([weight * UNIT * (1 + errors.get(k, 0.0)) for k, weight in enumerate(WEIGHTS)])
    levels = []
    for code in range(256):
        total = scale[km.code_switches(code)].sum()
        levels.append(load * total / (1 + load * total * conductance))
    return np.array(levels)


SWITCH_COLUMNS = [f"@n.xdut.xswitch{k}.xm1.nsg13_hv_pmos[ide]" for k in range(19)]


def write_sweep(path, sweep):
    swept, volts, currents = sweep
    names = ["time", "v(iout)", "v(sweep)"] + SWITCH_COLUMNS[:len(currents)]
    time = np.arange(len(swept)) * 20e-9
    np.savetxt(path, np.column_stack([time, volts, swept, *currents]), fmt="%.10e",
               header=" " + " ".join(names), comments="")


def inl_rows(states, vddd=1.2):
    """Rows of one inl record: for each (code 255?, sweep) a flat hold at the sweep's first
    point, then the sweep, and last the forced current back at zero."""
    rows = []
    for steered, (swept, volts, currents) in states:
        level = vddd if steered else 0.0
        first = [volts[0], swept[0], level, *currents[:, 0]]
        rows += [first, first]
        rows += [[v, i, level, *c] for v, i, c in zip(volts, swept, currents.T)]
    last = rows[-1]
    rows += [[0.0, 0.0, last[2], *last[3:]]] * 2
    time = np.arange(len(rows)) * 20e-9
    return np.column_stack([time, np.array(rows)])


def write_inl_record(path, states, columns=19):
    names = ["time", "v(iout)", "v(sweep)", "v(bits)"] + SWITCH_COLUMNS[:columns]
    np.savetxt(path, inl_rows(states)[:, :len(names)], fmt="%.10e", header=" " + " ".join(names),
               comments="")


def write_inl_pair(folder, on, off):
    write_inl_record(folder / "inl.dat", [(True, on), (False, off)])


def test_state_sweeps_split_one_record():
    on, off = sweep_curves(True), sweep_curves(False)
    names = ["time", "v(iout)", "v(sweep)", "v(bits)"] + SWITCH_COLUMNS
    table = {name: column for name, column in zip(names, inl_rows([(True, on), (False, off)]).T)}
    found_on, found_off = km.state_sweeps(table)
    assert "v(bits)" not in found_on
    assert np.array_equal(found_on["v(sweep)"], on[0])
    assert np.array_equal(found_off["v(sweep)"], off[0])
    assert np.array_equal(found_off[SWITCH_COLUMNS[3]], off[2][3])


def test_state_sweeps_take_either_state_first(tmp_path):
    write_inl_record(tmp_path / "inl.dat", [(False, sweep_curves(False)), (True, sweep_curves(True, {11: 0.02}))])
    figures = km.measure_bench("inl", tmp_path)
    expected = km.measure_inl(np.arange(256), exact_levels({11: 0.02}))
    assert figures["inl_lsb"] == pytest.approx(expected["inl_lsb"], abs=2e-3)


def test_state_sweeps_refuse_one_state(tmp_path):
    write_inl_record(tmp_path / "inl.dat", [(True, sweep_curves(True))])
    with pytest.raises(km.MeasurementError, match="one state"):
        km.measure_bench("inl", tmp_path)


def test_state_sweeps_refuse_a_second_sweep_at_one_code(tmp_path):
    write_inl_record(tmp_path / "inl.dat", [(True, sweep_curves(True)), (False, sweep_curves(False)),
                                             (True, sweep_curves(True))])
    with pytest.raises(km.MeasurementError, match="2 sweeps at code 255"):
        km.measure_bench("inl", tmp_path)


def test_state_sweeps_refuse_a_sweep_across_a_code_change(tmp_path):
    rows = inl_rows([(True, sweep_curves(True)), (False, sweep_curves(False))])
    rows[40:, 3] = 0.0
    names = ["time", "v(iout)", "v(sweep)", "v(bits)"] + SWITCH_COLUMNS
    np.savetxt(tmp_path / "inl.dat", rows, fmt="%.10e", header=" " + " ".join(names), comments="")
    with pytest.raises(km.MeasurementError, match="across a code change"):
        km.measure_bench("inl", tmp_path)


def test_code_switches_binary_then_segments():
    assert list(np.nonzero(km.code_switches(0))[0]) == []
    assert list(np.nonzero(km.code_switches(5))[0]) == [0, 2]
    assert list(np.nonzero(km.code_switches(16))[0]) == [4]
    assert list(np.nonzero(km.code_switches(255))[0]) == list(range(19))
    assert km.code_switches(47).sum() == 4 + 2


@pytest.mark.parametrize("errors", [{11: 0.02}, {11: -0.02}, {0: 0.3, 18: -0.01}])
def test_inl_curves_match_exact_solution(tmp_path, errors):
    write_inl_pair(tmp_path, sweep_curves(True, errors), sweep_curves(False))
    figures = km.measure_bench("inl", tmp_path)
    expected = km.measure_inl(np.arange(256), exact_levels(errors))
    assert figures["inl_lsb"] == pytest.approx(expected["inl_lsb"], abs=2e-3)
    assert figures["dnl_lsb"] == pytest.approx(expected["dnl_lsb"], abs=2e-3)
    assert figures["load_ohm"] == pytest.approx(37.5, rel=1e-6)


def test_inl_curves_planted_segment_error_reads_its_size():
    # one segment 2% strong adds 0.32 LSB at its step, seen as dnl
    on = km.switch_curves(table_of(sweep_curves(True, {11: 0.02}, conductance=0.0)))
    off = km.switch_curves(table_of(sweep_curves(False, conductance=0.0)))
    figures = km.measure_inl_curves(on, off)
    assert figures["dnl_lsb"] == pytest.approx(16 * 0.02, abs=0.01)


def test_inl_curves_output_conductance_bows_the_line():
    on = km.switch_curves(table_of(sweep_curves(True, conductance=0.05)))
    off = km.switch_curves(table_of(sweep_curves(False, conductance=0.05)))
    bowed = km.measure_inl_curves(on, off)["inl_lsb"]
    expected = km.measure_inl(np.arange(256), exact_levels(conductance=0.05))["inl_lsb"]
    assert bowed == pytest.approx(expected, rel=0.02)
    assert bowed > 0.1


def test_inl_curves_include_off_leakage():
    on = km.switch_curves(table_of(sweep_curves(True, conductance=0.0)))
    off = km.switch_curves(table_of(sweep_curves(False, conductance=0.0, leakage=1e-6)))
    figures = km.measure_inl_curves(on, off)
    assert figures["span_v"] == pytest.approx(0.7 - 37.5 * 19e-6, abs=1e-5)


def test_inl_curves_swapped_states_fail(tmp_path):
    write_inl_pair(tmp_path, sweep_curves(False), sweep_curves(True))
    with pytest.raises(km.MeasurementError):
        km.measure_bench("inl", tmp_path)


def test_inl_curves_missing_switch_column_fails(tmp_path):
    write_inl_record(tmp_path / "inl.dat", [(True, sweep_curves(True)), (False, sweep_curves(False))],
                     columns=18)
    with pytest.raises(km.MeasurementError, match="columns"):
        km.measure_bench("inl", tmp_path)


def test_inl_curves_missing_file_fails(tmp_path):
    write_sweep(tmp_path / "inl_on.dat", sweep_curves(True))
    with pytest.raises(km.MeasurementError, match="no such file"):
        km.measure_bench("inl", tmp_path)


def test_inl_curves_frozen_output_fails(tmp_path):
    on = sweep_curves(True)
    frozen = (on[0], on[1], np.zeros_like(on[2]))
    write_inl_pair(tmp_path, frozen, sweep_curves(False))
    with pytest.raises(km.MeasurementError):
        km.measure_bench("inl", tmp_path)


def table_of(sweep):
    swept, volts, currents = sweep
    table = {"time": np.arange(len(swept)) * 20e-9, "v(iout)": volts, "v(sweep)": swept}
    for k, current in enumerate(currents):
        table[f"@n.xdut.xswitch{k}.xm1.nsg13_hv_pmos[ide]"] = current
    return table


# step

STEP_HOLD = 300e-9


def step_record(switch_on="falling", span=0.7):
    record = converter_record([0] * 6 + [255], np.array([0.0] * 6 + [span]),
                              extra_cycles=1, tail=STEP_HOLD, switch_on=switch_on)
    record["edge"] = record["switch"][-1]
    record["since"] = np.clip(record["time"] - record["edge"], 0, None)
    return record


def bump(record, height, centre, width=1e-9):
    return height * np.exp(-0.5 * ((record["time"] - record["edge"] - centre) / width) ** 2)


def test_step_single_time_constant():
    figures = step_of(step_record())
    assert figures["settle_ns"] == pytest.approx(TAU * math.log(0.7 / BAND) / 1e-9, abs=0.02)
    assert figures["final_v"] == pytest.approx(0.7, abs=1e-6)
    assert figures["span_v"] == pytest.approx(0.7, abs=1e-6)


def test_step_slow_bias_tail_sets_last_exit():
    record = step_record()
    record["iout"] -= 5e-3 * np.exp(-record["since"] / 20e-9) * (record["time"] > record["edge"])
    figures = step_of(record)
    assert figures["settle_ns"] == pytest.approx(20 * math.log(5e-3 / BAND), abs=0.02)


def test_step_final_value_comes_from_end_of_hold():
    # a window at 60 ns would still be 4.5 mV short and move the band
    record = step_record()
    record["iout"] -= 20e-3 * np.exp(-record["since"] / 40e-9) * (record["time"] > record["edge"])
    figures = step_of(record)
    assert figures["final_v"] == pytest.approx(0.7, abs=1e-4)
    residue = 20e-3 * 40 / 5 * (math.exp(-295 / 40) - math.exp(-300 / 40))
    assert figures["settle_ns"] == pytest.approx(40 * math.log(20e-3 / (BAND + residue)), abs=0.02)


@pytest.mark.parametrize("heights", [(10e-3, 2e-3), (2e-3, 10e-3)])
def test_step_picks_last_exit_in_either_order(heights):
    record = step_record()
    record["iout"] += bump(record, heights[0], 40e-9) + bump(record, heights[1], 80e-9)
    figures = step_of(record)
    expected = 80 + math.sqrt(2 * math.log(heights[1] / BAND))
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.02)


def test_step_from_rising_edge_reads_half_period_later():
    figures = step_of(step_record(switch_on="rising"))
    assert figures["settle_ns"] == pytest.approx(5 + TAU * math.log(0.7 / BAND) / 1e-9, abs=0.02)


def test_step_frozen_output_fails():
    record = step_record()
    record["iout"] = np.zeros_like(record["iout"])
    with pytest.raises(km.MeasurementError):
        step_of(record)


def test_step_inverted_output_fails():
    record = step_record()
    record["iout"] = 0.7 - record["iout"]
    with pytest.raises(km.MeasurementError):
        step_of(record)


@pytest.mark.parametrize("span", [0.5, 0.9])
def test_step_span_outside_fifteen_percent_fails(span):
    with pytest.raises(km.MeasurementError, match="span"):
        step_of(step_record(span=span))


def test_step_record_ending_outside_band_fails():
    record = step_record()
    late = np.clip(record["time"] - (record["time"][-1] - 5e-9), 0, None)
    record["iout"] += 2e-3 * late / 1e-9
    with pytest.raises(km.MeasurementError, match="ends outside"):
        step_of(record)


def excursion_record(undershoot, overshoot, offset=0.0, delay=2e-9):
    """Step whose output dips for DELAY after the edge, then rises and overshoots 3 ns later."""
    record = step_record()
    since = record["since"]
    after = record["time"] > record["edge"]
    dip = -undershoot * np.sin(np.pi * since / delay) * (since < delay)
    rising = since >= delay
    rise = 0.7 * (1 - np.exp(-np.clip(since - delay, 0, None) / TAU)) * rising
    record["iout"] = np.where(after, dip + rise + bump(record, overshoot, delay + 3e-9, 0.5e-9), 0.0)
    record["iout"] = record["iout"] + offset
    return record


@pytest.mark.parametrize("heights", [(80e-3, 60e-3), (30e-3, 90e-3)])
@pytest.mark.parametrize("offset", [0.0, 50e-3])
def test_step_reads_undershoot_and_overshoot(heights, offset):
    figures = step_of(excursion_record(*heights, offset=offset))
    assert figures["undershoot_mv"] == pytest.approx(heights[0] * 1e3, abs=0.3)
    assert figures["overshoot_mv"] == pytest.approx(heights[1] * 1e3, abs=0.3)


def test_step_without_excursions_reads_zero():
    figures = step_of(step_record())
    assert figures["undershoot_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=1e-3)


def test_step_excursions_of_the_other_sign_read_zero():
    # a rise ahead of the step and a dip below the final value are neither
    record = excursion_record(-80e-3, -60e-3)
    figures = step_of(record)
    assert figures["undershoot_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(0, abs=1e-3)


def test_step_ignores_dip_ahead_of_its_edge():
    record = excursion_record(0.0, 60e-3)
    record["iout"] -= bump(record, 80e-3, -10e-9, 0.3e-9)
    figures = step_of(record)
    assert figures["undershoot_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["overshoot_mv"] == pytest.approx(60, abs=0.3)


# sfdr

SINE_CODES = np.round(127.5 + 127.5 * np.sin(2 * np.pi * 7 * np.arange(128) / 128)).astype(int)

# The codes alone give 57.4 dBc, with the worst spur at bin 61. Held for a clock
# period, the output droops 3.5 dB there, so the record reads 59.0 dBc.
IDEAL_SFDR_DBC = 59.04


def sine_record(periods=140, levels=None, harmonics=(), startup=None):
    codes = np.resize(SINE_CODES, periods)
    if levels is None:
        levels = codes * LSB
    else:
        levels = np.resize(levels, periods)
    record = converter_record(codes, levels)
    frequency = 7 / (128 * PERIOD)
    for order, dbc in harmonics:
        amplitude = 0.35 * 10 ** (-dbc / 20)
        record["iout"] += amplitude * np.sin(2 * np.pi * order * frequency * record["time"])
    if startup is not None:
        record["iout"] += startup * np.exp(-record["time"] / 5e-9)
    return record


def unquantised_levels():
    return 0.35 + 0.35 * np.sin(2 * np.pi * 7 * np.arange(128) / 128)


def test_sfdr_ideal_quantised_sine():
    figures = sfdr_of(sine_record())
    assert figures["sfdr_dbc"] == pytest.approx(IDEAL_SFDR_DBC, abs=0.5)
    assert figures["fundamental_v"] == pytest.approx(0.35, abs=0.005)


def test_sfdr_of_codes_alone():
    power = np.abs(np.fft.rfft(SINE_CODES)) ** 2
    spurs = np.delete(power[1:65], 6)
    assert 10 * np.log10(power[7] / spurs.max()) == pytest.approx(57.44, abs=0.01)
    assert np.argmax(spurs) + 2 == 61


def test_sfdr_planted_third_harmonic():
    figures = sfdr_of(sine_record(levels=unquantised_levels(), harmonics=[(3, 40)]))
    assert figures["sfdr_dbc"] == pytest.approx(40, abs=0.1)


@pytest.mark.parametrize("harmonics", [[(2, 42), (5, 47)], [(2, 47), (5, 42)]])
def test_sfdr_picks_largest_spur_in_either_order(harmonics):
    figures = sfdr_of(sine_record(levels=unquantised_levels(), harmonics=harmonics))
    assert figures["sfdr_dbc"] == pytest.approx(42, abs=0.1)


def test_sfdr_spur_above_fifty_mhz_is_ignored():
    figures = sfdr_of(sine_record(levels=unquantised_levels(), harmonics=[(3, 40), (10, 30)]))
    assert figures["sfdr_dbc"] == pytest.approx(40, abs=0.1)


def test_sfdr_uses_last_periods_of_record():
    figures = sfdr_of(sine_record(startup=0.1))
    assert figures["sfdr_dbc"] == pytest.approx(IDEAL_SFDR_DBC, abs=0.5)


def test_sfdr_needs_128_periods():
    with pytest.raises(km.MeasurementError, match="full output periods"):
        sfdr_of(sine_record(periods=120))


def test_sfdr_small_fundamental_fails():
    with pytest.raises(km.MeasurementError, match="under 0.25 V"):
        sfdr_of(sine_record(levels=0.35 + 0.5 * (unquantised_levels() - 0.35)))


def test_sfdr_frozen_output_fails():
    record = sine_record()
    record["iout"] = np.full_like(record["iout"], 0.35)
    with pytest.raises(km.MeasurementError):
        sfdr_of(record)


def test_sfdr_spur_above_fundamental_fails():
    with pytest.raises(km.MeasurementError, match="largest"):
        sfdr_of(sine_record(levels=unquantised_levels(), harmonics=[(3, -1)]))


# glitch

GLITCH_CODES = ([127] * 4 + [128] * 4) * 5


def glitch_record(up_glitch=0.0, down_glitch=0.0, width=0.2e-9, switch_on="falling"):
    codes = np.array(GLITCH_CODES)
    record = converter_record(codes, switch_on=switch_on)
    time = record["time"]
    for index in range(1, len(codes)):
        move = codes[index] - codes[index - 1]
        if not move:
            continue
        height = up_glitch if move > 0 else down_glitch
        since = time - record["switch"][index]
        # same sign as the settling residue so the two areas add
        record["iout"] -= np.sign(move) * height * np.exp(-np.clip(since, 0, None) / width) * (since >= 0)
    return record


def test_glitch_settling_alone():
    figures = glitch_of(glitch_record())
    assert figures["glitch_pvs"] == pytest.approx(LSB * TAU / 1e-12, abs=0.01)
    assert figures["glitch_edges"] == 9


def test_glitch_reads_planted_impulse():
    figures = glitch_of(glitch_record(up_glitch=20e-3))
    expected = (LSB * TAU + 20e-3 * 0.2e-9) / 1e-12
    assert figures["glitch_pvs"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("heights", [(20e-3, 10e-3), (10e-3, 20e-3)])
def test_glitch_picks_worst_in_either_order(heights):
    figures = glitch_of(glitch_record(*heights))
    expected = (LSB * TAU + 20e-3 * 0.2e-9) / 1e-12
    assert figures["glitch_pvs"] == pytest.approx(expected, abs=0.03)


def test_glitch_doublet_counts_both_lobes():
    record = glitch_record()
    for index in np.nonzero(np.diff(GLITCH_CODES) > 0)[0] + 1:
        since = record["time"] - record["switch"][index]
        record["iout"] += 20e-3 * (np.exp(-0.5 * ((since - 2e-9) / 0.1e-9) ** 2)
                                   - np.exp(-0.5 * ((since - 3.5e-9) / 0.1e-9) ** 2))
    figures = glitch_of(record)
    expected = (LSB * TAU + 2 * 20e-3 * 0.1e-9 * math.sqrt(2 * math.pi)) / 1e-12
    assert figures["glitch_pvs"] == pytest.approx(expected, abs=0.03)


def test_glitch_on_rising_edge_reads_differently():
    # the whole one-LSB step then lies inside the 5 ns window
    figures = glitch_of(glitch_record(up_glitch=20e-3, switch_on="rising"))
    assert figures["glitch_pvs"] > 10


def test_glitch_frozen_output_fails():
    record = glitch_record()
    record["iout"] = np.full_like(record["iout"], 0.35)
    with pytest.raises(km.MeasurementError, match="0.5 to 2 LSB"):
        glitch_of(record)


def test_glitch_ignores_large_steps():
    codes = ([0] * 2 + [255] * 2) * 4
    with pytest.raises(km.MeasurementError, match="0.5 to 2 LSB"):
        glitch_of(converter_record(codes))


# trim

def trim_values(weights=(1, 2, 4, 8), scale=0.66, step=0.016, bottom=0.88):
    codes = np.arange(16)
    units = sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))
    return scale * (bottom + step * units)


def test_trim_law_passes():
    scale, steps = km.trim_law(trim_values())
    assert scale == pytest.approx(0.66, rel=1e-9)
    assert steps == pytest.approx([0.016] * 15, abs=1e-9)


def test_trim_law_passes_with_small_mismatch():
    values = trim_values() * (1 + 0.001 * np.sin(np.arange(16)))
    scale, steps = km.trim_law(values)
    assert scale == pytest.approx(0.66, rel=2e-3)
    assert len(steps) == 15


@pytest.mark.parametrize("values, where", [
    (trim_values(weights=(1, 2, 8, 4)), "TRIM 3 to 4"),
    (trim_values(weights=(2, 2, 4, 8)), "TRIM 0 to 1"),
    (trim_values(step=0.16 / 15, bottom=0.92), "TRIM 0 to 1"),
    (trim_values(step=0.0125, bottom=1 - 0.0125 * 7.5), "TRIM 0 sits"),
    (trim_values()[::-1], "TRIM 0 to 1"),
], ids=["swapped_bits_2_3", "double_slice", "range_8_percent", "range_9_percent", "reversed"])
def test_trim_law_fails(values, where):
    with pytest.raises(km.MeasurementError, match=where):
        km.trim_law(values)


def test_trim_law_needs_sixteen_values():
    with pytest.raises(km.MeasurementError):
        km.trim_law(trim_values()[:15])


def test_choose_trim_nearest_and_lower_on_tie():
    values = trim_values(scale=0.7 / 1.008)
    assert km.choose_trim(values) == 8
    values = np.full(16, 0.8)
    values[5], values[9] = 0.69, 0.71
    assert km.choose_trim(values) == 5
    values[5], values[9] = 0.71, 0.69
    assert km.choose_trim(values) == 5


def test_fs_error_pct():
    assert km.fs_error_pct(0.707) == pytest.approx(1.0)
    assert km.fs_error_pct(0.686) == pytest.approx(-2.0)


# data files and command line

@pytest.mark.parametrize("bench", sorted(km.BENCHES))
def test_missing_file_fails(bench, tmp_path, capsys):
    assert km.main([bench, "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


CASE_FILES = sorted(CASES.glob("*.dat"))


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_bad_case_file_fails(case, tmp_path, capsys):
    bench, fault = case.stem.split("_", 1)
    shutil.copy(case, tmp_path / f"{bench}.dat")
    assert km.main([bench, "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    expected = {"missing_column": "is missing", "garbled": "not numeric",
                "truncated": "fields", "header_only": "too few"}[fault]
    assert expected in captured.err


def test_case_files_cover_every_bench():
    benches = {case.stem.split("_", 1)[0] for case in CASE_FILES}
    assert benches == set(km.BENCHES)


def test_empty_and_headerless_files_fail(tmp_path):
    (tmp_path / "empty.dat").write_text("\n")
    (tmp_path / "bare.dat").write_text("0 0.1\n1 0.2\n")
    (tmp_path / "nan.dat").write_text("time v(iout)\n0 0.1\n1 nan\n")
    with pytest.raises(km.MeasurementError, match="empty"):
        km.read_table(tmp_path / "empty.dat")
    with pytest.raises(km.MeasurementError, match="header"):
        km.read_table(tmp_path / "bare.dat")
    with pytest.raises(km.MeasurementError, match="not finite"):
        km.read_table(tmp_path / "nan.dat")


def test_row_cut_inside_last_number_fails(tmp_path):
    (tmp_path / "cut.dat").write_text(" time v(iout)\n 0.0e+00 1.0e-01\n 1.0e-09 1.5")
    with pytest.raises(km.MeasurementError, match="cut off"):
        km.read_table(tmp_path / "cut.dat")


def test_time_running_backwards_fails(tmp_path):
    record = converter_record(FUNCTION_CODES)
    record["time"] = record["time"].copy()
    record["time"][100], record["time"][101] = record["time"][101], record["time"][100]
    write_record(tmp_path / "function.dat", record, tap_columns(function_taps(record["time"], record["clk"])))
    with pytest.raises(km.MeasurementError, match="backwards"):
        km.measure_bench("function", tmp_path)


def test_command_line_prints_figures(tmp_path):
    record = converter_record(FUNCTION_CODES, function_levels({77: 0.3}))
    taps = function_taps(record["time"], record["clk"], {0: 6e-12, 18: -4e-12})
    write_record(tmp_path / "function.dat", record, tap_columns(taps))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), "function"], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["err_lsb", "span_v", "codes_sampled", "latch_skew_ps"]
    assert float(figures["err_lsb"]) == pytest.approx(0.3, abs=0.02)
    assert figures["codes_sampled"] == str(len(set(FUNCTION_CODES)))
    assert float(figures["latch_skew_ps"]) == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("name", ["v(xdut.xcore.cka_tap0)", "v(xdut.xcore.ckab_tap18)"])
def test_function_file_without_a_clock_tap_fails(tmp_path, name):
    record = converter_record(FUNCTION_CODES)
    write_record(tmp_path / "function.dat", record, tap_columns(function_taps(record["time"], record["clk"])))
    drop_column(tmp_path / "function.dat", name)
    result = run_script("function", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert f"{name} is missing" in result.stderr


def test_function_taps_follow_the_bench_column_order():
    # all CKA taps, then all CKAB taps, right after the data bits
    record = converter_record(FUNCTION_CODES)
    names = list(tap_columns(function_taps(record["time"], record["clk"])))
    assert names[:2] == ["v(xdut.xcore.cka_tap0)", "v(xdut.xcore.cka_tap1)"]
    assert names[19] == "v(xdut.xcore.ckab_tap0)"
    assert names == sm.CLOCK_TAPS


def test_command_line_prints_step_excursions(tmp_path):
    record = excursion_record(80e-3, 60e-3)
    write_record(tmp_path / "step.dat", record, output_columns(record), bits=False)
    result = subprocess.run([sys.executable, str(SCRIPT), "step", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["settle_ns", "final_v", "span_v", "undershoot_mv", "overshoot_mv", "edge_mv",
                             "s_line_min_v", "junction_bias_v", "voff_droop_mv", "bounce_mv"]
    assert float(figures["undershoot_mv"]) == pytest.approx(80, abs=0.3)
    assert float(figures["overshoot_mv"]) == pytest.approx(60, abs=0.3)
    assert float(figures["edge_mv"]) == pytest.approx(80, abs=0.3)
    assert float(figures["bounce_mv"]) == pytest.approx(0, abs=1e-9)


def test_command_line_fails_on_frozen_step(tmp_path):
    record = step_record()
    record["iout"] = np.zeros_like(record["iout"])
    write_record(tmp_path / "step.dat", record, output_columns(record), bits=False)
    result = subprocess.run([sys.executable, str(SCRIPT), "step", "--dir", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("step: ")
    assert "never rises" in result.stderr


# reset

def reset_record(left=0.0, clock_high=True, level=0.7, assert_at=70e-9, stop=100e-9, tau=1e-9):
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    reset = np.where((time > 12e-9) & (time < assert_at), LOGIC, 0.0)
    clk = np.where(time >= 60e-9, LOGIC if clock_high else 0.0,
                   np.where(((time - 20e-9) % PERIOD < PERIOD / 2) & (time >= 20e-9), LOGIC, 0.0))
    iout = np.where(time < 45e-9, 0.0, level)
    after = time >= assert_at + 1e-9
    iout[after] = left + (level - left) * np.exp(-(time[after] - assert_at - 1e-9) / tau)
    return time, iout, clk, reset


def test_reset_reads_output_left():
    figures = km.measure_reset(*reset_record(left=2e-3))
    assert figures["iout_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["before_v"] == pytest.approx(0.7, abs=1e-3)


def test_reset_output_that_stays_fails_the_row():
    figures = km.measure_reset(*reset_record(left=0.7))
    assert figures["iout_mv"] == pytest.approx(700, abs=0.5)


def test_reset_with_clock_low_is_refused():
    with pytest.raises(km.MeasurementError, match="CLK"):
        km.measure_reset(*reset_record(clock_high=False))


def test_reset_from_zero_output_is_refused():
    with pytest.raises(km.MeasurementError, match="not at full scale"):
        km.measure_reset(*reset_record(level=0.0))


def test_reset_record_too_short_is_refused():
    with pytest.raises(km.MeasurementError, match="10 ns"):
        km.measure_reset(*reset_record(stop=75e-9))


def test_reset_never_asserted_is_refused():
    time, iout, clk, reset = reset_record()
    reset[time > 12e-9] = LOGIC
    with pytest.raises(km.MeasurementError, match="RST_N falls 0 times"):
        km.measure_reset(time, iout, clk, reset)


# hold

HOLD_STEP = 5e-12
HOLD_STOP = 58e-9
HOLD_EDGES = (30e-9, 40e-9, 50e-9)
HIGH = 3.0
NANO = 1e-9


def hold_clock(cka_closes=True):
    """CLK and the latch clock lines; the latches close 0.3375 ns after each rising CLK edge.

    CKA rises over 0.15 to 0.35 ns and CKAB falls over 0.3 to 0.9 ns after the
    edge, so CKA passes CKAB at 0.3375 ns while CKAB is still at 2.81 V, and
    CKAB passes mid swing only at 0.6 ns.
    """
    time = np.arange(int(round(HOLD_STOP / HOLD_STEP)) + 1) * HOLD_STEP
    clk = [(0.0, 0.0)]
    cka = [(0.0, 0.0)]
    ckab = [(0.0, HIGH)]
    for edge in HOLD_EDGES:
        fall = edge + 5 * NANO
        clk += [(edge, 0.0), (edge + 0.1 * NANO, LOGIC), (fall, LOGIC), (fall + 0.1 * NANO, 0.0)]
        if cka_closes:
            cka += [(edge + 0.15 * NANO, 0.0), (edge + 0.35 * NANO, HIGH)]
        ckab += [(edge + 0.3 * NANO, HIGH), (edge + 0.9 * NANO, 0.0)]
        ckab += [(fall + 0.2 * NANO, 0.0), (fall + 0.4 * NANO, HIGH)]
        if cka_closes:
            cka += [(fall + 0.3 * NANO, HIGH), (fall + 0.6 * NANO, 0.0)]
    clk.append((HOLD_STOP, 0.0))
    cka.append((HOLD_STOP, 0.0))
    ckab.append((HOLD_STOP, HIGH))
    return time, *(np.interp(time, *zip(*wave)) for wave in (clk, cka, ckab))


HOLD_CLOSING = 0.3375 * NANO
# set_n and reset_n come one inverter ahead of shift and shift_n
NMOS_LAG = 0.15 * NANO
BOTH_GATES = ("nmos", "pmos")


def gate_wave(up, down, swing, nmos, for_one, switches):
    """One write gate in 1 ns ramps, turned on at UP if it serves new data 1 and at DOWN if it serves 0.

    Old data 0 leaves the gates for 0 on from the start, and a gate that
    never SWITCHES stays as it started.
    """
    on, off = (swing, 0.0) if nmos else (0.0, swing)
    after_up, after_down = (on, off) if for_one else (off, on)
    if not switches:
        return [(0.0, after_down), (HOLD_STOP, after_down)]
    return [(0.0, after_down), (up, after_down), (up + NANO, after_up), (down, after_up),
            (down + NANO, after_down), (HOLD_STOP, after_down)]


def hold_driver(time, rise_margin, fall_margin, arrives=BOTH_GATES, nmos_after=NMOS_LAG, pmos_after=0.0,
                swing=HIGH):
    """Logic input and write gates (shift, shift_n, set_n, reset_n) of one driver.

    The input rises at the CLK edge at 40 ns and falls at the one at 50 ns.
    The NMOS gate that turns on for the new data rises through the write
    threshold NMOS_AFTER after the closing plus the margin, and the PMOS one
    falls through SWING less the threshold PMOS_AFTER after it. The gates of
    a kind left out of ARRIVES never switch.
    """
    lead = km.WRITE_THRESHOLD_V / swing * NANO
    data = [(0.0, 0.0), (40.15 * NANO, 0.0), (40.2 * NANO, LOGIC),
            (50.15 * NANO, LOGIC), (50.2 * NANO, 0.0), (HOLD_STOP, 0.0)]
    up = 40 * NANO + HOLD_CLOSING + rise_margin - lead
    down = 50 * NANO + HOLD_CLOSING + fall_margin - lead
    nmos = "nmos" in arrives
    pmos = "pmos" in arrives
    gates = [gate_wave(up + nmos_after, down + nmos_after, swing, True, True, nmos),
             gate_wave(up + nmos_after, down + nmos_after, swing, True, False, nmos),
             gate_wave(up + pmos_after, down + pmos_after, swing, False, True, pmos),
             gate_wave(up + pmos_after, down + pmos_after, swing, False, False, pmos)]
    return tuple(np.interp(time, *zip(*wave)) for wave in [data] + gates)


def shifted(time, wave, delay):
    return np.interp(time - delay, time, wave)


def hold_taps(time, cka, ckab, delays=None):
    """CKA and CKAB at each of the 19 latches, tap k later than the lines by DELAYS[k] seconds."""
    delays = delays or {}
    return [(shifted(time, cka, delays.get(index, 0.0)), shifted(time, ckab, delays.get(index, 0.0)))
            for index in range(km.SWITCHES)]


def hold_record(rise=None, fall=None, margin=0.4 * NANO, cka_closes=True, delays=None, **gates):
    """Every driver at MARGIN, with the margins in RISE and FALL (driver: seconds) planted.

    GATES go to every hold_driver.
    """
    rise = rise or {}
    fall = fall or {}
    time, clk, cka, ckab = hold_clock(cka_closes)
    drivers = [hold_driver(time, rise.get(index, margin), fall.get(index, margin), **gates)
               for index in range(km.SWITCHES)]
    return time, clk, hold_taps(time, cka, ckab, delays), drivers


def hold_of(record, vdda=HIGH):
    time, clk, taps, drivers = record
    return km.measure_hold(time, clk, np.full_like(time, vdda), taps, drivers)


def test_hold_known_positive_margin():
    figures = hold_of(hold_record(margin=0.4 * NANO))
    assert figures["margin_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["rise_margin_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["fall_margin_ns"] == pytest.approx(0.4, abs=2e-3)


def test_hold_data_ahead_of_closing_is_negative():
    figures = hold_of(hold_record(margin=-0.2 * NANO))
    assert figures["margin_ns"] == pytest.approx(-0.2, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.25, 0.35), (0.35, 0.25)])
def test_hold_picks_worst_driver_in_either_order(first, second):
    figures = hold_of(hold_record(rise={3: first * NANO, 15: second * NANO}))
    assert figures["margin_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["rise_margin_ns"] == pytest.approx(0.25, abs=2e-3)
    assert figures["fall_margin_ns"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("rise_margin, fall_margin", [(0.31, 0.52), (0.52, 0.31)])
def test_hold_picks_worst_direction_in_either_order(rise_margin, fall_margin):
    figures = hold_of(hold_record(rise={0: rise_margin * NANO}, fall={18: fall_margin * NANO},
                                  margin=0.6 * NANO))
    assert figures["margin_ns"] == pytest.approx(0.31, abs=2e-3)
    assert figures["rise_margin_ns"] == pytest.approx(rise_margin, abs=2e-3)
    assert figures["fall_margin_ns"] == pytest.approx(fall_margin, abs=2e-3)


def test_hold_uses_each_drivers_own_clock_tap():
    # driver 6's latch closes 60 ps late, so its data is 60 ps closer to it
    figures = hold_of(hold_record(delays={6: 60e-12}))
    assert figures["margin_ns"] == pytest.approx(0.34, abs=2e-3)


@pytest.mark.parametrize("nmos_after, pmos_after", [(0.15, 0.0), (0.0, 0.15)])
def test_hold_data_arrives_at_the_earlier_write_gate(nmos_after, pmos_after):
    # the later gate, or one gate alone, would read 0.55 ns in one of the two orders
    figures = hold_of(hold_record(nmos_after=nmos_after * NANO, pmos_after=pmos_after * NANO))
    assert figures["rise_margin_ns"] == pytest.approx(0.4, abs=2e-3)
    assert figures["fall_margin_ns"] == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("arrives, margin", [(("nmos",), 0.45), (("pmos",), 0.3)])
def test_hold_data_on_one_write_gate_alone_arrives(arrives, margin):
    time, clk, taps, drivers = hold_record(margin=0.6 * NANO)
    drivers[5] = hold_driver(time, 0.3 * NANO, 0.3 * NANO, arrives=arrives)
    figures = hold_of((time, clk, taps, drivers))
    assert figures["margin_ns"] == pytest.approx(margin, abs=2e-3)


def test_hold_pmos_gate_arrives_at_vdda_less_the_threshold():
    # set_n passes 2.6 V at the planted margin but 0.4 V only 0.73 ns later,
    # after shift has risen through 0.4 V at 0.5 ns
    figures = hold_of(hold_record(nmos_after=0.5 * NANO))
    assert figures["margin_ns"] == pytest.approx(0.4, abs=2e-3)


def test_hold_pmos_level_follows_vdda_in_the_record():
    # gates swinging to 3.3 V pass 2.6 V 91 ps after they pass 2.9 V
    figures = hold_of(hold_record(swing=3.3), vdda=3.3)
    assert figures["margin_ns"] == pytest.approx(0.4, abs=2e-3)


def test_hold_missing_vdda_fails():
    with pytest.raises(km.MeasurementError, match="VDDA reads"):
        hold_of(hold_record(), vdda=0.0)


def test_hold_new_data_that_never_arrives_fails():
    time, clk, taps, drivers = hold_record()
    drivers[7] = hold_driver(time, 0.4 * NANO, 0.4 * NANO, arrives=())
    with pytest.raises(km.MeasurementError, match="driver 7 never reaches"):
        hold_of((time, clk, taps, drivers))


def test_hold_driver_without_new_data_fails():
    time, clk, taps, drivers = hold_record()
    data, *gates = drivers[11]
    drivers[11] = (np.zeros_like(data), *gates)
    with pytest.raises(km.MeasurementError, match="driver 11 never changes"):
        hold_of((time, clk, taps, drivers))


def test_hold_one_direction_only_fails():
    time, clk, taps, drivers = hold_record()
    data, *gates = drivers[2]
    drivers[2] = (np.where(time > 40.2 * NANO, LOGIC, data), *gates)
    with pytest.raises(km.MeasurementError, match="driver 2 sees no falling data"):
        hold_of((time, clk, taps, drivers))


def test_hold_latch_clock_that_never_closes_fails():
    with pytest.raises(km.MeasurementError, match="CKA does not rise through CKAB"):
        hold_of(hold_record(cka_closes=False))


def test_hold_latch_clock_with_ckab_stuck_high_fails():
    time, clk, taps, drivers = hold_record()
    taps[4] = (taps[4][0], np.full_like(time, HIGH))
    with pytest.raises(km.MeasurementError, match="CKA does not rise through CKAB"):
        hold_of((time, clk, taps, drivers))


def test_hold_needs_nineteen_drivers():
    time, clk, taps, drivers = hold_record()
    with pytest.raises(km.MeasurementError, match="18 drivers"):
        hold_of((time, clk, taps, drivers[:18]))


def test_hold_needs_nineteen_taps():
    time, clk, taps, drivers = hold_record()
    with pytest.raises(km.MeasurementError, match="18 clock taps"):
        hold_of((time, clk, taps[:18], drivers))


# latch timing

# In hold_clock CLK passes mid swing 50 ps into each edge. CKAB rises through
# the write threshold 0.2 ns plus its share of the 0.2 ns ramp after the
# falling edge, and CKA passes CKAB 0.3375 ns after the rising edge.
OPEN_AFTER_CLK = (0.2 + 0.2 * km.WRITE_THRESHOLD_V / HIGH - 0.05) * NANO
CLOSE_AFTER_CLK = HOLD_CLOSING - 0.05 * NANO


def latch_timing_of(delays):
    time, clk, cka, ckab = hold_clock()
    return km.measure_latch_timing(time, clk, hold_taps(time, cka, ckab, delays))


def test_latch_timing_known_delays():
    figures = latch_timing_of({})
    assert figures["latch_open_ns"] == pytest.approx(OPEN_AFTER_CLK / NANO, abs=1e-3)
    assert figures["latch_close_ns"] == pytest.approx(CLOSE_AFTER_CLK / NANO, abs=1e-3)


@pytest.mark.parametrize("early, late", [(2, 16), (16, 2)])
def test_latch_timing_earliest_opening_and_latest_closing(early, late):
    figures = latch_timing_of({early: -40e-12, late: 70e-12})
    assert figures["latch_open_ns"] == pytest.approx(OPEN_AFTER_CLK / NANO - 0.040, abs=1e-3)
    assert figures["latch_close_ns"] == pytest.approx(CLOSE_AFTER_CLK / NANO + 0.070, abs=1e-3)


def test_latch_timing_ckab_that_stays_low_fails():
    time, clk, cka, ckab = hold_clock()
    taps = hold_taps(time, cka, ckab)
    taps[13] = (taps[13][0], np.zeros_like(time))
    with pytest.raises(km.MeasurementError, match="latch 13 does not open"):
        km.measure_latch_timing(time, clk, taps)


def test_latch_timing_needs_nineteen_taps():
    time, clk, cka, ckab = hold_clock()
    with pytest.raises(km.MeasurementError, match="18 clock taps"):
        km.measure_latch_timing(time, clk, hold_taps(time, cka, ckab)[:18])


def test_latch_timing_edge_cut_by_the_record_end_is_left_out():
    time, clk, cka, ckab = hold_clock()
    keep = time < 55.2 * NANO
    taps = [(a[keep], b[keep]) for a, b in hold_taps(time, cka, ckab, {3: -20e-12})]
    figures = km.measure_latch_timing(time[keep], clk[keep], taps)
    assert figures["latch_open_ns"] == pytest.approx(OPEN_AFTER_CLK / NANO - 0.020, abs=1e-3)


def test_latch_timing_without_any_opening_fails():
    time, clk, cka, ckab = hold_clock()
    keep = time < 35.2 * NANO
    taps = [(a[keep], b[keep]) for a, b in hold_taps(time, cka, ckab)]
    with pytest.raises(km.MeasurementError, match="open at no falling CLK edge"):
        km.measure_latch_timing(time[keep], clk[keep], taps)


# level shifters

# hold_driver's logic input crosses VDDD/2 25 ps into its 50 ps edge, 0.1625 ns
# before the closing plus margin. A write gate ramps over 3 V in 1 ns, so it
# settles 0.9 ns into its ramp, which starts a threshold's share of it before
# the gate arrives.
SHIFTER_FAST = 0.1625
SHIFTER_RAMP_TO_SETTLED = 0.9 - km.WRITE_THRESHOLD_V / HIGH
SHIFTER_SLOW = SHIFTER_FAST + NMOS_LAG / NANO + SHIFTER_RAMP_TO_SETTLED


def shifters_of(rise=None, fall=None, margin=0.4 * NANO, vdda=HIGH, vddd=LOGIC, **gates):
    time, _, _, drivers = hold_record(rise, fall, margin, **gates)
    return km.measure_shifters(time, np.full_like(time, vdda), np.full_like(time, vddd), drivers)


def test_shifters_known_delays():
    figures = shifters_of()
    assert figures["shifter_fast_ns"] == pytest.approx(0.4 + SHIFTER_FAST, abs=1e-3)
    assert figures["shifter_slow_ns"] == pytest.approx(0.4 + SHIFTER_SLOW, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_shifters_slowest_driver_in_either_order(first, second):
    figures = shifters_of(fall={3: first * NANO, 15: second * NANO})
    assert figures["shifter_slow_ns"] == pytest.approx(0.9 + SHIFTER_SLOW, abs=1e-3)
    assert figures["shifter_fast_ns"] == pytest.approx(0.4 + SHIFTER_FAST, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_shifters_fastest_driver_in_either_order(first, second):
    figures = shifters_of(rise={0: first * NANO, 18: second * NANO})
    assert figures["shifter_fast_ns"] == pytest.approx(0.1 + SHIFTER_FAST, abs=1e-3)
    assert figures["shifter_slow_ns"] == pytest.approx(0.4 + SHIFTER_SLOW, abs=1e-3)


@pytest.mark.parametrize("nmos_after, pmos_after", [(0.25, 0.0), (0.0, 0.25)])
def test_shifters_fast_from_the_earlier_gate_and_slow_from_the_later(nmos_after, pmos_after):
    figures = shifters_of(nmos_after=nmos_after * NANO, pmos_after=pmos_after * NANO)
    assert figures["shifter_fast_ns"] == pytest.approx(0.4 + SHIFTER_FAST, abs=1e-3)
    assert figures["shifter_slow_ns"] == pytest.approx(0.4 + SHIFTER_FAST + 0.25 + SHIFTER_RAMP_TO_SETTLED,
                                                       abs=1e-3)


@pytest.mark.parametrize("nmos_after, pmos_after, settling",
                         [(0.15, 0.0, 0.15 + 0.99), (0.0, 0.15, 0.15 + 0.89)])
def test_shifters_settle_at_ninety_and_ten_percent_of_vdda(nmos_after, pmos_after, settling):
    # with VDDA at 3.3 V a 3 V ramp reaches 2.97 V 0.99 ns into its rise and 0.33 V 0.89 ns into its fall
    figures = shifters_of(vdda=3.3, nmos_after=nmos_after * NANO, pmos_after=pmos_after * NANO)
    lead = km.WRITE_THRESHOLD_V / HIGH
    assert figures["shifter_slow_ns"] == pytest.approx(0.4 + SHIFTER_FAST - lead + settling, abs=1e-3)


def test_shifters_start_at_half_vddd():
    # with VDDD read as 3 V the logic input (1.2 V swing) never crosses 1.5 V
    with pytest.raises(km.MeasurementError, match="driver 0 sees no rising data"):
        shifters_of(vddd=3.0)


@pytest.mark.parametrize("gate, direction", [(1, "rising"), (4, "falling")])
def test_shifters_gate_that_never_settles_fails(gate, direction):
    # shift stops at 2.5 V, or reset_n at 0.5 V
    time, _, _, drivers = hold_record()
    gates = list(drivers[8])
    gates[gate] = np.minimum(gates[gate], 2.5) if gate == 1 else np.maximum(gates[gate], 0.5)
    drivers[8] = tuple(gates)
    with pytest.raises(km.MeasurementError, match=f"driver 8 do not settle after its {direction} data"):
        km.measure_shifters(time, np.full_like(time, HIGH), np.full_like(time, LOGIC), drivers)


def test_shifters_missing_supply_fails():
    time, _, _, drivers = hold_record()
    with pytest.raises(km.MeasurementError, match="VDDA reads"):
        km.measure_shifters(time, np.zeros_like(time), np.full_like(time, LOGIC), drivers)


def test_shifters_need_nineteen_drivers():
    time, _, _, drivers = hold_record()
    with pytest.raises(km.MeasurementError, match="18 drivers"):
        km.measure_shifters(time, np.full_like(time, HIGH), np.full_like(time, LOGIC), drivers[:18])


# hold bench files

def write_hold_record(path, record, vdda=HIGH, vddd=LOGIC, vssa=0.0, vssd=0.0):
    time, clk, taps, drivers = record
    columns = {"time": time, "v(clk)": clk}
    for name, level in (("vdda", vdda), ("vddd", vddd), ("vssa", vssa), ("vssd", vssd)):
        columns[f"v({name}_die)"] = level + np.zeros_like(time)
    columns.update(tap_columns(taps))
    for index, (name, (data, *gates)) in enumerate(zip(km.DRIVER_INPUTS, drivers)):
        columns[f"v(xdut.{name})"] = data
        for gate, wave in zip(("shift", "shift_n", "set_n", "reset_n"), gates):
            columns[f"v(xdut.xcore.xdriver{index}.{gate})"] = wave
    header = " " + " ".join(columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.8e", header=header, comments="")


def drop_column(path, name):
    lines = path.read_text().splitlines()
    dropped = lines[0].split().index(name)
    kept = [" ".join(word for index, word in enumerate(line.split()) if index != dropped)
            for line in lines]
    path.write_text("\n".join(kept) + "\n")


def run_script(bench, folder):
    return subprocess.run([sys.executable, str(SCRIPT), bench, "--dir", str(folder)],
                          capture_output=True, text=True)


def test_hold_command_line_prints_every_figure(tmp_path):
    write_hold_record(tmp_path / "hold.dat", hold_record(fall={9: 0.33 * NANO}, rise={4: 0.9 * NANO},
                                                         delays={2: 3e-12, 11: -2e-12}))
    result = run_script("hold", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["margin_ns", "rise_margin_ns", "fall_margin_ns", "latch_open_ns",
                             "latch_close_ns", "shifter_slow_ns", "shifter_fast_ns", "latch_skew_ps"]
    assert figures["margin_ns"] == pytest.approx(0.33, abs=2e-3)
    assert figures["latch_open_ns"] == pytest.approx(OPEN_AFTER_CLK / NANO - 0.002, abs=2e-4)
    assert figures["latch_close_ns"] == pytest.approx(CLOSE_AFTER_CLK / NANO + 0.003, abs=2e-4)
    assert figures["latch_skew_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["shifter_fast_ns"] == pytest.approx(0.33 + SHIFTER_FAST, abs=1e-3)
    assert figures["shifter_slow_ns"] == pytest.approx(0.9 + SHIFTER_SLOW, abs=1e-3)


@pytest.mark.parametrize("name", ["v(xdut.xcore.xdriver18.shift_n)", "v(xdut.xcore.xdriver3.set_n)",
                                  "v(xdut.xcore.xdriver12.reset_n)", "v(xdut.xcore.cka_tap0)",
                                  "v(xdut.xcore.ckab_tap7)", "v(vdda_die)", "v(vddd_die)",
                                  "v(vssa_die)", "v(vssd_die)"])
def test_hold_command_line_fails_on_lost_column(tmp_path, name):
    write_hold_record(tmp_path / "hold.dat", hold_record())
    drop_column(tmp_path / "hold.dat", name)
    result = run_script("hold", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr


def read_figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_hold_command_line_takes_the_die_against_its_own_grounds(tmp_path):
    # Both grounds bounce, and every node on the die moves with its own ground.
    # The same record with the bounce taken off every node must read the same.
    time, clk, taps, drivers = record = hold_record(fall={9: 0.33 * NANO}, rise={4: 0.9 * NANO})
    analog = 0.2 + 0.1 * np.sin(2 * np.pi * time / (7 * NANO))
    logic = 0.15 * np.sin(2 * np.pi * time / (3 * NANO))
    bounced = (time, clk, [(cka + analog, ckab + analog) for cka, ckab in taps],
               [(data + logic, *(gate + analog for gate in gates)) for data, *gates in drivers])

    write_hold_record(tmp_path / "hold.dat", record)
    clean = read_figures(run_script("hold", tmp_path))
    write_hold_record(tmp_path / "hold.dat", bounced, vdda=HIGH + analog, vddd=LOGIC + logic,
                      vssa=analog, vssd=logic)
    moved = read_figures(run_script("hold", tmp_path))
    assert list(moved) == list(clean)
    for name, value in clean.items():
        assert moved[name] == pytest.approx(value, abs=0.01 if name.endswith("_ps") else 1e-5), name

    # taken against the board ground, the same bounce moves the margin
    board = km.measure_hold(time, clk, HIGH + analog, bounced[2], bounced[3])
    assert abs(board["margin_ns"] - clean["margin_ns"]) > 0.02


def test_hold_command_line_gives_each_driver_its_own_tap(tmp_path):
    # driver 6's latch closes 60 ps late, so its data is 60 ps closer to it
    write_hold_record(tmp_path / "hold.dat", hold_record(delays={6: 60e-12}))
    result = run_script("hold", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["margin_ns"] == pytest.approx(0.34, abs=2e-3)
    assert figures["latch_skew_ps"] == pytest.approx(60.0, abs=0.05)


def test_hold_file_with_one_latch_clock_node_fails(tmp_path):
    time, clk, taps, drivers = hold_record()
    write_hold_record(tmp_path / "hold.dat", (time, clk, taps, drivers))
    lines = (tmp_path / "hold.dat").read_text().splitlines()
    names = lines[0].split()
    kept = [index for index, name in enumerate(names) if "_tap" not in name or name.endswith("tap0)")]
    renamed = [names[index].replace("_tap0", "") for index in kept]
    rows = [" ".join(line.split()[index] for index in kept) for line in lines[1:]]
    (tmp_path / "hold.dat").write_text("\n".join([" ".join(renamed)] + rows) + "\n")
    result = run_script("hold", tmp_path)
    assert result.returncode == 1
    assert "v(xdut.xcore.cka_tap0) is missing" in result.stderr
