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
    """The corner's model header, with temperature and supplies replaced where given."""
    lines = []
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        for line in handle:
            word = line.split()
            if temp is not None and word[:1] == [".temp"]:
                line = f".temp {temp}\n"
            elif vdd is not None and re.match(r"\.param\s+vdd\s*=", line):
                line = f".param vdd={vdd}\n"
            elif vddd is not None and re.match(r"\.param\s+vddd\s*=", line):
                line = f".param vddd={vddd}\n"
            lines.append(line)
    return "".join(lines)


def deck(title, model_header, vddd, trim_codes):
    """A DC deck that prints the full scale (code 255 less code 0) for each trim code."""
    inputs = [f"t{j}" for j in range(15)] + [f"b{j}" for j in range(4)]
    text = [title, model_header,
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/spice/kalvi_core.spice",
            f".include {ROOT}/spice/dac_array.spice",
            "vdda vdda 0 {vdd}",
            "vddd vddd 0 {vddd}",
            "iref 0 iref 100u",
            "rirefsource iref 0 100meg",
            "vclk clk 0 0",
            "vrst rst_n 0 {vddd}",
            "vcode code 0 0"]
    text += [f"r{name} code {name} 100" for name in inputs]
    for bit in range(4):
        text += [f"vtrim{bit} trimsource{bit} 0 0", f"rtrim{bit} trimsource{bit} trim{bit} 1k"]
    text += ["rload iout 0 37.5",
             "xdut vdda vddd 0 clk rst_n " + " ".join(inputs) + " trim0 trim1 trim2 trim3 iref iout kalvi_core",
             ".control"]
    for code in trim_codes:
        for bit in range(4):
            text.append(f"alter @vtrim{bit}[dc] = {vddd if (code >> bit) & 1 else 0}")
        # each op starts a plot of its own, so print its result at once
        text += [f"alter @vcode[dc] = {vddd}", "op", "let output = v(iout)", f"echo high {code} $&output",
                 "alter @vcode[dc] = 0", "op", "let output = v(iout)", f"echo low {code} $&output"]
    text += [".endc", ".end"]
    return "\n".join(text) + "\n"


def run(name, text):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {name}.sp, see {name}.log")
    levels = {"high": {}, "low": {}}
    for line in result.stdout.splitlines():
        word = line.split()
        if len(word) == 3 and word[0] in levels:
            levels[word[0]][int(word[1])] = float(word[2])
    if sorted(levels["high"]) != sorted(levels["low"]):
        raise MeasurementError(f"{name}.sp gave codes 255 and 0 at different trim codes")
    return {code: levels["high"][code] - levels["low"][code] for code in levels["high"]}


def main():
    try:
        search = run("search", deck("trim search at 27 C and nominal supplies",
                                    header(**NOMINAL), NOMINAL["vddd"], range(16)))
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
