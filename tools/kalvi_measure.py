#!/usr/bin/env python3
"""Figures of the Kalvi converter benches, measured from ngspice wrdata files."""

import argparse
import math
import os
import sys

import numpy as np

FULL_SCALE_V = 0.7
CODES = 256
SPAN_TOLERANCE = 0.15
NS = 1e-9


class MeasurementError(Exception):
    """A figure that cannot be measured from the data given."""


# Data files

def read_table(path):
    """Columns of a wrdata file, keyed by lower-case name in file order."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    lines = text.splitlines()

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path}: file is empty")
    header_line, names = numbered[0]
    if any(is_number(name) for name in names):
        raise MeasurementError(f"{path}: line {header_line} is not a header of column names")
    names = [name.lower() for name in names]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column name in the header")

    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    # ngspice ends every row with a newline, and a row cut short can still parse
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: the last line is cut off")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, too few to measure")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column(table, name):
    """One column by its ngspice name, for example v(iout)."""
    name = name.lower()
    if name not in table:
        raise MeasurementError(f"column {name} is missing (columns: {' '.join(table)})")
    return table[name]


def transient_columns(table, *names):
    time = column(table, "time")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards in the record")
    if time[-1] <= time[0]:
        raise MeasurementError("the record has no length in time")
    return [time] + [column(table, name) for name in names]


# Waveform helpers

def crossings(time, signal, level, rising):
    """Interpolated times at which signal crosses level in one direction."""
    below = signal < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_edges(time, clk):
    """Rising and falling CLK edges, thresholded at mid swing."""
    low, high = clk.min(), clk.max()
    if high - low < 0.5:
        raise MeasurementError(f"CLK swings only {high - low:.3f} V, it does not toggle")
    threshold = 0.5 * (low + high)
    return (crossings(time, clk, threshold, True),
            crossings(time, clk, threshold, False),
            threshold)


def window_mean(time, signal, start, stop):
    """Time-weighted mean of signal over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(
            f"window {start / NS:.3f} to {stop / NS:.3f} ns lies outside the record")
    return integral(time, signal, start, stop) / (stop - start)


