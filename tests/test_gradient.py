import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import gradient_bench as bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "gradient")
UNIT = 73.3e-6


def ideal_currents():
    return [UNIT * weight for weight in bench.BINARY_UNITS] + [16 * UNIT] * bench.SEGMENTS


# INL from switch line currents

def test_ideal_currents_give_zero_inl():
    assert bench.worst_inl(ideal_currents()) == pytest.approx(0, abs=1e-9)


def test_one_heavy_segment_known_answer():
    currents = ideal_currents()
    currents[4] = 16.5 * UNIT
    curve = bench.inl_curve(currents)
    lsb = 255.5 / 255
    assert curve[16] == pytest.approx((16.5 - 16 * lsb) / lsb, abs=1e-6)
    assert curve[16] == pytest.approx(0.4677, abs=1e-3)
    assert curve[0] == pytest.approx(0) and curve[255] == pytest.approx(0)


def test_twice_the_error_gives_about_twice_the_inl():
    small, large = ideal_currents(), ideal_currents()
    small[4] = 16.25 * UNIT
    large[4] = 16.5 * UNIT
    ratio = bench.worst_inl(large) / bench.worst_inl(small)
    assert 1.9 < ratio < 2.1


def test_light_segment_gives_negative_inl():
    currents = ideal_currents()
    currents[4] = 15.5 * UNIT
    assert bench.inl_curve(currents)[16] < -0.4


def test_thermometer_order_follows_switch_lines():
    early, late = ideal_currents(), ideal_currents()
    early[4] = 16.5 * UNIT
    late[18] = 16.5 * UNIT
    assert bench.inl_curve(early)[16] > 0.4
    assert bench.inl_curve(late)[16] < 0


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_inl_picks_the_larger_error_in_either_order(first, second):
    currents = ideal_currents()
    currents[5] = (16 + first) * UNIT
    currents[12] = (16 + second) * UNIT
    curve = bench.inl_curve(currents)
    assert bench.worst_inl(currents) == pytest.approx(max(abs(value) for value in curve))
    assert bench.worst_inl(currents) > 0.45


def test_wrong_count_or_bad_currents_fail():
    with pytest.raises(bench.BenchError):
        bench.inl_curve(ideal_currents()[:18])
    bad = ideal_currents()
    bad[7] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.inl_curve(bad)
    bad[7] = 0.0
    with pytest.raises(bench.BenchError):
        bench.inl_curve(bad)


# ngspice output

def test_printed_values_are_read():
    text = open(os.path.join(CASES, "op_print.txt")).read()
    values = bench.parse_print(text, ["i(vs0)", "i(vs18)", "v(m_1_1)"])
    assert values["i(vs0)"] == pytest.approx(-7.33e-05)
    assert values["i(vs18)"] == pytest.approx(-1.1728e-03)
    assert values["v(m_1_1)"] == pytest.approx(3.29871)


def test_missing_printed_value_fails():
    text = open(os.path.join(CASES, "op_print.txt")).read()
    with pytest.raises(bench.BenchError):
        bench.parse_print(text, ["i(vs5)"])


def test_garbled_printed_value_fails():
    text = open(os.path.join(CASES, "op_print_garbled.txt")).read()
    with pytest.raises(bench.BenchError):
        bench.parse_print(text, ["i(vs0)"])


# layout and kit inputs

def test_mesh_settings_are_read(tmp_path):
    script = tmp_path / "array.tcl"
    lines = [f"set {name} 2.5" for name in bench.MESH_SETTINGS]
    lines[0] = "set vdda_column_strap_layer  metal5     ;# Metal5 strap"
    script.write_text("\n".join(lines) + "\n")
    mesh = bench.mesh_settings(str(script))
    assert mesh["vdda_column_strap_layer"] == "metal5"
    assert mesh["vdda_feed_width"] == 2.5


def test_missing_mesh_setting_fails(tmp_path):
    script = tmp_path / "array.tcl"
    script.write_text("set vdda_column_strap_width 1.6\n")
    with pytest.raises(bench.BenchError):
        bench.mesh_settings(str(script))
    with pytest.raises(bench.BenchError):
        bench.mesh_settings(str(tmp_path / "none.tcl"))


