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


def test_full_scales_without_reading_zero_take_code_255():
    output = "high 0 0.6200\nhigh 1 0.6320\n"
    assert trim_bench.full_scales(output, "search", read_zero=False) == pytest.approx({0: 0.62, 1: 0.632})
    with pytest.raises(MeasurementError, match="1 at code 0"):
        trim_bench.full_scales(output + "low 1 0.001\n", "search", read_zero=False)


def test_search_deck_reads_no_code_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim_bench.deck("search", HEADER, 1.2, [3, 2], read_zero=False, trtol=70)
    assert [line for line in text.splitlines() if line.startswith("echo")] == ["echo high 3 $&output",
                                                                               "echo high 2 $&output"]
    assert "vcode code 0 pwl(0 1.2 1650n 1.2 1651n 1.2)" in text
    assert ".option trtol=70" in text


def test_full_scales_garbled_value_fails():
    with pytest.raises(ValueError):
        trim_bench.full_scales("high 0 0.62x\nlow 0 0.001\n", "search")


# model header

HEADER = "* tt\n.lib models.lib mos_tt\n.temp 27.0\n.param vdd=3.3\n.param vddd=1.2\n"


def write_header(tmp_path, monkeypatch, text):
    (tmp_path / "header.spice").write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def test_header_replaces_temperature_and_supplies(tmp_path, monkeypatch):
    write_header(tmp_path, monkeypatch, HEADER)
    text = trim_bench.header(temp=-20, vdd=2.97, vddd=1.08)
    assert text.splitlines()[2:] == [".temp -20", ".param vdd=2.97", ".param vddd=1.08"]
    assert trim_bench.header() == HEADER


@pytest.mark.parametrize("missing, name", [(".temp 27.0\n", ".temp 27"), (".param vdd=3.3\n", ".param vdd=3.3"),
                                           (".param vddd=1.2\n", ".param vddd=1.2")])
def test_header_without_a_line_to_replace_fails(tmp_path, monkeypatch, missing, name):
    write_header(tmp_path, monkeypatch, HEADER.replace(missing, ""))
    with pytest.raises(MeasurementError, match=f"0 lines for '{name}"):
        trim_bench.header(temp=27, vdd=3.3, vddd=1.2)


def test_header_with_a_repeated_line_fails(tmp_path, monkeypatch):
    write_header(tmp_path, monkeypatch, HEADER + ".temp 85\n")
    with pytest.raises(MeasurementError, match="2 lines for '.temp 27'"):
        trim_bench.header(temp=27)


def test_search_visits_every_code_once_flipping_one_bit_at_a_time():
    order = trim_bench.GRAY_ORDER
    assert sorted(order) == list(range(16))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))


def test_deck_holds_each_code_and_reads_code_zero_last(monkeypatch, tmp_path):
    write_header(tmp_path, monkeypatch, HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = trim_bench.deck("search", HEADER, 1.2, [3, 2])
    echoes = [line for line in text.splitlines() if line.startswith("echo")]
    assert echoes == ["echo high 3 $&output", "echo high 2 $&output", "echo low 2 $&output"]
    assert "vtrim0 trimsource0 0 pwl(0 1.2 1650n 1.2 1651n 0 1950n 0 1951n 0)" in text
    assert "vtrim1 trimsource1 0 pwl(0 1.2 1650n 1.2 1651n 1.2 1950n 1.2 1951n 1.2)" in text
    assert "rclk clksource clk 100" in text
