import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import logic_bench as lb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# Summaries

def test_clean_summaries():
    assert lb.figures(case("bench_clean.log"), case("reset_clean.log")) == {"failures": 0, "reset_unknowns": 0}


def test_bench_failures_counted():
    assert lb.parse_bench(case("bench_failures.log")) == 7
    assert lb.figures(case("bench_failures.log"), case("reset_clean.log")) == {"failures": 7, "reset_unknowns": 0}


@pytest.mark.parametrize("name, unknowns, failures", [
    ("reset_unequal.log", 23, 1),
    ("reset_unequal_swapped.log", 23, 2),
])
def test_reset_cases_summed(name, unknowns, failures):
    assert lb.parse_reset(case(name)) == (unknowns, failures)


def test_reset_failures_join_bench_failures():
    assert lb.figures(case("bench_failures.log"), case("reset_unequal_swapped.log")) == {
        "failures": 9, "reset_unknowns": 23}


@pytest.mark.parametrize("parse, text", [
    (lb.parse_bench, case("bench_short.log")),
    (lb.parse_bench, case("bench_missing.log")),
    (lb.parse_bench, case("bench_garbled.log")),
    (lb.parse_bench, case("bench_clean.log") * 2),
    (lb.parse_bench, f"logic_bench checks {lb.BENCH_CHECKS} failures {lb.BENCH_CHECKS + 1}\n"),
    (lb.parse_reset, case("reset_missing_case.log")),
    (lb.parse_reset, case("reset_garbled.log")),
    (lb.parse_reset, case("bench_clean.log")),
    (lb.parse_reset, case("reset_clean.log") + "logic_reset power_up unknowns 0 failures 0\n"),
])
def test_bad_summary_fails(parse, text):
    with pytest.raises(lb.BenchError):
        parse(text)


# Runs

def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert lb.main() != 0
    assert "not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("source", ["broken_bench.sv", "fatal_bench.sv"])
def test_failed_compile_or_run_fails(source, tmp_path, monkeypatch):
    monkeypatch.setitem(lb.BENCHES, "logic_bench", f"tests/cases/logic/{source}")
    with pytest.raises(lb.BenchError):
        lb.simulate("logic_bench", str(tmp_path))


def test_clean_design_passes_both_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lb.main() == 0
    output = capsys.readouterr().out.splitlines()
    assert "failures = 0" in output
    assert "reset_unknowns = 0" in output


def test_planted_thermometer_fault_fails_the_bench(tmp_path, monkeypatch):
    for path in lb.SOURCES + list(lb.BENCHES.values()) + [lb.PARAMETERS]:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    patch = ROOT / "tests" / "faults" / "thermometer_off_by_one.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    monkeypatch.setattr(lb, "ROOT", str(tmp_path))
    (tmp_path / "run").mkdir()
    result = lb.run_all(str(tmp_path / "run"))
    assert result["failures"] > 1000
    assert result["reset_unknowns"] == 0