def clip_record(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    edge_values = np.interp([start, stop], time, signal)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped_signal = np.concatenate(([edge_values[0]], signal[inside], [edge_values[1]]))
    return clipped_time, clipped_signal


def integral(time, signal, start, stop):
    clipped_time, clipped_signal = clip_record(time, signal, start, stop)
    return float(np.sum(0.5 * (clipped_signal[:-1] + clipped_signal[1:]) * np.diff(clipped_time)))


def absolute_integral(time, signal, start, stop):
    """Integral of |signal| over [start, stop], exact for the linear segments."""
    clipped_time, clipped_signal = clip_record(time, signal, start, stop)
    left, right = clipped_signal[:-1], clipped_signal[1:]
    width = np.diff(clipped_time)
    same_sign = left * right >= 0
    magnitude = np.abs(left) + np.abs(right)
    area = np.where(same_sign,
                    0.5 * magnitude * width,
                    0.5 * (left ** 2 + right ** 2) / np.where(magnitude > 0, magnitude, 1) * width)
    return float(area.sum())


def check_span(span):
    low = FULL_SCALE_V * (1 - SPAN_TOLERANCE)
    high = FULL_SCALE_V * (1 + SPAN_TOLERANCE)
    if not low <= span <= high:
        raise MeasurementError(
            f"output span {span:.4f} V lies outside {low:.3f} to {high:.3f} V")


# Benches

def measure_function(time, iout, clk, bits, settle_time=9 * NS):
    """Worst code against the endpoint line, sampled after each output edge."""
    rising, falling, threshold = clock_edges(time, clk)

    samples = {}
    for k in range(len(rising) - 1):
        later = falling[falling > rising[k + 1]]
        if not len(later) or later[0] + settle_time > time[-1]:
            break
        code = sum(1 << bit for bit, data in enumerate(bits)
                   if np.interp(rising[k], time, data) > threshold)
        value = float(np.interp(later[0] + settle_time, time, iout))
        samples.setdefault(code, []).append(value)

    for code in (0, CODES - 1):
        if code not in samples:
            raise MeasurementError(f"code {code} was never sampled")
    if len(samples) < 8:
        raise MeasurementError(f"only {len(samples)} distinct codes were sampled")
    zero = np.mean(samples[0])
    span = np.mean(samples[CODES - 1]) - zero
    check_span(span)

    lsb = span / (CODES - 1)
    error = max(abs(value - zero - code * lsb)
                for code, values in samples.items() for value in values)
    return {"err_lsb": error / lsb, "span_v": span, "codes_sampled": len(samples)}


def measure_inl(codes, iout):
    """Integral and differential nonlinearity of a 256-point DC sweep."""
    if len(codes) != CODES:
        raise MeasurementError(f"the sweep has {len(codes)} points, not {CODES}")
    expected = np.arange(CODES)
    if np.any(np.abs(codes - expected) > 1e-3):
        first = int(np.nonzero(np.abs(codes - expected) > 1e-3)[0][0])
        raise MeasurementError(f"sweep point {first} is code {codes[first]:g}, not {first}")

    span = iout[-1] - iout[0]
    check_span(span)
    lsb = span / (CODES - 1)
    inl = np.abs(iout - iout[0] - expected * lsb) / lsb
    dnl = np.abs(np.diff(iout) / lsb - 1)
    return {"inl_lsb": inl.max(), "dnl_lsb": dnl.max(), "span_v": span}


SWITCHES = 19
LOAD_FIT_V = 0.2e-3


def switch_curves(table):
    """Output voltage, swept current and the 19 switch-pair currents of one output sweep.

    The columns are time, v(iout), v(sweep) (the current forced into the
    output, one volt for one ampere) and the 19 switch-pair drain currents.
    """
    names = list(table)
    volts = column(table, "v(iout)")
    swept = column(table, "v(sweep)")
    if len(names) != SWITCHES + 3 or names[1:3] != ["v(iout)", "v(sweep)"]:
        raise MeasurementError(f"the sweep has {len(names)} columns, not time, v(iout), v(sweep) "
                               f"and {SWITCHES} switch currents")
    currents = np.array([table[name] for name in names[3:]])
    order = np.argsort(volts)
    if np.any(np.diff(volts[order]) <= 0):
        raise MeasurementError("the output voltage does not rise monotonically over the sweep")
    return {"swept": swept[order], "volts": volts[order], "currents": currents[:, order]}


def state_sweeps(table, control="v(bits)"):
    """The all-on and all-off sweeps of one inl record, as two tables without the control column.

    The record holds both states in one transient, told apart by the level of
    the switch controls. Each state's sweep is the stretch over which the
    forced current rises, and every other point (power-up, code change,
    the model's step) is left out. Exactly one stretch must belong to each
    state.
    """
    time, bits, swept = transient_columns(table, control, "v(sweep)")
    if bits.max() - bits.min() < 0.5:
        raise MeasurementError(f"{control} swings only {bits.max() - bits.min():.3f} V, "
                               f"the record holds one state")
    high = bits > 0.5 * (bits.max() + bits.min())
    rising = np.diff(swept) > 0
    starts = np.nonzero(rising & ~np.concatenate(([False], rising[:-1])))[0]
    stops = np.nonzero(rising & ~np.concatenate((rising[1:], [False])))[0] + 2

    stretches = {True: [], False: []}
    for start, stop in zip(starts, stops):
        state = high[start:stop]
        if state.all() or not state.any():
            stretches[bool(state[0])].append(slice(start, stop))
        else:
            raise MeasurementError(f"the forced current rises across a code change at "
                                   f"{time[start] / NS:.1f} ns")
    names = [name for name in table if name != control.lower()]
    sweeps = []
    for state, label in ((True, "code 255"), (False, "code 0")):
        if len(stretches[state]) != 1:
            raise MeasurementError(f"the record holds {len(stretches[state])} sweeps at {label}, not one")
        part = stretches[state][0]
        sweeps.append({name: table[name][part] for name in names})
    return sweeps


def code_switches(code):
    """Which of the 19 switch pairs steer to IOUT: binary weights first, then segments."""
    binary = [(code >> bit) & 1 for bit in range(4)]
    segments = [int(code >= 16 * (segment + 1)) for segment in range(SWITCHES - 4)]
    return np.array(binary + segments, dtype=bool)


def solve_levels(on, off):
    """Output of each of the 256 codes, and the load, from switch currents against the output voltage.

    At DC the bias lines carry no current, so a switch pair's current depends
    only on its own state and the output voltage. The load follows from the
    all-on sweep, where the output carries the switch currents and the swept
    current. Each code's output is the voltage at which the load current
    equals the sum of its switch currents.
    """
    into_load = on["currents"].sum(axis=0) + on["swept"]
    load = float(on["volts"] @ into_load / (into_load @ into_load))
    worst = np.abs(on["volts"] - load * into_load).max()
    if load <= 0 or worst > LOAD_FIT_V:
        raise MeasurementError(f"the all-on sweep gives no single positive load resistance "
                               f"(fit {load:.3f} ohm, worst residual {worst * 1e3:.3f} mV)")

    low = max(on["volts"][0], off["volts"][0])
    high = min(on["volts"][-1], off["volts"][-1])
    grid = np.linspace(low, high, 4001)
    on_grid = np.array([np.interp(grid, on["volts"], current) for current in on["currents"]])
    off_grid = np.array([np.interp(grid, off["volts"], current) for current in off["currents"]])

    levels = []
    for code in range(CODES):
        steered = code_switches(code)
        excess = grid / load - on_grid[steered].sum(axis=0) - off_grid[~steered].sum(axis=0)
        crossing = np.nonzero(np.diff(np.sign(excess)) > 0)[0]
        if len(crossing) != 1:
            raise MeasurementError(f"code {code} has no single output within the swept range")
        index = crossing[0]
        fraction = -excess[index] / (excess[index + 1] - excess[index])
        levels.append(grid[index] + fraction * (grid[index + 1] - grid[index]))
    return np.array(levels), load


def measure_inl_curves(on, off):
    """INL and DNL of the 256 codes solved from the all-on and all-off sweeps."""
    levels, load = solve_levels(on, off)
    figures = measure_inl(np.arange(CODES), levels)
    figures["load_ohm"] = load
    return figures


def find_step_edge(time, iout, falling, window):
    """Last falling CLK edge before the output first rises 0.35 V, and the level ahead of it."""
    for index, edge in enumerate(falling):
        if edge - window < time[0]:
            continue
        initial = window_mean(time, iout, edge - window, edge)
        risen = np.nonzero((time > edge) & (iout >= initial + 0.35))[0]
        if not len(risen):
            continue
        if index + 1 < len(falling) and falling[index + 1] < time[risen[0]]:
            continue
        return edge, initial
    raise MeasurementError("the output never rises 0.35 V after a falling CLK edge")


def measure_step(time, iout, clk, band=1.4e-3, window=5 * NS):
    """Settling of the 0 to 255 step from its falling CLK edge, and its excursions.

    The undershoot is how far the output falls below its level ahead of the
    edge, the overshoot how far it rises above the final value.
    """
    _, falling, _ = clock_edges(time, clk)
    edge, initial = find_step_edge(time, iout, falling, window)

    if time[-1] - window <= edge:
        raise MeasurementError("the record ends before the hold after the step")
    final = window_mean(time, iout, time[-1] - window, time[-1])
    span = final - initial
    check_span(span)
    after = time > edge
    if not np.any(iout[after] >= initial + span / 2):
        raise MeasurementError("the output never crosses half scale after the edge")

    outside = np.nonzero(after & (np.abs(iout - final) > band))[0]
    if not len(outside):
        raise MeasurementError("the output is never outside the band after the edge")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasurementError(f"the record ends outside +-{band * 1e3:g} mV of the final value")
    level = final + band * np.sign(iout[last] - final)
    fraction = (level - iout[last]) / (iout[last + 1] - iout[last])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])

    # excursions from the edge on
    since_edge = np.concatenate(([np.interp(edge, time, iout)], iout[after]))
    undershoot = initial - since_edge.min()
    overshoot = since_edge.max() - final
    return {"settle_ns": (exit_time - edge) / NS, "final_v": final, "span_v": span,
            "undershoot_mv": undershoot * 1e3, "overshoot_mv": overshoot * 1e3}


