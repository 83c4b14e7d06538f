import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
SCRIPT = ROOT / "tools" / "headroom_measure.py"

OUTPUTS = ("iout", "ioutb")
TRIMS = (15, 8)
COLUMNS = ["trim", "supply", "voff"] + [f"{output}_{name}" for output in OUTPUTS
                                        for name in ("m1_vds", "m1_vdss", "m2_vds", "m2_vdss", "x", "s", "v")]

# known.dat, worked by hand from its vds, vdss, VOFF and S columns
KNOWN = {
    "headroom_v": 0.16,
    "switch_margin_v": 0.17,
    "iout_headroom_v": 0.20,
    "iout_switch_margin_v": 0.20,
    "ioutb_headroom_v": 0.16,
    "ioutb_switch_margin_v": 0.17,
    "iout_trim15_m1_v": 0.65 - 0.45,
    "iout_trim15_m2_v": 0.75 - 0.40,
    "iout_trim15_switch_v": 1.80 - 1.57,
    "iout_trim15_v": 0.79,
    "iout_trim8_m1_v": 0.66 - 0.43,
    "iout_trim8_m2_v": 0.77 - 0.39,
    "iout_trim8_switch_v": 1.74 - 1.54,
    "iout_trim8_v": 0.71,
    "ioutb_trim15_m1_v": 0.64 - 0.46,
    "ioutb_trim15_m2_v": 0.72 - 0.56,
    "ioutb_trim15_switch_v": 1.80 - 1.61,
    "ioutb_trim15_v": 0.87,
    "ioutb_trim8_m1_v": 0.65 - 0.44,
    "ioutb_trim8_m2_v": 0.75 - 0.52,
    "ioutb_trim8_switch_v": 1.74 - 1.57,
    "ioutb_trim8_v": 0.78,
}


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder)],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def run_case(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "headroom.dat")
    return run_script(tmp_path)


def assert_fails(result, figures, words):
    assert result.returncode != 0
    assert not figures
    assert words in result.stderr


# Synthetic records

def record_row(trim, voff=1.8, supply=2.97, **changes):
    """One trim's row with every M1 and M2 margin at 0.30 V and the switch margin at 0.25 V.

    CHANGES sets (vds, vdss) of a device, as iout_m2=(0.53, 0.23), and the
    node columns follow from the vds values.
    """
    row = {"trim": trim, "supply": supply, "voff": voff}
    for output in OUTPUTS:
        m1_vds, m1_vdss = changes.get(f"{output}_m1", (0.75, 0.45))
        x = supply - m1_vds
        drop = x - (voff - 0.25)
        m2_vds, m2_vdss = changes.get(f"{output}_m2", (drop, drop - 0.30))
        row.update({f"{output}_m1_vds": m1_vds, f"{output}_m1_vdss": m1_vdss,
                    f"{output}_m2_vds": m2_vds, f"{output}_m2_vdss": m2_vdss,
                    f"{output}_x": x, f"{output}_s": x - m2_vds, f"{output}_v": 0.8})
    return row


def write_record(folder, rows):
    """headroom.dat as ngspice's wrdata writes it, with a header of vector names."""
    lines = [" " + " ".join(f"{name:<15}" for name in COLUMNS)]
    lines += ["".join(f"{row[name]: .8e} " for name in COLUMNS) for row in rows]
    (folder / "headroom.dat").write_text("\n".join(lines) + "\n")


def ordered(rows, first):
    return rows if rows[0]["trim"] == first else rows[::-1]


