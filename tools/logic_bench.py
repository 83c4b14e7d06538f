#!/usr/bin/env python3
"""Logic testbenches in Icarus: the self-checking bench around the model and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/kalvi_logic.sv", "model/kalvi_dac_model.sv", "tests/logic/logic_checks.sv"]
PARAMETERS = "tests/logic/ideal_converter.params"
BENCHES = {"logic_bench": "tests/logic/logic_bench.sv", "reset_test": "tests/logic/reset_test.sv"}

# checks that logic_bench.sv makes: 3 in reset, 2 ramps of 256, 9 full-scale,
# 60 at the segment carries, 1000 random and 2 to flush
BENCH_CHECKS = 1586
RESET_CASES = ("power_up", "stopped_clock")

BENCH_LINE = re.compile(r"logic_bench checks (\d+) failures (\d+)")
RESET_LINE = re.compile(r"logic_reset (\w+) unknowns (\d+) failures (\d+)")


class BenchError(Exception):
    pass


def summary_lines(text, word):
    return [line.strip() for line in text.splitlines() if line.split()[:1] == [word]]


def parse_bench(text):
    """Failures of the self-checking bench; its summary must be whole and its checks all made."""
    lines = summary_lines(text, "logic_bench")
    if len(lines) != 1:
        raise BenchError(f"logic bench printed {len(lines)} summary lines, not 1")
    match = BENCH_LINE.fullmatch(lines[0])
    if not match:
        raise BenchError(f"logic bench summary not understood: '{lines[0]}'")
    checks, failures = (int(group) for group in match.groups())
    if checks < BENCH_CHECKS:
        raise BenchError(f"logic bench made {checks} checks of {BENCH_CHECKS}")
    if failures > checks:
        raise BenchError(f"logic bench counts {failures} failures in {checks} checks")
    return failures


def parse_reset(text):
    """Unknown bits and wrong outputs of the reset test, summed over its cases."""
    cases = {}
    for line in summary_lines(text, "logic_reset"):
        match = RESET_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"reset test summary not understood: '{line}'")
        case, unknowns, failures = match.group(1), int(match.group(2)), int(match.group(3))
        if case not in RESET_CASES or case in cases:
            raise BenchError(f"reset test printed an unexpected or repeated case: '{line}'")
        cases[case] = (unknowns, failures)
    missing = [case for case in RESET_CASES if case not in cases]
    if missing:
        raise BenchError(f"reset test printed no summary for {', '.join(missing)}")
    return sum(unknowns for unknowns, _ in cases.values()), sum(failures for _, failures in cases.values())


def figures(bench_text, reset_text):
    bench_failures = parse_bench(bench_text)
    reset_unknowns, reset_failures = parse_reset(reset_text)
    return {"failures": bench_failures + reset_failures, "reset_unknowns": reset_unknowns}


def simulate(top, folder):
    """Compile and run one testbench in FOLDER; its output, or BenchError when it did not finish."""
    image = os.path.join(folder, f"{top}.vvp")
    parameters = os.path.join(ROOT, PARAMETERS)
    sources = [os.path.join(ROOT, path) for path in SOURCES + [BENCHES[top]]]
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-s", top, f'-P{top}.PARAMETERS="{parameters}"', "-o", image] + sources,
        cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.compile.log"), "w") as handle:
        handle.write(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compile_run.stdout}{compile_run.stderr}")

    run = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{top}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped {top} with exit status {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def run_all(folder):
    outputs = {top: simulate(top, folder) for top in BENCHES}
    for text in outputs.values():
        sys.stdout.write(text)
    return figures(outputs["logic_bench"], outputs["reset_test"])


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic_bench: {tool} is not on PATH", file=sys.stderr)
            return 1
    try:
        if os.environ.get("SIGNOFF_DIR"):
            result = run_all(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="logic_bench.") as folder:
                result = run_all(folder)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