def record_spectrum(time, iout, clk, periods=128, points=16):
    """Power in each FFT bin of the last PERIODS output periods, POINTS samples a period."""
    _, falling, _ = clock_edges(time, clk)
    if len(falling) < 2:
        raise MeasurementError("too few falling CLK edges to find the period")
    period = np.median(np.diff(falling))
    complete = falling[falling + period <= time[-1] + 1e-6 * period]
    if len(complete) < periods:
        raise MeasurementError(f"only {len(complete)} full output periods, {periods} needed")

    chosen = complete[-periods:]
    period = (chosen[-1] - chosen[0]) / (periods - 1)
    grid = chosen[0] + np.arange(periods * points) * period / points
    samples = np.interp(grid, time, iout)
    return np.abs(np.fft.rfft(samples)) ** 2, len(samples)


def measure_sfdr(time, iout, clk, periods=128, points=16, signal_bin=7, top_bin=64):
    """Spurious-free dynamic range of the coherent sine record."""
    power, count = record_spectrum(time, iout, clk, periods, points)
    band = power[1:top_bin + 1]
    spurs = np.delete(band, signal_bin - 1)
    if band[signal_bin - 1] <= spurs.max():
        raise MeasurementError(f"bin {signal_bin} is not the largest of bins 1 to {top_bin}")
    amplitude = 2 * math.sqrt(power[signal_bin]) / count
    if amplitude < 0.25:
        raise MeasurementError(f"fundamental amplitude {amplitude:.4f} V is under 0.25 V")
    return {"sfdr_dbc": 10 * math.log10(band[signal_bin - 1] / spurs.max()),
            "fundamental_v": amplitude}


