#!/usr/bin/env python3
"""Saturation margins of a unit's M1 and M2 and the on switch's off-level margin, from headroom.dat."""

import argparse
import math
import os
import sys

from kalvi_measure import MeasurementError, column, format_figure, read_table

TRIMS = (15, 8)
OUTPUTS = ("iout", "ioutb")

# vds read from the model against the node voltages
SIGN_TOLERANCE_V = 5e-3


def trim_rows(table):
    """Row index of each trim code in TRIMS."""
    trims = column(table, "trim")
    if len(trims) != len(TRIMS):
        raise MeasurementError(f"the record holds {len(trims)} rows, not one for each of TRIM {TRIMS}")
    rows = {}
    for trim in TRIMS:
        found = [index for index, value in enumerate(trims) if math.isclose(value, trim, abs_tol=1e-6)]
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} rows hold TRIM {trim}, the record needs one")
        rows[trim] = found[0]
    return rows


def check_drop(name, vds, drop):
    """The model's vds of a PMOS must be its source less its drain, as the nodes give it."""
    if abs(vds - drop) > SIGN_TOLERANCE_V:
        raise MeasurementError(f"{name} vds is {vds:.4f} V but its nodes give {drop:.4f} V, "
                               f"so the columns or their sign are wrong")


def measure_headroom(table):
    """Margins of each output at each trim code, and the smallest of each kind.

    An M1 or M2 margin is the device's vds less its vdss. The switch margin
    is how far VOFF, the gate level of the off switch, sits above the S line
    of the on switch.
    """
    rows = trim_rows(table)
    supply = column(table, "supply")
    voff = column(table, "voff")

    figures = {}
    for output in OUTPUTS:
        m1_vds, m1_vdss, m2_vds, m2_vdss, x, s, v = (
            column(table, f"{output}_{name}")
            for name in ("m1_vds", "m1_vdss", "m2_vds", "m2_vdss", "x", "s", "v"))
        for trim, row in rows.items():
            check_drop(f"{output} M1 at TRIM {trim}", m1_vds[row], supply[row] - x[row])
            check_drop(f"{output} M2 at TRIM {trim}", m2_vds[row], x[row] - s[row])
            prefix = f"{output}_trim{trim}"
            figures[f"{prefix}_m1_v"] = m1_vds[row] - m1_vdss[row]
            figures[f"{prefix}_m2_v"] = m2_vds[row] - m2_vdss[row]
            figures[f"{prefix}_switch_v"] = voff[row] - s[row]
            figures[f"{prefix}_v"] = v[row]

    def smallest(outputs, kinds):
        return min(figures[f"{output}_trim{trim}_{kind}_v"]
                   for output in outputs for trim in TRIMS for kind in kinds)

    summary = {"headroom_v": smallest(OUTPUTS, ("m1", "m2")),
               "switch_margin_v": smallest(OUTPUTS, ("switch",))}
    for output in OUTPUTS:
        summary[f"{output}_headroom_v"] = smallest((output,), ("m1", "m2"))
        summary[f"{output}_switch_margin_v"] = smallest((output,), ("switch",))
    return summary | figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the headroom bench from its wrdata file.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or os.getcwd(),
                        help="folder holding headroom.dat")
    arguments = parser.parse_args(argv)

    try:
        figures = measure_headroom(read_table(os.path.join(arguments.dir, "headroom.dat")))
    except MeasurementError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
