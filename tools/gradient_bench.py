#!/usr/bin/env python3
"""Gradient bench: INL that the VDDA mesh drop and a threshold gradient add to the unit array."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

SIZE = 18
SEGMENTS = 15
BINARY_UNITS = (1, 2, 4, 8)
CODES = 256
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
TECH_LEF = os.path.join(KIT, "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")

# Magic's layer names on this kit against the tech LEF's
MAGIC_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4",
                "metal5": "Metal5", "metal6": "TopMetal1", "metal7": "TopMetal2"}

MESH_SETTINGS = ("vdda_column_strap_layer", "vdda_column_strap_width", "vdda_column_strap_pitch",
                 "vdda_column_strap_count", "vdda_row_strap_layer", "vdda_row_strap_width",
                 "vdda_row_strap_pitch", "vdda_row_strap_length", "vdda_row_strap_count",
                 "vdda_feed_layer", "vdda_feed_width", "vdda_feed_pin_ends", "vdda_rail_layer",
                 "vdda_rail_width")


class BenchError(Exception):
    """An input or a simulation result that the bench cannot use."""


# Inputs

def tcl_settings(path):
    """Plain `set name value` lines of a Tcl script, numbers as floats."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    settings = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*set\s+(\w+)\s+([^\s;\[\]{}$]+)\s*(;.*)?$", line)
            if not match:
                continue
            name, value = match.group(1), match.group(2)
            try:
                settings[name] = float(value)
            except ValueError:
                settings[name] = value
    return settings


def mesh_settings(path):
    settings = tcl_settings(path)
    missing = [name for name in MESH_SETTINGS if name not in settings]
    if missing:
        raise BenchError(f"{path}: no plain setting for {', '.join(missing)}")
    return {name: settings[name] for name in MESH_SETTINGS}


def sheet_resistances(path):
    """Ohms per square of every routing layer in a LEF file, by layer name."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    result, layer = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] == "LAYER":
                layer = words[1]
            elif len(words) >= 3 and words[:2] == ["RESISTANCE", "RPERSQ"] and layer:
                try:
                    result[layer] = float(words[2])
                except ValueError as error:
                    raise BenchError(f"{path}: unreadable sheet resistance of {layer}") from error
    if not result:
        raise BenchError(f"{path}: no sheet resistance found")
    return result


def sheet_resistance(table, magic_layer):
    name = MAGIC_LAYERS.get(str(magic_layer))
    if name is None or name not in table:
        raise BenchError(f"no sheet resistance for layer {magic_layer}")
    return table[name]


def read_placement(path):
    """The 18 x 18 placement map: 'RR' dummy, '--' spare, or a switch line number."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            rows.append(line.split())
    check_placement(rows, path)
    return rows


def check_placement(rows, where):
    if len(rows) != SIZE or any(len(row) != SIZE for row in rows):
        raise BenchError(f"{where}: the placement is not {SIZE} x {SIZE}")
    counts = {}
    for row in rows:
        for place in row:
            if not re.fullmatch(r"RR|--|\d\d", place):
                raise BenchError(f"{where}: unknown place '{place}'")
            counts[place] = counts.get(place, 0) + 1
    for line in range(19):
        want = BINARY_UNITS[line] if line < 4 else 16
        if counts.get(f"{line:02d}") != want:
            raise BenchError(f"{where}: S{line} has {counts.get(f'{line:02d}', 0)} units, not {want}")