def output_edges(time, iout, falling, settled=1 * NS, window=5 * NS):
    """The output around every falling CLK edge with WINDOW of record after it.

    Each edge comes as (edge, end, before, after): END is the next falling
    edge or the end of the record, BEFORE the mean output over SETTLED ahead
    of the edge and AFTER the mean over SETTLED ahead of END.
    """
    ends = list(falling[1:]) + [time[-1]]
    edges = []
    for edge, end in zip(falling, ends):
        if edge - settled < time[0] or edge + window > time[-1]:
            continue
        before = window_mean(time, iout, edge - settled, edge)
        after = window_mean(time, iout, end - settled, end)
        edges.append((edge, end, before, after))
    return edges


def carry_edges(time, iout, falling, settled=1 * NS, window=5 * NS):
    """The output edges that move the output by 0.5 to 2 LSB."""
    lsb = FULL_SCALE_V / (CODES - 1)
    edges = [edge for edge in output_edges(time, iout, falling, settled, window)
             if 0.5 * lsb <= abs(edge[3] - edge[2]) <= 2 * lsb]
    if not edges:
        raise MeasurementError("no output edge moves the output by 0.5 to 2 LSB")
    return edges


def measure_glitch(time, iout, clk, settled=1 * NS, window=5 * NS):
    """Worst glitch impulse over the one-LSB output edges, against the level after each edge."""
    _, falling, _ = clock_edges(time, clk)
    edges = carry_edges(time, iout, falling, settled, window)
    worst = max(absolute_integral(time, iout - after, edge, edge + window)
                for edge, _, _, after in edges)
    return {"glitch_pvs": worst / 1e-12, "glitch_edges": len(edges)}


