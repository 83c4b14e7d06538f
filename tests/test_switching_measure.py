import math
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
from test_measure import drop_column  # noqa: E402

CASES = ROOT / "tests" / "cases" / "switching"
SCRIPT = ROOT / "tools" / "kalvi_measure.py"

PERIOD = 10e-9
FIRST_RISE = 20e-9
STEP = 10e-12
EDGE = 100e-12
LOGIC = 1.2
LSB = 0.7 / 255
DELAY = 0.9e-9
TAU = 37.5 * 5.84e-12
VDDA = 3.3
NANO = 1e-9
PICO = 1e-12

# one code a clock period, as benches/stimuli/glitch.inc lists them
GLITCH_CODES = [0, 255, 255, 0, 0] + [127, 127, 128, 128] * 3 + [127, 127]
FULL_SCALE_UP = 1
FULL_SCALE_DOWN = 3
RISING_CARRY = 7
FALLING_CARRY = 9


# Synthetic converter

def switching_record(codes, delays=None, tail=PERIOD, line=0.6, voff=1.0):
    """A first-order converter with the load's TAU, fed one code a clock period.

    Code k starts to reach the output DELAY after the k-th falling CLK edge,
    or DELAYS[k] after it. IOUTB is the complement of IOUT, and VOFF, the
    19 switch lines and the die's VDDA and VSSA are flat.
    """
    delays = delays or {}
    count = len(codes)
    rising = FIRST_RISE + PERIOD * np.arange(count)
    falling = rising + PERIOD / 2
    stop = falling[-1] + tail
    time = np.arange(int(round(stop / STEP)) + 1) * STEP

    corners = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        corners += [(up - EDGE / 2, 0.0), (up + EDGE / 2, LOGIC),
                    (down - EDGE / 2, LOGIC), (down + EDGE / 2, 0.0)]
    corners.append((stop + PERIOD, 0.0))
    clk = np.interp(time, *zip(*corners))

    levels = np.asarray(codes) * LSB
    starts = [edge + delays.get(index, DELAY) for index, edge in enumerate(falling)] + [np.inf]
    iout = np.full_like(time, levels[0])
    value = levels[0]
    for index in range(1, count):
        begin, end = starts[index], starts[index + 1]
        inside = (time >= begin) & (time < end)
        iout[inside] = levels[index] + (value - levels[index]) * np.exp(-(time[inside] - begin) / TAU)
        value = levels[index] + (value - levels[index]) * math.exp(-(end - begin) / TAU)
    flat = np.ones_like(time)
    return {"time": time, "clk": clk, "iout": iout, "ioutb": 0.7 - iout, "voff": voff * flat,
            "vdda": VDDA * flat, "vssa": 0 * flat, "lines": [line * flat for _ in range(km.SWITCHES)],
            "rising": rising, "falling": falling}


def triangle(record, centre, width, height):
    """A triangle of area HEIGHT WIDTH / 2 centred on CENTRE."""
    return height * np.clip(1 - np.abs(record["time"] - centre) / (width / 2), 0, None)


def glitch_record(**options):
    return switching_record(GLITCH_CODES, **options)


def delay_of(record):
    return sm.converter_delay(record["time"], record["iout"], record["clk"])


def impulse_of(record):
    delay = delay_of(record)
    return sm.measure_impulse(record["time"], record["iout"], record["clk"], delay)["impulse_pvs"]


def lines_of(record):
    return sm.measure_switch_lines(record["time"], record["clk"], record["iout"], record["ioutb"],
                                   record["lines"], record["vssa"])


def droop_of(record):
    return sm.measure_voff_droop(record["time"], record["iout"], record["clk"],
                                 record["voff"])["voff_droop_mv"]


def test_record_places_its_edges():
    record = glitch_record()
    assert record["falling"][FULL_SCALE_UP] == pytest.approx(35 * NANO)
    assert GLITCH_CODES[FULL_SCALE_UP - 1:FULL_SCALE_UP + 1] == [0, 255]
    assert GLITCH_CODES[FULL_SCALE_DOWN - 1:FULL_SCALE_DOWN + 1] == [255, 0]
    assert GLITCH_CODES[RISING_CARRY - 1:RISING_CARRY + 1] == [127, 128]
    assert GLITCH_CODES[FALLING_CARRY - 1:FALLING_CARRY + 1] == [128, 127]


