"""Switching figures of the glitch, step, hold and function benches."""

import math

import numpy as np

from kalvi_measure import (DATA_BITS, DRIVER_INPUTS, FULL_SCALE_V, NS, SPAN_TOLERANCE, SWITCHES,
                           MeasurementError, absolute_integral, carry_edges, clip_record, clock_edges,
                           closings, first_crossing, measure_function, measure_glitch, measure_hold,
                           measure_latch_timing, measure_shifters, measure_step, output_edges,
                           transient_columns, window_mean)

# 37.5 ohm against 5 pF outside and 0.84 pF of pad and protection on chip
TAU = 37.5 * 5.84e-12


# Columns

SWITCH_LINES = [f"v(xdut.xcore.s{index}_switch)" for index in range(SWITCHES)]
OUTPUT_COLUMNS = (["v(iout)", "v(clk)", "v(xdut.xcore.ioutb)", "v(xdut.xcore.voff)"]
                  + ["v(vdda_die)", "v(vssa_die)"] + SWITCH_LINES)
CLOCK_TAPS = ([f"v(xdut.xcore.cka_tap{index})" for index in range(SWITCHES)]
              + [f"v(xdut.xcore.ckab_tap{index})" for index in range(SWITCHES)])


def clock_taps(columns):
    """(CKA, CKAB) of each latch from the 19 CKA tap columns followed by the 19 CKAB ones."""
    return list(zip(columns[:SWITCHES], columns[SWITCHES:2 * SWITCHES]))


DRIVER_GATES = ["shift", "shift_n", "set_n", "reset_n"]


def hold_columns():
    names = ["v(clk)", "v(vdda_die)", "v(vddd_die)", "v(vssa_die)", "v(vssd_die)"] + CLOCK_TAPS
    for index, name in enumerate(DRIVER_INPUTS):
        names += [f"v(xdut.{name})"]
        names += [f"v(xdut.xcore.xdriver{index}.{gate})" for gate in DRIVER_GATES]
    return names


# Output edges

def full_scale_edges(time, iout, falling, signs=(1, -1)):
    """Output edges that move the output by 0.7 V +-15%, in the directions given by SIGNS."""
    low = FULL_SCALE_V * (1 - SPAN_TOLERANCE)
    high = FULL_SCALE_V * (1 + SPAN_TOLERANCE)
    return [edge for edge in output_edges(time, iout, falling)
            if any(low <= sign * (edge[3] - edge[2]) <= high for sign in signs)]


def converter_delay(time, iout, clk, tau=TAU):
    """Delay of the converter, read from the first rising full-scale edge.

    It is the time from the falling CLK edge to the output crossing half its
    step, less TAU ln 2, so that a first-order step with TAU starting at the
    edge plus the delay crosses half way at the same time.
    """
    _, falling, _ = clock_edges(time, clk)
    edges = full_scale_edges(time, iout, falling, signs=(1,))
    if not edges:
        raise MeasurementError("no output edge rises by full scale, so the delay cannot be read")
    edge, end, before, after = edges[0]
    half = first_crossing(time, iout, 0.5 * (before + after), True, edge, end)
    if half is None:
        raise MeasurementError(f"the output does not cross half its step after the CLK edge at "
                               f"{edge / NS:.3f} ns")
    return half - edge - tau * math.log(2)


def ideal_step(time, start, before, after, tau=TAU):
    """BEFORE until START, then a first-order approach to AFTER."""
    since = np.clip(time - start, 0, None)
    return np.where(time < start, before, after + (before - after) * np.exp(-since / tau))


def measure_impulse(time, iout, clk, delay, settled=1 * NS, window=5 * NS, tau=TAU):
    """Worst impulse over the one-LSB edges against an ideal step at the converter's own delay.

    The ideal step starts DELAY after the falling CLK edge and settles with
    TAU, so a converter that is only late and first order reads zero.
    """
    _, falling, _ = clock_edges(time, clk)
    worst = 0.0
    for edge, _, before, after in carry_edges(time, iout, falling, settled, window):
        stop = edge + window
        # the ideal step's corner goes on the grid so that no area is cut from it
        corner = np.clip(edge + delay, edge, stop)
        grid = np.unique(np.concatenate(([edge, corner, stop], time[(time > edge) & (time < stop)])))
        error = np.interp(grid, time, iout) - ideal_step(grid, edge + delay, before, after, tau)
        worst = max(worst, absolute_integral(grid, error, edge, stop))
    return {"impulse_pvs": worst / 1e-12}


# Switch lines and VOFF

def measure_switch_lines(time, clk, iout, ioutb, lines, substrate):
    """Lowest switch line against the substrate, and the largest forward bias of a drain-to-well junction.

    A switch's well is its S line, its drains are IOUT and IOUTB, and the
    substrate is VSSA. Both figures are taken from the first rising CLK edge
    on, since the record opens with the operating point and the reset.
    """
    if len(lines) != SWITCHES:
        raise MeasurementError(f"the record holds {len(lines)} switch lines, not {SWITCHES}")
    rising, _, _ = clock_edges(time, clk)
    if not len(rising):
        raise MeasurementError("CLK never rises, so the record has no reset release")
    start = rising[0]

    drain = np.maximum(iout, ioutb)
    lowest = min(clip_record(time, line - substrate, start, time[-1])[1].min() for line in lines)
    bias = max(clip_record(time, drain - line, start, time[-1])[1].max() for line in lines)
    return {"s_line_min_v": lowest, "junction_bias_v": bias}