# Trim

TRIM_CODES = 16
TRIM_STEP = 0.016
TRIM_STEP_TOLERANCE = 0.004
TRIM_RANGE = 0.12
TRIM_RANGE_TOLERANCE = 0.01


def measure_reset(time, iout, clk, reset, window=1 * NS):
    """Output left after RST_N falls with CLK stopped high, from a full-scale code."""
    level = (reset.min() + reset.max()) / 2
    if reset.max() - reset.min() < 0.5:
        raise MeasurementError("RST_N does not toggle")
    falls = crossings(time, reset, level, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"RST_N falls {len(falls)} times, the bench asserts it once")
    asserted = falls[0]

    clock_level = (clk.min() + clk.max()) / 2
    if np.any(clk[time >= asserted - window] < clock_level):
        raise MeasurementError("CLK is not held high while RST_N is asserted")
    if time[-1] - asserted < 10 * NS:
        raise MeasurementError("the record ends less than 10 ns after RST_N falls")

    before = window_mean(time, iout, asserted - window, asserted)
    if before < (1 - SPAN_TOLERANCE) * FULL_SCALE_V:
        raise MeasurementError(f"the output is {before:.4f} V before reset, not at full scale")
    after = window_mean(time, iout, time[-1] - window, time[-1])
    return {"iout_mv": abs(after) * 1e3, "before_v": before}


def trim_scale(fs):
    """Least-squares A of the law fs_k = A (0.88 + 0.016 k)."""
    fs = np.asarray(fs, dtype=float)
    if fs.shape != (TRIM_CODES,) or not np.all(np.isfinite(fs)):
        raise MeasurementError(f"trim law needs {TRIM_CODES} finite full-scale values")
    law = 1 - TRIM_RANGE + TRIM_STEP * np.arange(TRIM_CODES)
    scale = float(fs @ law / (law @ law))
    if scale <= 0:
        raise MeasurementError(f"trim law scale {scale:.4f} V is not positive")
    return scale


def trim_law(fs):
    """Scale A and the relative steps of the 16 trim codes, checked against the law."""
    fs = np.asarray(fs, dtype=float)
    scale = trim_scale(fs)

    steps = list(np.diff(fs) / scale)
    for code, step in enumerate(steps):
        if abs(step - TRIM_STEP) > TRIM_STEP_TOLERANCE:
            raise MeasurementError(
                f"TRIM {code} to {code + 1} steps {100 * step:.2f}% of A, "
                f"outside {100 * TRIM_STEP:.1f} +- {100 * TRIM_STEP_TOLERANCE:.1f}%")
    for code, target in ((0, -TRIM_RANGE), (TRIM_CODES - 1, TRIM_RANGE)):
        offset = fs[code] / scale - 1
        if abs(offset - target) > TRIM_RANGE_TOLERANCE:
            raise MeasurementError(
                f"TRIM {code} sits at {100 * offset:+.2f}% of A, "
                f"outside {100 * target:+.0f} +- {100 * TRIM_RANGE_TOLERANCE:.0f}%")
    return scale, steps


def choose_trim(fs):
    """Trim code whose full scale is nearest 0.7 V, the lower code on a tie."""
    fs = np.asarray(fs, dtype=float)
    if fs.shape != (TRIM_CODES,) or not np.all(np.isfinite(fs)):
        raise MeasurementError(f"trim choice needs {TRIM_CODES} finite full-scale values")
    return int(np.argmin(np.abs(fs - FULL_SCALE_V)))