# delay

@pytest.mark.parametrize("delay", [0.9 * NANO, 0.6 * NANO, 1.37 * NANO])
def test_delay_of_a_delayed_first_order_step(delay):
    record = glitch_record(delays={index: delay for index in range(len(GLITCH_CODES))})
    assert delay_of(record) == pytest.approx(delay, abs=1 * PICO)


def test_delay_is_read_from_the_rising_full_scale_edge():
    # the falling full-scale edge and the carries are late and must not move it
    delays = {FULL_SCALE_DOWN: 1.5 * NANO, RISING_CARRY: 1.2 * NANO}
    assert delay_of(glitch_record(delays=delays)) == pytest.approx(DELAY, abs=1 * PICO)


def test_delay_without_a_rising_full_scale_edge_fails():
    with pytest.raises(km.MeasurementError, match="rises by full scale"):
        delay_of(switching_record([255, 255, 0, 0, 127, 127, 128, 128]))


def test_delay_of_a_step_short_of_full_scale_fails():
    with pytest.raises(km.MeasurementError, match="rises by full scale"):
        delay_of(switching_record([0, 200, 200, 0, 0, 127, 127]))


# impulse

def test_impulse_of_a_clean_delayed_step_is_zero():
    record = glitch_record()
    assert impulse_of(record) == pytest.approx(0.0, abs=0.01)
    # the old figure counts the delay and the settling as glitch
    old = km.measure_glitch(record["time"], record["iout"], record["clk"])["glitch_pvs"]
    assert old == pytest.approx(LSB * (DELAY + TAU) / PICO, rel=0.01)


@pytest.mark.parametrize("carry", [RISING_CARRY, FALLING_CARRY])
@pytest.mark.parametrize("sign", [1, -1])
def test_impulse_reads_a_planted_triangle(carry, sign):
    record = glitch_record()
    edge = record["falling"][carry]
    record["iout"] += triangle(record, edge + DELAY + 1 * NANO, 0.4 * NANO, sign * 10e-3)
    assert impulse_of(record) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("areas", [(2.0, 1.2), (1.2, 2.0)])
def test_impulse_picks_worst_carry_in_either_order(areas):
    record = glitch_record()
    for carry, area in zip((RISING_CARRY, FALLING_CARRY), areas):
        edge = record["falling"][carry]
        record["iout"] += triangle(record, edge + 2 * NANO, 0.4 * NANO, area * PICO / 0.2e-9)
    assert impulse_of(record) == pytest.approx(2.0, rel=0.02)


@pytest.mark.parametrize("carry", [RISING_CARRY, FALLING_CARRY])
@pytest.mark.parametrize("late", [0.3 * NANO, -0.3 * NANO])
def test_impulse_of_a_step_off_the_converter_delay(carry, late):
    # A first-order step moved by dt leaves LSB dt between it and the ideal one:
    # LSB (dt - TAU (1 - exp(-dt/TAU))) up to the late start, LSB TAU (1 - exp(-dt/TAU)) after.
    record = glitch_record(delays={carry: DELAY + late})
    assert impulse_of(record) == pytest.approx(LSB * 0.3 * NANO / PICO, rel=0.01)


def test_impulse_leaves_out_what_follows_the_window():
    record = glitch_record()
    edge = record["falling"][RISING_CARRY]
    record["iout"] += triangle(record, edge + 6 * NANO, 0.4 * NANO, 10e-3)
    assert impulse_of(record) == pytest.approx(0.0, abs=0.01)


def test_impulse_without_a_carry_fails():
    record = switching_record([0, 255, 255, 0, 0, 127, 127])
    with pytest.raises(km.MeasurementError, match="0.5 to 2 LSB"):
        impulse_of(record)


# switch lines

def dip(record, centre, level, width=1 * NANO):
    """A V down to LEVEL from the flat line at CENTRE."""
    depth = record["lines"][0][0] - level
    return -triangle(record, centre, width, depth)