def measure_voff_droop(time, iout, clk, voff, settled=1 * NS):
    """Largest move of VOFF from its level ahead of a full-scale edge, up to the next falling edge."""
    _, falling, _ = clock_edges(time, clk)
    edges = full_scale_edges(time, iout, falling)
    if not edges:
        raise MeasurementError("no output edge moves by full scale, so VOFF droop cannot be read")
    worst = 0.0
    for edge, end, _, _ in edges:
        level = window_mean(time, voff, edge - settled, edge)
        _, values = clip_record(time, voff, edge, end)
        worst = max(worst, np.abs(values - level).max())
    return {"voff_droop_mv": worst * 1e3}


def switching_figures(time, iout, clk, ioutb, voff, vssa, lines):
    figures = measure_switch_lines(time, clk, iout, ioutb, lines, vssa)
    figures.update(measure_voff_droop(time, iout, clk, voff - vssa))
    return figures


# Supply bounce

def event_period(time, rising, edge):
    """The clock period holding the output edge at the falling CLK edge EDGE.

    It runs from the rising CLK edge before EDGE to the next rising edge, or
    to the end of the record.
    """
    earlier = rising[rising < edge]
    if not len(earlier):
        raise MeasurementError(f"no rising CLK edge comes ahead of the output edge at {edge / NS:.3f} ns")
    later = rising[rising > edge]
    return earlier[-1], later[0] if len(later) else time[-1]


def measure_bounce(time, iout, clk, vdda, vssa, carries=True):
    """Worst peak-to-peak of VDDA less VSSA on the die over the clock periods of the output events.

    The events are the full-scale output edges and, with CARRIES, the one-LSB
    edges of the major carry.
    """
    rising, falling, _ = clock_edges(time, clk)
    edges = full_scale_edges(time, iout, falling)
    if not edges:
        raise MeasurementError("no output edge moves by full scale, so the supply bounce cannot be read")
    if carries:
        edges += carry_edges(time, iout, falling)

    supply = vdda - vssa
    worst = 0.0
    for edge, _, _, _ in edges:
        _, values = clip_record(time, supply, *event_period(time, rising, edge))
        worst = max(worst, values.max() - values.min())
    return {"bounce_mv": worst * 1e3}


# Latch clock

def measure_latch_skew(time, clk, taps):
    """Largest spread of the 19 latch closings at one rising CLK edge."""
    spread = max(max(times) - min(times) for times in closings(time, clk, taps).values())
    return {"latch_skew_ps": spread / 1e-12}


# Benches

def bench_glitch(table):
    time, iout, clk, ioutb, voff, vdda, vssa, *lines = transient_columns(table, *OUTPUT_COLUMNS)
    figures = measure_glitch(time, iout, clk)
    delay = converter_delay(time, iout, clk)
    figures["delay_ns"] = delay / NS
    figures.update(measure_impulse(time, iout, clk, delay))
    figures.update(switching_figures(time, iout, clk, ioutb, voff, vssa, lines))
    figures.update(measure_bounce(time, iout, clk, vdda, vssa))
    return figures


def bench_step(table):
    time, iout, clk, ioutb, voff, vdda, vssa, *lines = transient_columns(table, *OUTPUT_COLUMNS)
    figures = measure_step(time, iout, clk)
    figures["edge_mv"] = max(figures["undershoot_mv"], figures["overshoot_mv"])
    figures.update(switching_figures(time, iout, clk, ioutb, voff, vssa, lines))
    figures.update(measure_bounce(time, iout, clk, vdda, vssa, carries=False))
    return figures


def bench_hold(table):
    time, clk, vdda, vddd, vssa, vssd, *columns = transient_columns(table, *hold_columns())

    # The record holds every node against the board ground. The latch clocks and
    # write gates are taken against VSSA and the logic inputs against VSSD, so the
    # thresholds stay on the rails they switch between when the grounds bounce.
    taps = [(cka - vssa, ckab - vssa) for cka, ckab in clock_taps(columns[:2 * SWITCHES])]
    width = 1 + len(DRIVER_GATES)
    drivers = []
    for index in range(SWITCHES):
        data, *gates = columns[2 * SWITCHES + width * index:2 * SWITCHES + width * (index + 1)]
        drivers.append((data - vssd, *(gate - vssa for gate in gates)))
    vdda, vddd = vdda - vssa, vddd - vssd

    figures = measure_hold(time, clk, vdda, taps, drivers)
    figures.update(measure_latch_timing(time, clk, taps))
    figures.update(measure_shifters(time, vdda, vddd, drivers))
    figures.update(measure_latch_skew(time, clk, taps))
    return figures


def bench_function(table):
    time, iout, clk, *columns = transient_columns(table, "v(iout)", "v(clk)", *DATA_BITS, *CLOCK_TAPS)
    figures = measure_function(time, iout, clk, columns[:len(DATA_BITS)])
    figures.update(measure_latch_skew(time, clk, clock_taps(columns[len(DATA_BITS):])))
    return figures


BENCHES = {
    "glitch": bench_glitch,
    "step": bench_step,
    "hold": bench_hold,
    "function": bench_function,
}