def fs_error_pct(v):
    """Full-scale error in percent of 0.7 V."""
    return 100 * (v / FULL_SCALE_V - 1)


# Command line

DATA_BITS = [f"v(d{bit})" for bit in range(8)]


def bench_inl(folder):
    on, off = state_sweeps(read_table(os.path.join(folder, "inl.dat")))
    return measure_inl_curves(switch_curves(on), switch_curves(off))


def bench_reset(table):
    time, iout, clk, reset = transient_columns(table, "v(iout)", "v(clk)", "v(rst_n)")
    return measure_reset(time, iout, clk, reset)


def bench_sfdr(table):
    return measure_sfdr(*transient_columns(table, "v(iout)", "v(clk)"))


def switching_bench(name):
    """A bench of switching_measure, which imports this module, so it is looked up when it runs."""
    def measure(table):
        import switching_measure
        return switching_measure.BENCHES[name](table)
    return measure


BENCHES = {
    "function": switching_bench("function"),
    "inl": bench_inl,
    "step": switching_bench("step"),
    "sfdr": bench_sfdr,
    "glitch": switching_bench("glitch"),
    "reset": bench_reset,
    "hold": switching_bench("hold"),
}


# Hold and latch timing

DRIVER_INPUTS = [f"b{bit}" for bit in range(4)] + [f"t{segment}" for segment in range(15)]

# A write gate counts as conducting once the NMOS one (shift, shift_n) rises
# through this level or the PMOS one (set_n, reset_n) falls through VDDA less
# it. It sits just under the hv NMOS threshold and the hv PMOS |VT| at every
# corner, the lowest being 0.42 V and 0.47 V at ff, 85 C, so new data counts
# as arrived as early as it can disturb the latch. The write tail (gate CKAB)
# is an hv NMOS too, so the latch counts as open where CKAB passes the same
# level.
WRITE_THRESHOLD_V = 0.40
SETTLED_FRACTION = 0.9


def check_taps(taps):
    if len(taps) != SWITCHES:
        raise MeasurementError(f"the record holds {len(taps)} clock taps, not {SWITCHES}")


def first_crossing(time, signal, level, rising, start, stop):
    """First crossing of level in one direction inside (start, stop), or None."""
    times = crossings(time, signal, level, rising)
    inside = times[(times > start) & (times < stop)]
    return float(inside[0]) if len(inside) else None


def latch_closing(time, cka, ckab, edge, stop):
    """The latches close where CKA rises through CKAB after the rising CLK edge.

    The crossing counts only if CKA then leads CKAB by at least half the
    clock swing before the latches open again, so two lines that merely meet
    (CKA stuck low while CKAB falls) do not close the latch.
    """
    difference = cka - ckab
    swing = max(cka.max(), ckab.max()) - min(cka.min(), ckab.min())
    closing = first_crossing(time, difference, 0.0, True, edge, stop)
    inside = (time > edge) & (time < stop)
    if closing is None or difference[inside].max() < 0.5 * swing:
        raise MeasurementError(f"CKA does not rise through CKAB after the CLK edge at "
                               f"{edge / NS:.3f} ns")
    return closing


def closings(time, clk, taps):
    """Closing time of every latch at every rising CLK edge that is followed by a falling one."""
    check_taps(taps)
    rising, falling, _ = clock_edges(time, clk)
    result = {}
    for edge in rising:
        later = falling[falling > edge]
        if not len(later):
            break
        result[edge] = [latch_closing(time, cka, ckab, edge, later[0]) for cka, ckab in taps]
    if not result:
        raise MeasurementError("no rising CLK edge in the record is followed by a falling one")
    return result