@pytest.mark.parametrize("levels", [(0.31, 0.42), (0.42, 0.31)])
def test_s_line_min_reads_lowest_line_in_either_order(levels):
    record = glitch_record()
    record["lines"][3] = record["lines"][3] + dip(record, 47 * NANO, levels[0])
    record["lines"][15] = record["lines"][15] + dip(record, 92 * NANO, levels[1])
    assert lines_of(record)["s_line_min_v"] == pytest.approx(0.31, abs=1e-6)


def test_s_line_min_leaves_out_the_reset():
    record = glitch_record()
    record["lines"][9] = record["lines"][9] + dip(record, 10 * NANO, 0.05)
    record["lines"][10] = record["lines"][10] + dip(record, 60 * NANO, 0.48)
    assert lines_of(record)["s_line_min_v"] == pytest.approx(0.48, abs=1e-6)


def test_switch_lines_start_at_the_first_rising_clk_edge():
    # a line falling through the reset release reads its value at the edge
    record = glitch_record()
    record["lines"][2] = np.interp(record["time"], [0, FIRST_RISE - 1 * NANO, FIRST_RISE + 1 * NANO, 1],
                                   [0.2, 0.2, 0.4, 0.4])
    assert lines_of(record)["s_line_min_v"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.5, 0.55), (0.55, 0.5)])
def test_junction_bias_reads_largest_in_either_order(levels):
    record = glitch_record()
    record["ioutb"] = np.full_like(record["time"], 0.88)
    record["lines"][4] = record["lines"][4] + dip(record, 52 * NANO, levels[0])
    record["lines"][12] = record["lines"][12] + dip(record, 131 * NANO, levels[1])
    assert lines_of(record)["junction_bias_v"] == pytest.approx(0.38, abs=1e-6)


@pytest.mark.parametrize("centre, drain", [(42 * NANO, "IOUT"), (62 * NANO, "IOUTB")])
def test_junction_bias_takes_the_higher_drain(centre, drain):
    # at 42 ns IOUT is at full scale and IOUTB at 0, at 62 ns the reverse
    record = glitch_record()
    high = record["iout"] if drain == "IOUT" else record["ioutb"]
    assert np.interp(centre, record["time"], high) == pytest.approx(0.7, abs=1e-6)
    record["lines"][7] = record["lines"][7] + dip(record, centre, 0.3)
    assert lines_of(record)["junction_bias_v"] == pytest.approx(0.4, abs=1e-6)


def test_junction_bias_reverse_is_negative():
    record = glitch_record(line=1.0)
    record["ioutb"] = np.full_like(record["time"], 0.88)
    assert lines_of(record)["junction_bias_v"] == pytest.approx(-0.12, abs=1e-6)


def test_junction_bias_leaves_out_the_reset():
    record = glitch_record()
    record["lines"][5] = record["lines"][5] + dip(record, 8 * NANO, 0.0)
    assert lines_of(record)["junction_bias_v"] == pytest.approx(0.1, abs=1e-6)


