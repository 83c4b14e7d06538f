import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_bench  # noqa: E402
from kalvi_measure import MeasurementError  # noqa: E402


def test_full_scales_subtract_code_zero():
    output = "high 0 0.6200\nsome ngspice line\nhigh 1 0.6320\nhigh 15 0.7900\nlow 15 0.0010\n"
    assert trim_bench.full_scales(output, "search") == pytest.approx({0: 0.619, 1: 0.631, 15: 0.789})


def test_full_scales_without_code_zero_fail():
    with pytest.raises(MeasurementError, match="0 at code 0"):
        trim_bench.full_scales("high 0 0.62\nhigh 1 0.63\n", "search")


def test_full_scales_with_two_code_zero_readings_fail():
    with pytest.raises(MeasurementError, match="2 at code 0"):
        trim_bench.full_scales("high 0 0.62\nlow 0 0.001\nlow 1 0.002\n", "search")


def test_full_scales_garbled_value_fails():
    with pytest.raises(ValueError):
        trim_bench.full_scales("high 0 0.62x\nlow 0 0.001\n", "search")