def openings(time, clk, taps, threshold):
    """Time at which every latch opens (CKAB rises through THRESHOLD) at every falling CLK edge.

    An edge so near the end of the record that some latch has not opened by
    then is left out. Anywhere else a latch that does not open fails.
    """
    check_taps(taps)
    rising, falling, _ = clock_edges(time, clk)
    result = {}
    for edge in falling:
        later = rising[rising > edge]
        stop = later[0] if len(later) else time[-1]
        times = [first_crossing(time, ckab, threshold, True, edge, stop) for _, ckab in taps]
        if None in times:
            if len(later):
                raise MeasurementError(f"latch {times.index(None)} does not open after the "
                                       f"falling CLK edge at {edge / NS:.3f} ns")
            continue
        result[edge] = times
    if not result:
        raise MeasurementError("the latches open at no falling CLK edge in the record")
    return result


def measure_latch_timing(time, clk, taps, threshold=WRITE_THRESHOLD_V):
    """Latch opening and closing delays from the CLK edges, as flow/kalvi_logic.sdc defines them.

    latch_open_ns is the earliest time from a falling CLK edge to a CKAB tap
    rising through THRESHOLD, latch_close_ns the latest time from a rising
    CLK edge to a CKA tap rising through its CKAB tap.
    """
    opening = min(min(times) - edge for edge, times in openings(time, clk, taps, threshold).items())
    closing = max(max(times) - edge for edge, times in closings(time, clk, taps).items())
    return {"latch_open_ns": opening / NS, "latch_close_ns": closing / NS}


def supply_level(signal, name):
    level = float(np.median(signal))
    if level < 0.5:
        raise MeasurementError(f"{name} reads {level:.3f} V in the record")
    return level


def write_gates(driver, one):
    """The NMOS and the PMOS write gate that turn on for new data ONE of a driver tuple."""
    _, shift, shift_n, set_n, reset_n = driver
    return (shift, set_n) if one else (shift_n, reset_n)


def write_arrival(time, driver, one, vdda, threshold, start, stop):
    """First time inside (start, stop) at which either write gate for new data ONE starts to conduct.

    The NMOS gate conducts from THRESHOLD rising, the PMOS gate from VDDA
    less THRESHOLD falling. None if neither gets there.
    """
    nmos, pmos = write_gates(driver, one)
    times = [first_crossing(time, nmos, threshold, True, start, stop),
             first_crossing(time, pmos, vdda - threshold, False, start, stop)]
    times = [moment for moment in times if moment is not None]
    return min(times) if times else None


def check_drivers(drivers):
    if len(drivers) != SWITCHES:
        raise MeasurementError(f"the record holds {len(drivers)} drivers, not {SWITCHES}")


def measure_shifters(time, vdda, vddd, drivers, threshold=WRITE_THRESHOLD_V,
                     settled=SETTLED_FRACTION):
    """Level-shifter delays from each logic input to the write gates that turn on for its new value.

    Every crossing of a driver's logic input through VDDD/2 starts a delay.
    shifter_fast_ns ends it where the new data first reaches a write gate
    (the NMOS gate rising through THRESHOLD or the PMOS gate falling through
    VDDA less THRESHOLD, whichever comes first), and is the fastest over the
    19 drivers and both directions. shifter_slow_ns ends it where both gates
    have settled, the NMOS gate above SETTLED of VDDA and the PMOS gate below
    1 - SETTLED of VDDA, and is the slowest.
    """
    check_drivers(drivers)
    supply = supply_level(vdda, "VDDA")
    middle = 0.5 * supply_level(vddd, "VDDD")

    slow, fast = -np.inf, np.inf
    for index, driver in enumerate(drivers):
        data = driver[0]
        for one, name in ((True, "rising"), (False, "falling")):
            changes = crossings(time, data, middle, one)
            if not len(changes):
                raise MeasurementError(f"driver {index} sees no {name} data")
            returns = crossings(time, data, middle, not one)
            nmos, pmos = write_gates(driver, one)
            for change in changes:
                later = returns[returns > change]
                stop = later[0] if len(later) else time[-1]
                nmos_settled = first_crossing(time, nmos, settled * supply, True, change, stop)
                pmos_settled = first_crossing(time, pmos, (1 - settled) * supply, False, change, stop)
                start = write_arrival(time, driver, one, supply, threshold, change, stop)
                if nmos_settled is None or pmos_settled is None or start is None:
                    raise MeasurementError(f"the write gates of driver {index} do not settle "
                                           f"after its {name} data at {change / NS:.3f} ns")
                slow = max(slow, nmos_settled - change, pmos_settled - change)
                fast = min(fast, start - change)
    return {"shifter_slow_ns": slow / NS, "shifter_fast_ns": fast / NS}