def test_record_margins_are_as_documented(tmp_path):
    write_record(tmp_path, [record_row(15), record_row(8)])
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["headroom_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["switch_margin_v"] == pytest.approx(0.25, abs=1e-6)


# Known answer

def test_known_case_prints_hand_computed_figures(tmp_path):
    result, figures = run_case(tmp_path, "known.dat")
    assert result.returncode == 0, result.stderr
    assert figures.keys() == KNOWN.keys()
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_known_case_sets_swapped_and_scaled_readings_apart(tmp_path):
    """Vdsat less Vds, the sign dropped, or a factor of 2 would print another headroom."""
    result, figures = run_case(tmp_path, "known.dat")
    assert result.returncode == 0, result.stderr
    margins = [KNOWN[f"{output}_trim{trim}_{device}_v"]
               for output in OUTPUTS for trim in TRIMS for device in ("m1", "m2")]
    wrong = [min(-margin for margin in margins), 2 * min(margins), 0.5 * min(margins)]
    for reading in wrong:
        assert abs(figures["headroom_v"] - reading) > 0.05


def test_margin_in_triode_reads_negative(tmp_path):
    """ioutb M2 at TRIM 15 has 0.51 V against a Vdsat of 0.56 V; a magnitude would read +0.05."""
    result, figures = run_case(tmp_path, "triode.dat")
    assert result.returncode == 0, result.stderr
    assert figures["ioutb_trim15_m2_v"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["ioutb_headroom_v"] == pytest.approx(-0.05, abs=1e-6)
    assert figures["iout_headroom_v"] == pytest.approx(0.20, abs=1e-6)
    assert figures["switch_margin_v"] == pytest.approx(1.80 - (2.97 - 0.64 - 0.51), abs=1e-6)


def test_rows_in_either_order(tmp_path):
    lines = (CASES / "known.dat").read_text().splitlines()
    (tmp_path / "headroom.dat").write_text("\n".join([lines[0], lines[2], lines[1]]) + "\n")
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


# Smallest margin wherever it sits

@pytest.mark.parametrize("first", TRIMS)
@pytest.mark.parametrize("device", ["m1", "m2"])
@pytest.mark.parametrize("trim", TRIMS)
@pytest.mark.parametrize("output", OUTPUTS)
def test_headroom_finds_smallest_margin(tmp_path, output, trim, device, first):
    planted = {f"{output}_{device}": (0.62, 0.50) if device == "m1" else (0.67, 0.55)}
    rows = [record_row(each, **(planted if each == trim else {})) for each in TRIMS]
    write_record(tmp_path, ordered(rows, first))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["headroom_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures[f"{output}_trim{trim}_{device}_v"] == pytest.approx(0.12, abs=1e-6)
    assert figures[f"{output}_headroom_v"] == pytest.approx(0.12, abs=1e-6)
    other = OUTPUTS[1 - OUTPUTS.index(output)]
    assert figures[f"{other}_headroom_v"] == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("first", TRIMS)
@pytest.mark.parametrize("trim", TRIMS)
@pytest.mark.parametrize("output", OUTPUTS)
def test_switch_margin_finds_smallest(tmp_path, output, trim, first):
    """S raised by 0.14 V with M2's margin kept at 0.30 V leaves VOFF 0.11 V above S."""
    rows = [record_row(each, **({f"{output}_m2": (0.53, 0.23)} if each == trim else {})) for each in TRIMS]
    write_record(tmp_path, ordered(rows, first))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["switch_margin_v"] == pytest.approx(0.11, abs=1e-6)
    assert figures[f"{output}_trim{trim}_switch_v"] == pytest.approx(0.11, abs=1e-6)
    assert figures["headroom_v"] == pytest.approx(0.30, abs=1e-6)


# Records that must fail

def test_missing_file_fails(tmp_path):
    result, figures = run_script(tmp_path)
    assert_fails(result, figures, "no such file")


def test_garbled_line_fails(tmp_path):
    result, figures = run_case(tmp_path, "garbled.dat")
    assert_fails(result, figures, "line 3 is not numeric")


def test_missing_column_fails(tmp_path):
    result, figures = run_case(tmp_path, "missing_column.dat")
    assert_fails(result, figures, "column ioutb_m2_vdss is missing")


def test_nan_fails(tmp_path):
    result, figures = run_case(tmp_path, "nan.dat")
    assert_fails(result, figures, "not finite")


def test_vds_and_vdss_exchanged_in_the_record_fail(tmp_path):
    result, figures = run_case(tmp_path, "swapped_columns.dat")
    assert_fails(result, figures, "ioutb M1 at TRIM 15")


def test_vds_of_the_wrong_sign_fails(tmp_path):
    result, figures = run_case(tmp_path, "negative_vds.dat")
    assert_fails(result, figures, "iout M2 at TRIM 15")


def test_cut_off_record_fails(tmp_path):
    text = (CASES / "known.dat").read_text()
    (tmp_path / "headroom.dat").write_text(text[:-40])
    result, figures = run_script(tmp_path)
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("trims, words", [((15, 7), "0 rows hold TRIM 8"), ((15, 15), "2 rows hold TRIM 15")])
def test_wrong_trim_codes_fail(tmp_path, trims, words):
    write_record(tmp_path, [record_row(trim) for trim in trims])
    result, figures = run_script(tmp_path)
    assert_fails(result, figures, words)


def test_third_row_fails(tmp_path):
    write_record(tmp_path, [record_row(15), record_row(8), record_row(8)])
    result, figures = run_script(tmp_path)
    assert_fails(result, figures, "3 rows")