def test_s_line_min_is_taken_against_the_substrate():
    # line 3 dips to 0.2 V while VSSA on the die rises to 0.25 V
    record = glitch_record()
    record["lines"][3] = record["lines"][3] + dip(record, 47 * NANO, 0.2)
    record["vssa"] = record["vssa"] + triangle(record, 47 * NANO, 1 * NANO, 0.25)
    figures = lines_of(record)
    assert figures["s_line_min_v"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["junction_bias_v"] == pytest.approx(0.7 - 0.2, abs=1e-6)


def test_s_line_min_follows_a_substrate_offset():
    record = glitch_record()
    record["lines"] = [line + 0.15 for line in record["lines"]]
    record["vssa"] = record["vssa"] + 0.15
    assert lines_of(record)["s_line_min_v"] == pytest.approx(0.6, abs=1e-6)


def test_switch_lines_need_nineteen():
    record = glitch_record()
    record["lines"] = record["lines"][:18]
    with pytest.raises(km.MeasurementError, match="18 switch lines"):
        lines_of(record)


# VOFF droop

def voff_dip(record, index, depth, after=2 * NANO):
    return -triangle(record, record["falling"][index] + after, 1 * NANO, depth)


def test_voff_droop_reads_dip_on_full_scale_edge():
    record = glitch_record()
    record["voff"] += voff_dip(record, FULL_SCALE_UP, 30e-3)
    record["voff"] += voff_dip(record, RISING_CARRY, 50e-3)
    assert droop_of(record) == pytest.approx(30.0, abs=1e-3)


@pytest.mark.parametrize("depths", [(30e-3, 40e-3), (40e-3, 30e-3)])
def test_voff_droop_takes_either_direction_in_either_order(depths):
    record = glitch_record()
    record["voff"] += voff_dip(record, FULL_SCALE_UP, depths[0])
    record["voff"] += voff_dip(record, FULL_SCALE_DOWN, depths[1])
    assert droop_of(record) == pytest.approx(40.0, abs=1e-3)


def test_voff_droop_from_level_ahead_of_edge():
    # VOFF sits 20 mV up from 5 ns ahead of the edge, and rises 10 mV after it
    record = glitch_record()
    edge = record["falling"][FULL_SCALE_UP]
    record["voff"] += np.where(record["time"] > edge - 5 * NANO, 20e-3, 0.0)
    record["voff"] += triangle(record, edge + 3 * NANO, 2 * NANO, 10e-3)
    assert droop_of(record) == pytest.approx(10.0, abs=1e-3)


def test_voff_droop_ends_at_next_falling_edge():
    record = glitch_record()
    record["voff"] += voff_dip(record, FULL_SCALE_UP, 25e-3)
    record["voff"] += voff_dip(record, FULL_SCALE_UP, 60e-3, after=12 * NANO)
    assert droop_of(record) == pytest.approx(25.0, abs=1e-3)


def test_voff_droop_without_a_full_scale_edge_fails():
    record = switching_record([127, 127, 128, 128, 127, 127])
    with pytest.raises(km.MeasurementError, match="full scale"):
        droop_of(record)


def figures_of(record):
    return sm.switching_figures(record["time"], record["iout"], record["clk"], record["ioutb"],
                                record["voff"], record["vssa"], record["lines"])


@pytest.mark.parametrize("rails, droop", [(("voff",), 30.0), (("vssa",), 30.0), (("voff", "vssa"), 0.0)])
def test_voff_droop_is_taken_against_vssa(rails, droop):
    record = glitch_record()
    for rail in rails:
        record[rail] = record[rail] + voff_dip(record, FULL_SCALE_UP, 30e-3)
    assert figures_of(record)["voff_droop_mv"] == pytest.approx(droop, abs=1e-3)


# supply bounce

RING = 1 * NANO


def ring(record, start, peak_to_peak, cycles=3):
    """CYCLES periods of a sine of RING period from START, peaks on the time grid."""
    since = record["time"] - start
    inside = (since >= 0) & (since <= cycles * RING)
    return np.where(inside, 0.5 * peak_to_peak * np.sin(2 * np.pi * since / RING), 0.0)


def bounce_of(record, carries=True):
    return sm.measure_bounce(record["time"], record["iout"], record["clk"], record["vdda"], record["vssa"],
                             carries)["bounce_mv"]


def test_bounce_of_flat_rails_is_zero():
    assert bounce_of(glitch_record()) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("event", [FULL_SCALE_UP, FULL_SCALE_DOWN, RISING_CARRY, FALLING_CARRY])
@pytest.mark.parametrize("where", ["after rising", "after falling", "before next rising"])
def test_bounce_reads_a_ring_anywhere_in_the_event_period(event, where):
    record = glitch_record()
    start = {"after rising": record["rising"][event] + 0.2 * NANO,
             "after falling": record["falling"][event] + 0.5 * NANO,
             "before next rising": record["rising"][event + 1] - 3.2 * NANO}[where]
    record["vdda"] = record["vdda"] + ring(record, start, 60e-3)
    assert bounce_of(record) == pytest.approx(60.0, abs=1e-3)


@pytest.mark.parametrize("rails, bounce", [(("vdda",), 60.0), (("vssa",), 60.0), (("vdda", "vssa"), 0.0)])
def test_bounce_is_vdda_less_vssa(rails, bounce):
    # a ring on both rails moves the die in common mode and is no bounce
    record = glitch_record()
    start = record["falling"][FULL_SCALE_DOWN] + 0.5 * NANO
    for rail in rails:
        record[rail] = record[rail] + ring(record, start, 60e-3)
    assert bounce_of(record) == pytest.approx(bounce, abs=1e-3)


@pytest.mark.parametrize("events", [(FULL_SCALE_UP, FALLING_CARRY), (RISING_CARRY, FULL_SCALE_DOWN)])
@pytest.mark.parametrize("sizes", [(45e-3, 70e-3), (70e-3, 45e-3)])
def test_bounce_picks_worst_event_in_either_order(events, sizes):
    record = glitch_record()
    for event, size in zip(events, sizes):
        record["vdda"] = record["vdda"] + ring(record, record["falling"][event] + 0.5 * NANO, size)
    assert bounce_of(record) == pytest.approx(70.0, abs=1e-3)


@pytest.mark.parametrize("start", [8 * NANO, 42 * NANO, 75.5 * NANO, 205 * NANO],
                         ids=["reset", "flat period", "half-scale edge", "after the last carry"])
def test_bounce_outside_every_event_period_is_left_out(start):
    record = glitch_record()
    record["vdda"] = record["vdda"] + ring(record, start, 150e-3)
    record["vdda"] = record["vdda"] + ring(record, record["falling"][RISING_CARRY] + 0.5 * NANO, 20e-3)
    assert bounce_of(record) == pytest.approx(20.0, abs=1e-3)


def test_bounce_without_carries_reads_the_full_scale_edges_alone():
    record = glitch_record()
    record["vdda"] = record["vdda"] + ring(record, record["falling"][FULL_SCALE_UP] + 0.5 * NANO, 30e-3)
    record["vdda"] = record["vdda"] + ring(record, record["falling"][FALLING_CARRY] + 0.5 * NANO, 80e-3)
    assert bounce_of(record, carries=False) == pytest.approx(30.0, abs=1e-3)
    assert bounce_of(record) == pytest.approx(80.0, abs=1e-3)


@pytest.mark.parametrize("carries", [True, False])
def test_bounce_without_a_full_scale_edge_fails(carries):
    record = switching_record([127, 127, 128, 128, 127, 127])
    record["vdda"] = record["vdda"] + ring(record, 46 * NANO, 60e-3)
    with pytest.raises(km.MeasurementError, match="moves by full scale, so the supply bounce"):
        bounce_of(record, carries)


def test_bounce_without_a_carry_fails():
    record = switching_record([0, 255, 255, 0, 0])
    with pytest.raises(km.MeasurementError, match="0.5 to 2 LSB"):
        bounce_of(record)


def test_bounce_of_an_edge_without_a_rising_clk_edge_ahead_fails():
    record = glitch_record()
    keep = record["time"] >= record["rising"][FULL_SCALE_UP] + 1 * NANO
    cut = {name: value[keep] if isinstance(value, np.ndarray) and value.shape == keep.shape else value
           for name, value in record.items()}
    with pytest.raises(km.MeasurementError, match="no rising CLK edge comes ahead"):
        bounce_of(cut)


# latch skew

HIGH = 3.0
LATCH_STEP = 5e-12
LATCH_EDGES = (30e-9, 40e-9, 50e-9)
LATCH_STOP = 58e-9


def latch_record(late=None):
    """CLK and the 19 latch clock taps. LATE[(tap, edge)] moves one tap at one rising CLK edge.

    CKA rises over 0.15 to 0.35 ns and CKAB falls over 0.3 to 0.9 ns after
    the rising edge, so the latch closes 0.3375 ns after it.
    """
    late = late or {}
    time = np.arange(int(round(LATCH_STOP / LATCH_STEP)) + 1) * LATCH_STEP
    clk = [(0.0, 0.0)]
    for edge in LATCH_EDGES:
        clk += [(edge, 0.0), (edge + 0.1 * NANO, LOGIC), (edge + 5 * NANO, LOGIC),
                (edge + 5.1 * NANO, 0.0)]
    clk.append((LATCH_STOP, 0.0))

    taps = []
    for tap in range(km.SWITCHES):
        cka = [(0.0, 0.0)]
        ckab = [(0.0, HIGH)]
        for index, edge in enumerate(LATCH_EDGES):
            shift = late.get((tap, index), 0.0)
            fall = edge + 5 * NANO
            cka += [(edge + 0.15 * NANO + shift, 0.0), (edge + 0.35 * NANO + shift, HIGH),
                    (fall + 0.3 * NANO, HIGH), (fall + 0.6 * NANO, 0.0)]
            ckab += [(edge + 0.3 * NANO + shift, HIGH), (edge + 0.9 * NANO + shift, 0.0),
                     (fall + 0.2 * NANO, 0.0), (fall + 0.4 * NANO, HIGH)]
        cka.append((LATCH_STOP, 0.0))
        ckab.append((LATCH_STOP, HIGH))
        taps.append((np.interp(time, *zip(*cka)), np.interp(time, *zip(*ckab))))
    return time, np.interp(time, *zip(*clk)), taps


def skew_of(late):
    return sm.measure_latch_skew(*latch_record(late))["latch_skew_ps"]


def every_edge(tap, shift):
    return {(tap, index): shift for index in range(len(LATCH_EDGES))}


def test_latch_skew_of_an_even_line_is_zero():
    assert skew_of({}) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("early, late", [(2, 16), (16, 2)])
def test_latch_skew_latest_less_earliest_in_either_order(early, late):
    shifts = every_edge(early, -4 * PICO) | every_edge(late, 8 * PICO) | every_edge(9, 3 * PICO)
    assert skew_of(shifts) == pytest.approx(12.0, abs=0.01)


def test_latch_skew_is_taken_within_one_edge():
    # tap 3 is 5 ps late at one edge and 5 ps early at the next
    assert skew_of({(3, 0): 5 * PICO, (3, 1): -5 * PICO}) == pytest.approx(5.0, abs=0.01)


@pytest.mark.parametrize("first, last", [(7 * PICO, 3 * PICO), (3 * PICO, 7 * PICO)])
def test_latch_skew_picks_worst_edge_in_either_order(first, last):
    assert skew_of({(11, 0): first, (11, 2): last}) == pytest.approx(7.0, abs=0.01)


def test_latch_skew_needs_nineteen_taps():
    time, clk, taps = latch_record()
    with pytest.raises(km.MeasurementError, match="18 clock taps"):
        sm.measure_latch_skew(time, clk, taps[:18])


def test_latch_skew_of_a_latch_that_never_closes_fails():
    time, clk, taps = latch_record()
    taps[6] = (np.zeros_like(time), taps[6][1])
    with pytest.raises(km.MeasurementError, match="CKA does not rise through CKAB"):
        sm.measure_latch_skew(time, clk, taps)


def test_clock_taps_pair_each_cka_with_its_own_ckab():
    columns = [np.full(2, float(index)) for index in range(2 * km.SWITCHES)]
    taps = sm.clock_taps(columns)
    assert len(taps) == km.SWITCHES
    assert [(cka[0], ckab[0]) for cka, ckab in taps][5] == (5.0, 24.0)


# bench files

def write_switching_record(path, record):
    columns = {"time": record["time"], "v(iout)": record["iout"], "v(clk)": record["clk"],
               "v(xdut.xcore.ioutb)": record["ioutb"], "v(xdut.xcore.voff)": record["voff"],
               "v(vdda_die)": record["vdda"], "v(vssa_die)": record["vssa"]}
    for index, line in enumerate(record["lines"]):
        columns[f"v(xdut.xcore.s{index}_switch)"] = line
    header = " " + " ".join(f"{name:<15}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.10e", header=header, comments="")


def run_script(bench, folder):
    result = subprocess.run([sys.executable, str(SCRIPT), bench, "--dir", str(folder)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_glitch_command_line_prints_every_figure(tmp_path):
    record = glitch_record()
    record["iout"] += triangle(record, record["falling"][FALLING_CARRY] + 2 * NANO, 0.4 * NANO, 10e-3)
    record["ioutb"] = np.full_like(record["time"], 0.88)
    record["lines"][8] = record["lines"][8] + dip(record, 71 * NANO, 0.45)
    record["voff"] += voff_dip(record, FULL_SCALE_DOWN, 35e-3)
    record["vssa"] = record["vssa"] + ring(record, record["falling"][RISING_CARRY] + 0.5 * NANO, 55e-3)
    write_switching_record(tmp_path / "glitch.dat", record)

    result, figures = run_script("glitch", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["glitch_pvs", "glitch_edges", "delay_ns", "impulse_pvs", "s_line_min_v",
                             "junction_bias_v", "voff_droop_mv", "bounce_mv"]
    old = km.measure_glitch(record["time"], record["iout"], record["clk"])
    assert figures["glitch_pvs"] == pytest.approx(old["glitch_pvs"], rel=1e-5)
    assert figures["glitch_edges"] == old["glitch_edges"] == 6
    assert figures["delay_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures["impulse_pvs"] == pytest.approx(2.0, rel=0.02)
    assert figures["s_line_min_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["junction_bias_v"] == pytest.approx(0.43, abs=1e-6)
    assert figures["voff_droop_mv"] == pytest.approx(35.0, abs=1e-3)
    assert figures["bounce_mv"] == pytest.approx(55.0, abs=1e-3)


STEP_CODES = [0] * 5 + [255]


def step_record():
    record = switching_record(STEP_CODES, tail=300e-9)
    record["edge"] = record["falling"][-1]
    return record


@pytest.mark.parametrize("undershoot, overshoot", [(30e-3, 20e-3), (20e-3, 30e-3)])
def test_step_command_line_prints_every_figure(tmp_path, undershoot, overshoot):
    # the dip comes ahead of the delayed rise, the bump after it has settled
    record = step_record()
    record["iout"] += triangle(record, record["edge"] + 0.4 * NANO, 0.6 * NANO, -undershoot)
    record["iout"] += triangle(record, record["edge"] + 5 * NANO, 1 * NANO, overshoot)
    record["lines"][0] = record["lines"][0] + dip(record, record["edge"] + 20 * NANO, 0.52)
    record["voff"] += voff_dip(record, len(STEP_CODES) - 1, 12e-3, after=40 * NANO)
    # the clock stops low after the step, so its period runs to the end of the record
    record["vdda"] = record["vdda"] + ring(record, record["edge"] + 200 * NANO, 48e-3)
    record["vdda"] = record["vdda"] + ring(record, record["falling"][-2] + 0.5 * NANO, 90e-3)
    write_switching_record(tmp_path / "step.dat", record)

    result, figures = run_script("step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["settle_ns", "final_v", "span_v", "undershoot_mv", "overshoot_mv", "edge_mv",
                             "s_line_min_v", "junction_bias_v", "voff_droop_mv", "bounce_mv"]
    old = km.measure_step(record["time"], record["iout"], record["clk"])
    for name, value in old.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6)
    assert figures["undershoot_mv"] == pytest.approx(undershoot * 1e3, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(overshoot * 1e3, abs=0.01)
    assert figures["edge_mv"] == pytest.approx(30.0, abs=0.01)
    assert figures["s_line_min_v"] == pytest.approx(0.52, abs=1e-6)
    assert figures["junction_bias_v"] == pytest.approx(0.7 - 0.52, abs=1e-6)
    assert figures["voff_droop_mv"] == pytest.approx(12.0, abs=1e-3)
    assert figures["bounce_mv"] == pytest.approx(48.0, abs=1e-3)


def test_step_file_without_a_full_scale_step_fails(tmp_path):
    write_switching_record(tmp_path / "step.dat", switching_record([0] * 5 + [128], tail=300e-9))
    result, _ = run_script("step", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("step: ")


@pytest.mark.parametrize("bench", ["glitch", "step"])
@pytest.mark.parametrize("name", ["v(vdda_die)", "v(vssa_die)"])
def test_file_without_a_die_rail_fails(tmp_path, bench, name):
    record = glitch_record() if bench == "glitch" else step_record()
    write_switching_record(tmp_path / f"{bench}.dat", record)
    drop_column(tmp_path / f"{bench}.dat", name)
    result, _ = run_script(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"{bench}: ") and f"column {name} is missing" in result.stderr


def test_file_with_a_garbled_die_rail_fails(tmp_path):
    write_switching_record(tmp_path / "glitch.dat", glitch_record())
    lines = (tmp_path / "glitch.dat").read_text().splitlines()
    position = lines[0].split().index("v(vssa_die)")
    fields = lines[500].split()
    fields[position] = fields[position].replace("e", "x")
    lines[500] = " ".join(fields)
    (tmp_path / "glitch.dat").write_text("\n".join(lines) + "\n")
    result, _ = run_script("glitch", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "line 501 is not numeric" in result.stderr


def test_glitch_file_of_the_old_columns_fails(tmp_path):
    record = glitch_record()
    columns = np.column_stack([record["time"], record["iout"], record["clk"]])
    np.savetxt(tmp_path / "glitch.dat", columns, fmt="%.10e", header=" time v(iout) v(clk)", comments="")
    result, _ = run_script("glitch", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "v(xdut.xcore.ioutb) is missing" in result.stderr


def test_glitch_file_without_a_full_scale_edge_fails(tmp_path):
    write_switching_record(tmp_path / "glitch.dat", switching_record([127, 127, 128, 128] * 3))
    result, _ = run_script("glitch", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("glitch: ") and "full scale" in result.stderr


CASE_FILES = sorted(CASES.glob("*.dat"))


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_bad_case_file_fails_on_the_command_line(case, tmp_path):
    bench, fault = case.stem.split("_", 1)
    shutil.copy(case, tmp_path / f"{bench}.dat")
    result, _ = run_script(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    expected = {"missing_column": "is missing", "garbled": "not numeric", "truncated": "fields"}[fault]
    assert result.stderr.startswith(f"{bench}: ") and expected in result.stderr
    if fault == "missing_column":
        lost = absent_columns(case)
        assert f"column {lost[0]} is missing" in result.stderr


BENCH_COLUMNS = {"glitch": sm.OUTPUT_COLUMNS, "step": sm.OUTPUT_COLUMNS, "hold": sm.hold_columns(),
                 "function": ["v(iout)", "v(clk)"] + km.DATA_BITS + sm.CLOCK_TAPS}


def absent_columns(case):
    names = case.read_text().split("\n", 1)[0].split()
    return [name for name in BENCH_COLUMNS[case.stem.split("_", 1)[0]] if name not in names]


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_case_files_hold_every_column_but_their_own_fault(case):
    lost = absent_columns(case)
    assert len(lost) == (1 if case.stem.endswith("missing_column") else 0), lost


def test_case_files_cover_every_switching_bench():
    cases = {tuple(case.stem.split("_", 1)) for case in CASE_FILES}
    assert cases == {(bench, fault) for bench in sm.BENCHES
                     for fault in ("missing_column", "garbled", "truncated")}


def test_case_files_lose_one_of_the_new_columns():
    gates = [name for name in sm.hold_columns() if name.endswith(("set_n)", "reset_n)"))]
    for bench in sm.BENCHES:
        names = (CASES / f"{bench}_missing_column.dat").read_text().split("\n", 1)[0].split()
        new = [name for name in sm.OUTPUT_COLUMNS[2:] + sm.CLOCK_TAPS + gates if name not in names]
        assert new, bench


@pytest.mark.parametrize("bench", ["glitch", "step"])
def test_output_columns_follow_the_bench_decks(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    written = next(line for line in deck if line.startswith(f"wrdata {bench}.dat")).split()[2:]
    saved = next(line for line in deck if line.startswith("save v(iout)")).split()[1:]
    assert written == saved == sm.OUTPUT_COLUMNS


def test_hold_columns_follow_the_bench_deck():
    deck = (ROOT / "benches" / "hold.sp").read_text().splitlines()
    written = next(line for line in deck if line.startswith("wrdata hold.dat")).split()[2:]
    assert sm.hold_columns() == written
    assert written[:5] == ["v(clk)", "v(vdda_die)", "v(vddd_die)", "v(vssa_die)", "v(vssd_die)"]
    assert written[-5:] == ["v(xdut.t14)", "v(xdut.xcore.xdriver18.shift)", "v(xdut.xcore.xdriver18.shift_n)",
                            "v(xdut.xcore.xdriver18.set_n)", "v(xdut.xcore.xdriver18.reset_n)"]


@pytest.mark.parametrize("first", ["kalvi_measure", "switching_measure"])
def test_modules_import_in_either_order(first):
    second = {"kalvi_measure": "switching_measure", "switching_measure": "kalvi_measure"}[first]
    code = f"import {first}, {second}; print(sorted({second}.BENCHES))"
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT / "tools", capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