def test_sheet_resistance_from_lef():
    table = bench.sheet_resistances(os.path.join(CASES, "tech.lef"))
    assert bench.sheet_resistance(table, "metal5") == pytest.approx(0.103)
    assert bench.sheet_resistance(table, "metal6") == pytest.approx(0.021)
    with pytest.raises(bench.BenchError):
        bench.sheet_resistance(table, "metal7")


def test_garbled_or_missing_lef_fails(tmp_path):
    garbled = tmp_path / "bad.lef"
    garbled.write_text("LAYER Metal2\n  RESISTANCE RPERSQ abc ;\nEND Metal2\n")
    with pytest.raises(bench.BenchError):
        bench.sheet_resistances(str(garbled))
    with pytest.raises(bench.BenchError):
        bench.sheet_resistances(str(tmp_path / "none.lef"))


def test_mesh_resistance_of_a_strap():
    mesh = {"vdda_column_strap_layer": "metal5", "vdda_column_strap_width": 1.6,
            "vdda_column_strap_pitch": 11.8, "vdda_column_strap_count": 18,
            "vdda_row_strap_layer": "metal6", "vdda_row_strap_width": 3.0,
            "vdda_row_strap_pitch": 19.6, "vdda_row_strap_length": 240.4, "vdda_row_strap_count": 18,
            "vdda_feed_layer": "metal6", "vdda_feed_width": 4.0, "vdda_feed_pin_ends": 2,
            "vdda_rail_layer": "metal3", "vdda_rail_width": 3.0}
    sheets = {"Metal3": 0.103, "Metal5": 0.103, "TopMetal1": 0.021}
    resistors = {name: value for name, _, _, value in bench.mesh_resistors(mesh, sheets)}
    assert resistors["rv_0_0"] == pytest.approx(0.103 * 19.6 / 1.6)
    rail, strap = 0.103 * 11.8 / 3.0, 0.021 * 11.8 / 3.0
    assert resistors["rh_0_0"] == pytest.approx(rail * strap / (rail + strap))
    assert resistors["rfl_0"] == pytest.approx(0.021 * 19.6 / 4.0)
    assert "rpintl" in resistors and "rpinr" in resistors
    one_end = {name for name, _, _, _ in bench.mesh_resistors(dict(mesh, vdda_feed_pin_ends=1), sheets)}
    assert "rpintl" not in one_end and "rpinl" in one_end
    with pytest.raises(bench.BenchError):
        bench.mesh_resistors(dict(mesh, vdda_feed_pin_ends=3), sheets)


# placement maps

def test_row_by_row_map_is_raster_order():
    rows = bench.row_by_row_placement()
    assert rows[1][1:17] == ["04"] * 16
    assert rows[15][1:17] == ["18"] * 16
    assert rows[16][1:17] == ["03"] * 8 + ["02"] * 4 + ["01"] * 2 + ["00", "--"]
    assert all(place == "RR" for place in rows[0] + rows[17])


def test_placement_with_wrong_counts_fails():
    rows = bench.row_by_row_placement()
    rows[1][1] = "05"
    with pytest.raises(bench.BenchError):
        bench.check_placement(rows, "test")
    rows = bench.row_by_row_placement()
    rows[2][2] = "x9"
    with pytest.raises(bench.BenchError):
        bench.check_placement(rows, "test")


# gradient

def test_gradient_ends_and_corners():
    assert bench.threshold_offset_mv(0, 17, 2.0, 0.0, 0.0) == pytest.approx(1.0)
    assert bench.threshold_offset_mv(0, 0, 2.0, 0.0, 0.0) == pytest.approx(-1.0)
    assert bench.threshold_offset_mv(17, 17, 0.0, 1.0, 30.0) == pytest.approx(1.0)
    assert bench.threshold_offset_mv(0, 0, 0.0, 1.0, 30.0) == pytest.approx(1.0)
    assert bench.threshold_offset_mv(0, 17, 2.0, 0.0, 90.0) == pytest.approx(1.0)
    assert bench.threshold_offset_mv(17, 17, 2.0, 0.0, 90.0) == pytest.approx(-1.0)
