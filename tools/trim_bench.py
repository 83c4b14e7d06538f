#!/usr/bin/env python3
"""Full-scale trim: search at 27 C and nominal supplies, then hold the code at the row's condition."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kalvi_measure import MeasurementError, choose_trim, fs_error_pct, trim_law, trim_scale  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NOMINAL = {"temp": 27.0, "vdd": 3.3, "vddd": 1.2}
MID_CODE = 8


def header(temp=None, vdd=None, vddd=None):
    """The corner's model header, with temperature and supplies replaced where given.

    Each replacement must find exactly one line, so that a header of another
    form fails the run rather than leaving the corner's own value in place.
    """
    patterns = {"temp": (temp, r"\.temp\s", ".temp {}"),
                "vdd": (vdd, r"\.param\s+vdd\s*=", ".param vdd={}"),
                "vddd": (vddd, r"\.param\s+vddd\s*=", ".param vddd={}")}
    found = {name: 0 for name in patterns}
    lines = []
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        for line in handle:
            for name, (value, pattern, text) in patterns.items():
                if value is not None and re.match(pattern, line):
                    line = text.format(value) + "\n"
                    found[name] += 1
            lines.append(line)
    for name, (value, _, text) in patterns.items():
        if value is not None and found[name] != 1:
            raise MeasurementError(f"the model header holds {found[name]} lines for "
                                   f"'{text.format(value)}', not one")
    return "".join(lines)


HOLD_NS = 300
# idle span before the first state, from the earlier power-up from zero
START_NS = 50
SETTLE_NS = 1300
CEILING_NS = 50

# The search runs at 27 C and nominal supplies only. It reads code 255 alone,
# because code 0 leaves a few nV on IOUT, under 1e-8 of full scale, and it
# cancels in every trim step. Without the code change its transient runs at
# trtol=70 at every process corner, which with the project's reltol of 1e-4
# is ngspice's default accuracy. The held runs keep trtol at its default,
# since at -20 C and 3.63 V trtol=20 already stopped their power-up with
# 'timestep too small' at IREF (doc/design_notes.md).
SEARCH_TRTOL = 70

# The search steps the trim code in Gray order, so that each change flips one
# trim level shifter. A flip costs the transient about 60 time points, and in
# binary order the sixteen codes take 26 flips instead of 15.
GRAY_ORDER = [code ^ (code >> 1) for code in range(16)]


def state_end(index):
    """End of the hold of state INDEX; the first state also waits for the power-up to settle."""
    return START_NS + SETTLE_NS + (index + 1) * HOLD_NS


def staircase(levels):
    """PWL points holding each level to the end of its state, with 1 ns edges."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        start = state_end(index - 1)
        points += [f"{start}n {levels[index - 1]}", f"{start + 1}n {levels[index]}"]
    return " ".join(points)


def deck(title, model_header, vddd, trim_codes, read_zero=True, trtol=None):
    """A deck that prints the output at code 255 for each trim code, then at code 0 once.

    One transient starts from its DC operating point, which plain Newton
    reaches with every latch transparent (a power-up from zero with ramped
    supplies stopped at tt and ss_cold with 'timestep too small' at IREF).
    The first state is held for SETTLE_NS more, a wait kept from that
    power-up. Each state is then held for HOLD_NS, about ten time
    constants of the bias lines, and the output is read at the end of the hold.
    Code 0 leaves only leakage on IOUT (a few nV, moving by well under a nV
    with the trim code), so it is read once, at the last trim code, and only
    where READ_ZERO is set. TRTOL, where given, loosens the truncation error
    check.
    """
    states = [(code, "high") for code in trim_codes] + ([(list(trim_codes)[-1], "low")] if read_zero else [])
    inputs = [f"t{j}" for j in range(15)] + [f"b{j}" for j in range(4)]
    text = [title, model_header,
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/spice/kalvi_core.spice",
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vddd}",
            "iref 0 iref 100u",
            "rirefsource iref 0 100meg",
            "cirefsource iref 0 2p",
            "vclk clksource 0 0",
            "rclk clksource clk 100",
            "rrst vddd rst_n 100",
            "vcode code 0 pwl(" + staircase([vddd if state == "high" else 0 for _, state in states]) + ")"]
    text += [f"r{name} code {name} 100" for name in inputs]
    for bit in range(4):
        levels = [vddd if (code >> bit) & 1 else 0 for code, _ in states]
        text += [f"vtrim{bit} trimsource{bit} 0 pwl({staircase(levels)})",
                 f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    stop = state_end(len(states) - 1)
    text += ["rload iout 0 37.5",
             "cload iout 0 5p",
             "xdut vdda vddd 0 0 clk rst_n " + " ".join(inputs) + " trim0 trim1 trim2 trim3 iref iout kalvi_core",
             *([f".option trtol={trtol}"] if trtol else []),
             ".control",
             f"tran {CEILING_NS}n {stop}n 0 {CEILING_NS}n"]
    for index, (code, state) in enumerate(states):
        text += [f"meas tran output find v(iout) at={state_end(index) - 1}n",
                 f"echo {state} {code} $&output"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def run(name, text, read_zero=True):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")

    # a failed transient leaves the last measure in place, so any error voids the run
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() or "too small" in line.lower():
            raise MeasurementError(f"ngspice reported '{line.strip()}' in {name}.sp, see {name}.log")
    return full_scales(result.stdout, name, read_zero)


def full_scales(output, name, read_zero=True):
    """Full scale at each trim code from the printed outputs at code 255 and the one at code 0.

    Without READ_ZERO the output at code 255 stands for the full scale.
    """
    levels = {"high": {}, "low": {}}
    for line in output.splitlines():
        word = line.split()
        if len(word) == 3 and word[0] in levels:
            levels[word[0]][int(word[1])] = float(word[2])
    if len(levels["low"]) != int(read_zero) or not levels["high"]:
        raise MeasurementError(f"{name}.sp gave {len(levels['high'])} outputs at code 255 and "
                               f"{len(levels['low'])} at code 0")
    zero = next(iter(levels["low"].values())) if read_zero else 0.0
    return {code: levels["high"][code] - zero for code in levels["high"]}


def main():
    try:
        search = run("search", deck("trim search at 27 C and nominal supplies",
                                    header(**NOMINAL), NOMINAL["vddd"], GRAY_ORDER, read_zero=False,
                                    trtol=SEARCH_TRTOL), read_zero=False)
        if sorted(search) != list(range(16)):
            raise MeasurementError(f"search gave {len(search)} of 16 trim codes")
        fullscale = [search[code] for code in range(16)]
        code = choose_trim(fullscale)
        vddd = float(os.environ["SIGNOFF_VDDD"])
        held = run("held", deck("trim held at the row's condition", header(), vddd, [code, MID_CODE]))
        if sorted(held) != sorted({code, MID_CODE}):
            raise MeasurementError("the held run gave no full scale")
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1

    scale = trim_scale(fullscale)
    steps = [100 * (b - a) / scale for a, b in zip(fullscale, fullscale[1:])]
    print(f"trim_code = {code}")
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"fs_untrimmed_pct = {fs_error_pct(held[MID_CODE]):.4f}")
    try:
        trim_law(fullscale)
    except MeasurementError as error:
        print(f"trim_bench: no fs_error_pct, the trim law fails: {error}", file=sys.stderr)
        return 0
    print(f"fs_error_pct = {abs(fs_error_pct(held[code])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