def measure_hold(time, clk, vdda, taps, drivers, threshold=WRITE_THRESHOLD_V):
    """Worst time from a latch closing to the new data launched on the same edge reaching its write stage.

    DRIVERS holds, for each of the 19 drivers, its logic input and the four
    level-shifted gates of its write stage (shift, shift_n, set_n, reset_n),
    and TAPS its own CKA and CKAB. For every rising CLK edge at which a logic
    input changes by the next falling edge, the new data arrives at the
    earlier of the NMOS write gate that turns on for it (shift for a 1,
    shift_n for a 0) rising through THRESHOLD and the PMOS one (set_n for a
    1, reset_n for a 0) falling through VDDA less THRESHOLD. The margin is
    that time less the closing time of the driver's own latch, so data that
    arrives while the latch is still transparent gives a negative margin.
    """
    check_drivers(drivers)
    check_taps(taps)
    supply = supply_level(vdda, "VDDA")
    rising, falling, _ = clock_edges(time, clk)

    closed = {}
    margins = {}
    for index, driver in enumerate(drivers):
        data = driver[0]
        low, high = data.min(), data.max()
        if high - low < 0.5:
            raise MeasurementError(f"the logic input of driver {index} never changes")
        level = 0.5 * (low + high)
        for edge in rising:
            later = falling[falling > edge]
            if not len(later):
                break
            opening = later[0]
            before = np.interp(edge, time, data) > level
            after = np.interp(opening, time, data) > level
            if before == after:
                continue
            if (edge, index) not in closed:
                closed[(edge, index)] = latch_closing(time, *taps[index], edge, opening)
            arrival = write_arrival(time, driver, after, supply, threshold, edge, opening)
            if arrival is None:
                raise MeasurementError(
                    f"the new data of driver {index} never reaches its write stage after the "
                    f"CLK edge at {edge / NS:.3f} ns")
            margins[(index, after)] = min(margins.get((index, after), np.inf),
                                          arrival - closed[(edge, index)])

    for index in range(SWITCHES):
        for direction, name in ((True, "rising"), (False, "falling")):
            if (index, direction) not in margins:
                raise MeasurementError(f"driver {index} sees no {name} data at a rising CLK edge")
    rise = [margin for (_, up), margin in margins.items() if up]
    fall = [margin for (_, up), margin in margins.items() if not up]
    return {"margin_ns": min(margins.values()) / NS,
            "rise_margin_ns": min(rise) / NS,
            "fall_margin_ns": min(fall) / NS}


def measure_bench(bench, folder):
    """Figures of one bench from FOLDER/BENCH.dat."""
    if bench == "inl":
        return bench_inl(folder)
    return BENCHES[bench](read_table(os.path.join(folder, f"{bench}.dat")))


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure one Kalvi bench from its wrdata file.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or os.getcwd(),
                        help="folder holding BENCH.dat")
    arguments = parser.parse_args(argv)

    try:
        figures = measure_bench(arguments.bench, arguments.dir)
    except MeasurementError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    # Run main from the module as imported. switching_measure imports kalvi_measure, and
    # a MeasurementError raised there would not be the class caught in this __main__ copy.
    import kalvi_measure
    sys.exit(kalvi_measure.main())
