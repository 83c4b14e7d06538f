"""layout/check_rules.py on small layouts drawn with the klayout module."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)

# runs under PYTHON_EXE, which has the klayout module even where this Python lacks it
DRAW = """
import json, sys
import klayout.db as db
shapes, out = json.loads(sys.argv[1]), sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for layer, datatype, x0, y0, x1, y1 in shapes:
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x0, y0, x1, y1))
layout.write(out)
"""


def draw(folder, shapes, name="test.gds"):
    path = folder / name
    flat = [[*layer, *box] for layer, box in shapes]
    done = subprocess.run([PYTHON_EXE, "-c", DRAW, json.dumps(flat), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, f"could not draw with {PYTHON_EXE}: {done.stderr}"
    return path


def check(path):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), str(path)], capture_output=True, text=True)


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def passes(folder, shapes):
    done = check(draw(folder, shapes))
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def fails(folder, shapes, rule):
    done = check(draw(folder, shapes))
    assert done.returncode == 1, done.stdout + done.stderr
    assert rule in done.stdout


def test_clean(tmp_path):
    output = passes(tmp_path, [
        *tie(0, 0, 2, 2),
        (ACTIV, (4, 0.5, 10, 1.5)),
        (NWELL, (30, 0, 60, 20)),
        (ACTIV, (35, 5, 55, 6)),
        (METAL1, (0, 10, 5, 10.5)),
        (METAL1, (0, 10.72, 5, 10.92)),
        (METAL3, (0, 20, 5, 20.4)),
        (METAL3, (0, 20.64, 5, 20.84)),
    ])
    assert "LU.b measured on 6.000 um2 of N+ outside a well" in output
    assert "measured for M1.e M3.e" in output


def test_nothing_to_measure_is_said(tmp_path):
    output = passes(tmp_path, [(NWELL, (0, 0, 20, 20)), (ACTIV, (2, 2, 18, 3)), (METAL2, (0, 5, 5, 5.2))])
    assert "LU.b had nothing to measure" in output
    assert "wide-line spacings had nothing to measure" in output
    assert "keeps" not in output


# N+ strip from x = 4 to x = 2 + reach, beside a tie ending at x = 2
@pytest.mark.parametrize("reach, ok", [(19.9, True), (20.1, False)])
def test_tie_reach(tmp_path, reach, ok):
    shapes = [*tie(0, 0, 2, 2), (ACTIV, (4, 0.5, 2 + reach, 1.5))]
    passes(tmp_path, shapes) if ok else fails(tmp_path, shapes, "LU.b")


def test_tie_reach_diagonal(tmp_path):
    # the strip's far corner is 20.5 um from the tie's corner, though each axis alone is under 20
    fails(tmp_path, [*tie(0, 0, 2, 2), (ACTIV, (3, 3, 2 + 14.5, 2 + 14.5))], "LU.b")


def test_long_strip_near_one_end(tmp_path):
    # it touches the tie's reach, so only a point-by-point check catches its far end
    fails(tmp_path, [*tie(0, 0, 2, 2), (ACTIV, (3, 0.5, 50, 1.5))], "LU.b")


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    passes(tmp_path, [(NWELL, (0, 0, 100, 10)), (ACTIV, (2, 2, 98, 3))])


def test_pplus_in_substrate_is_a_tie(tmp_path):
    passes(tmp_path, [*tie(40, 0, 41, 2), (ACTIV, (25, 0, 39, 2)), (ACTIV, (42, 0, 56, 2))])


def test_no_tie_at_all(tmp_path):
    fails(tmp_path, [(ACTIV, (0, 0, 1, 1))], "LU.b")


def pair(layer, wide, space, run, narrow=0.2):
    return [(layer, (0, 0, run, wide)), (layer, (0, wide + space, run, wide + space + narrow))]


# rule, layer, width of the wide line, space at the limit, parallel run
WIDE_CASES = [
    ("M1.e", METAL1, 0.31, 0.22, 2.0),
    ("M2.e", METAL2, 0.40, 0.24, 2.0),
    ("M3.e", METAL3, 0.40, 0.24, 2.0),
    ("M4.e", METAL4, 0.40, 0.24, 2.0),
    ("M5.e", METAL5, 0.40, 0.24, 2.0),
    ("M1.f", METAL1, 10.1, 0.6, 12.0),
    ("M2.f", METAL2, 10.1, 0.6, 12.0),
    ("M3.f", METAL3, 10.1, 0.6, 12.0),
    ("M4.f", METAL4, 10.1, 0.6, 12.0),
    ("M5.f", METAL5, 10.1, 0.6, 12.0),
    ("TM2.bR", TOPMETAL2, 5.1, 5.0, 55.0),
]


@pytest.mark.parametrize("rule, layer, wide, space, run", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_space_just_past(tmp_path, rule, layer, wide, space, run):
    fails(tmp_path, pair(layer, wide, space - 0.005, run, narrow=min(wide, 2.0)), rule)


@pytest.mark.parametrize("rule, layer, wide, space, run", WIDE_CASES, ids=[case[0] for case in WIDE_CASES])
def test_wide_space_just_inside(tmp_path, rule, layer, wide, space, run):
    passes(tmp_path, pair(layer, wide, space, run, narrow=min(wide, 2.0)))


def test_width_at_limit_is_not_wide(tmp_path):
    # lines exactly 0.39 wide keep the plain 0.21 um Metal2 space
    passes(tmp_path, pair(METAL2, 0.39, 0.22, 5.0, narrow=0.39))


def test_run_at_limit_is_not_long(tmp_path):
    # a run of exactly 1 um keeps the plain space beside a wide Metal3 line
    passes(tmp_path, [(METAL3, (0, 0, 5, 1)), (METAL3, (2, 1.22, 3, 1.42))])


def test_run_past_limit(tmp_path):
    fails(tmp_path, [(METAL3, (0, 0, 5, 1)), (METAL3, (2, 1.22, 3.01, 1.42))], "M3.e")


def test_missing_gds(tmp_path):
    done = check(tmp_path / "absent.gds")
    assert done.returncode not in (0, 1)
    assert "does not exist" in done.stderr


def test_unreadable_gds(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream at all")
    done = check(path)
    assert done.returncode not in (0, 1)
    assert "cannot read" in done.stderr


def test_klayout_present():
    done = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    assert done.returncode == 0, f"{PYTHON_EXE} has no klayout module ({sys.executable} runs the tests): {done.stderr}"