def row_by_row_placement():
    """The plain map: segments in raster order, then the binary weights and the spare."""
    order = []
    for segment in range(SEGMENTS):
        order += [f"{4 + segment:02d}"] * 16
    for line in (3, 2, 1, 0):
        order += [f"{line:02d}"] * BINARY_UNITS[line]
    order.append("--")
    rows = [["RR"] * SIZE for _ in range(SIZE)]
    for index, place in enumerate(order):
        rows[1 + index // 16][1 + index % 16] = place
    check_placement(rows, "row-by-row map")
    return rows


# Gradient and mesh

def threshold_offset_mv(row, column, linear_mv, quadratic_mv, angle_deg):
    """Threshold shift of the unit at (row, column).

    The linear part runs from -linear_mv/2 to +linear_mv/2 across the array in
    the direction angle_deg (0 is along a row), and the quadratic part is zero
    at the centre and quadratic_mv at the corner units.
    """
    centre = (SIZE - 1) / 2
    x, y = (column - centre) / centre, (centre - row) / centre
    angle = math.radians(angle_deg)
    along = (x * math.cos(angle) + y * math.sin(angle)) / (abs(math.cos(angle)) + abs(math.sin(angle)))
    return linear_mv * along / 2 + quadratic_mv * (x * x + y * y) / 2


def mesh_resistors(mesh, sheets, ideal=False):
    """Resistors of the VDDA mesh as (name, node, node, ohms).

    Every unit place joins its Metal3 rail, the column strap and the row strap
    through one via stack, so the mesh is one node a place. The feed bars are
    fed at their pins, beside the last row and, with two pin ends, the first.
    """
    if mesh["vdda_feed_pin_ends"] not in (1, 2):
        raise BenchError(f"vdda_feed_pin_ends is {mesh['vdda_feed_pin_ends']}, not 1 or 2")
    def ohms(layer, length, width):
        value = sheet_resistance(sheets, mesh[layer]) * length / width
        return 1e-6 if ideal else value

    horizontal_rail = ohms("vdda_rail_layer", mesh["vdda_column_strap_pitch"], mesh["vdda_rail_width"])
    horizontal_strap = ohms("vdda_row_strap_layer", mesh["vdda_column_strap_pitch"], mesh["vdda_row_strap_width"])
    horizontal = 1 / (1 / horizontal_rail + 1 / horizontal_strap)
    vertical = ohms("vdda_column_strap_layer", mesh["vdda_row_strap_pitch"], mesh["vdda_column_strap_width"])
    overhang = (mesh["vdda_row_strap_length"] - (SIZE - 1) * mesh["vdda_column_strap_pitch"]) / 2
    end = ohms("vdda_row_strap_layer", overhang, mesh["vdda_row_strap_width"])
    feed = ohms("vdda_feed_layer", mesh["vdda_row_strap_pitch"], mesh["vdda_feed_width"])

    resistors = []
    for row in range(SIZE):
        for column in range(SIZE - 1):
            resistors.append((f"rh_{row}_{column}", f"m_{row}_{column}", f"m_{row}_{column + 1}", horizontal))
        resistors.append((f"rl_{row}", f"fl_{row}", f"m_{row}_0", end))
        resistors.append((f"rr_{row}", f"fr_{row}", f"m_{row}_{SIZE - 1}", end))
    for row in range(SIZE - 1):
        for column in range(SIZE):
            resistors.append((f"rv_{row}_{column}", f"m_{row}_{column}", f"m_{row + 1}_{column}", vertical))
        resistors.append((f"rfl_{row}", f"fl_{row}", f"fl_{row + 1}", feed))
        resistors.append((f"rfr_{row}", f"fr_{row}", f"fr_{row + 1}", feed))
    resistors.append(("rpinl", "vdda", f"fl_{SIZE - 1}", 1e-3))
    resistors.append(("rpinr", "vdda", f"fr_{SIZE - 1}", 1e-3))
    if mesh["vdda_feed_pin_ends"] == 2:
        resistors.append(("rpintl", "vdda", "fl_0", 1e-3))
        resistors.append(("rpintr", "vdda", "fr_0", 1e-3))
    return resistors


def deck(placement, resistors, gradient, unit_netlist, bias_netlist, vdd, vddd, drain_v):
    lines = ["Kalvi gradient bench",
             ".lib cornerMOSlv.lib mos_tt", ".lib cornerMOShv.lib mos_tt",
             ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
             f".include {unit_netlist}", f".include {bias_netlist}",
             ".option reltol=1e-5 num_threads=1", ".temp 27",
             f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vddd}",
             "iref 0 iref 100u", "rirefsource iref 0 100meg",
             "vtrim3 trim3 0 {}".format(vddd), "vtrim2 trim2 0 0", "vtrim1 trim1 0 0", "vtrim0 trim0 0 0",
             "xbias iref trim3 trim2 trim1 trim0 vbp vbc vdda vddd 0 dac_bias",
             f"vdrain drain 0 {drain_v}"]
    for line in range(19):
        lines.append(f"vs{line} drain s{line} 0")
    for name, a, b, value in resistors:
        lines.append(f"{name} {a} {b} {value:.6g}")
    for row in range(SIZE):
        for column in range(SIZE):
            place = placement[row][column]
            if place == "RR":
                continue
            offset = gradient(row, column) * 1e-3
            lines.append(f"vg_{row}_{column} g_{row}_{column} vbp {offset:.6g}")
            drain = f"m_{row}_{column}" if place == "--" else f"s{int(place)}"
            lines.append(f"xu_{row}_{column} m_{row}_{column} g_{row}_{column} vbc {drain} dac_unit")
    unit_nodes = " ".join(f"v(m_{r}_{c})" for r in range(SIZE) for c in range(SIZE) if placement[r][c] != "RR")
    lines += [".control", "op",
              "print " + " ".join(f"i(vs{line})" for line in range(19)),
              "print " + unit_nodes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Measurement

def parse_print(text, names):
    """Values of `name = value` lines that ngspice printed, for every name asked."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([\w().#\[\]:]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable value in '{line.strip()}'") from error
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing[:4])}")
    return {name: values[name.lower()] for name in names}


def segment_currents(values):
    """Switch line currents S0..S18 in amperes from the printed source currents."""
    return [abs(values[f"i(vs{line})"]) for line in range(19)]


def inl_curve(currents):
    """INL of the 256 codes in LSB against the endpoint line.

    currents holds S0..S3 (weights 1, 2, 4, 8) and S4..S18, the segments in
    thermometer order.
    """
    if len(currents) != 19 or any(not math.isfinite(value) or value <= 0 for value in currents):
        raise BenchError("need 19 positive switch line currents")
    levels = []
    for code in range(CODES):
        upper, lower = divmod(code, 16)
        value = sum(currents[4:4 + upper])
        value += sum(currents[bit] for bit in range(4) if lower >> bit & 1)
        levels.append(value)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    return [(level - levels[0] - code * lsb) / lsb for code, level in enumerate(levels)]


def worst_inl(currents):
    return max(abs(value) for value in inl_curve(currents))


# Runs

def simulate(name, text, folder):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), os.path.join(folder, ".spiceinit"))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b|too small|singular", line, re.IGNORECASE):
            raise BenchError(f"ngspice reported '{line.strip()}' in {path}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--layout", default="layout/dac_array.tcl")
    parser.add_argument("--placement", default="layout/dac_array_placement.txt")
    parser.add_argument("--lef", default=TECH_LEF)
    parser.add_argument("--unit", default="build/xschem/dac_unit.spice")
    parser.add_argument("--bias", default="build/xschem/dac_bias.spice")
    parser.add_argument("--out", default="build/gradient")
    parser.add_argument("--linear-mv", type=float, default=2.0, help="threshold change across the array")
    parser.add_argument("--quadratic-mv", type=float, default=1.0, help="threshold change centre to corner")
    parser.add_argument("--angle", type=float, default=30.0, help="direction of the linear gradient, degrees")
    parser.add_argument("--drain-v", type=float, default=1.3, help="switch line voltage")
    args = parser.parse_args(argv)

    try:
        mesh = mesh_settings(args.layout)
        sheets = sheet_resistances(args.lef)
        maps = {"common_centroid": read_placement(args.placement), "row_by_row": row_by_row_placement()}
        for path in (args.unit, args.bias):
            if not os.path.isfile(path):
                raise BenchError(f"{path}: no such file, run make build first")
        unit, bias = os.path.abspath(args.unit), os.path.abspath(args.bias)

        def gradient(row, column):
            return threshold_offset_mv(row, column, args.linear_mv, args.quadratic_mv, args.angle)

        def flat(row, column):
            return 0.0

        cases = {"reference": (flat, True), "mesh": (flat, False),
                 "gradient": (gradient, True), "mesh_and_gradient": (gradient, False)}
        print(f"linear_mv = {args.linear_mv}")
        print(f"quadratic_mv = {args.quadratic_mv}")
        for map_name, placement in maps.items():
            nodes = [f"v(m_{r}_{c})" for r in range(SIZE) for c in range(SIZE) if placement[r][c] != "RR"]
            for case, (offsets, ideal) in cases.items():
                text = deck(placement, mesh_resistors(mesh, sheets, ideal), offsets, unit, bias,
                            3.3, 1.2, args.drain_v)
                output = simulate(f"{map_name}_{case}", text, args.out)
                values = parse_print(output, [f"i(vs{line})" for line in range(19)] + nodes)
                inl = worst_inl(segment_currents(values))
                drop_mv = 1e3 * (3.3 - min(values[node] for node in nodes))
                print(f"{map_name}.{case}.inl_lsb = {inl:.4f}")
                if not ideal:
                    print(f"{map_name}.{case}.vdda_drop_mv = {drop_mv:.3f}")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"gradient_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
