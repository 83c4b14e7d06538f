#!/usr/bin/env python3
"""Supply power of the converter and the power each block dissipates, from benches/power.sp."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "power.sp")
TOP = ("kalvi_dac", "kalvi_core")
STDCELL_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# block groups of the split, by instance name once the top levels are flattened
GROUPS = {
    "load": [r"rload", r"xload"],
    "array": [r"xarray"],
    "switches": [r"xswitch\d+"],
    "gates": [r"xgate\d+"],
    "drivers": [r"xdriver\d+"],
    "voff": [r"xvoff"],
    "clock": [r"xclkbuf"],
    "bias": [r"xbias"],
    "logic": [r"xlogic"],
}
WINDOW = ("85n", "145n")


class BenchError(Exception):
    """A deck that cannot be built or a run that gives no figure."""


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subckts(paths):
    """Ports and body lines of every subcircuit in PATHS."""
    subckts = {}
    for path in paths:
        with open(path) as handle:
            lines = logical_lines(handle.read())
        name = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                subckts[name] = {"ports": [word.lower() for word in words[2:]], "body": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name]["body"].append(words)
    return subckts


def element_nodes(words):
    """How many words after the name are nodes: all but the subcircuit name and its parameters for X,
    two for R, L and C."""
    kind = words[0][0].lower()
    if kind == "x":
        return len([word for word in words if "=" not in word]) - 2
    if kind in "rlc":
        return 2
    raise BenchError(f"cannot flatten element {words[0]}: only X, R, L and C lines are expected")


def flatten(words, subckts, prefix=""):
    """Element lines of instance WORDS with the top-level subcircuits opened, local nets prefixed."""
    if words[0][0].lower() != "x":
        return [" ".join(words)]
    positional = [word for word in words if "=" not in word]
    master = positional[-1].lower()
    if master not in TOP:
        return [" ".join(words)]
    ports = subckts[master]["ports"]
    nodes = [node.lower() for node in positional[1:-1]]
    if len(nodes) != len(ports):
        raise BenchError(f"{words[0]} connects {len(nodes)} nets to the {len(ports)} ports of {master}")
    local = f"{prefix}{words[0].lower()}_"
    mapping = dict(zip(ports, nodes))
    lines = []
    for element in subckts[master]["body"]:
        count = element_nodes(element)
        renamed = [mapping.get(node.lower(), node.lower() if node == "0" else local + node.lower())
                   for node in element[1:1 + count]]
        lines += flatten([element[0]] + renamed + element[1 + count:], subckts, local)
    return lines


def top_level_elements(lines):
    """Names of the R, C and X elements outside subcircuits, in the deck and the files it includes."""
    names, depth = [], 0
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include" and len(words) > 1:
            with open(words[1].strip("'\"")) as handle:
                names += top_level_elements(logical_lines(handle.read()))
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword[0] in "rcx":
            names.append(keyword)
    return names


def build_deck(deck_text, subckts):
    """benches/power.sp with its converter opened down to the blocks and each block's power probed."""
    lines = logical_lines(deck_text)
    dut = [index for index, line in enumerate(lines) if line.split()[:1] == ["xdut"]]
    if len(dut) != 1:
        raise BenchError(f"{DECK} holds {len(dut)} xdut lines, one expected")
    flat = flatten(lines[dut[0]].split(), subckts)
    instances = [line.split()[0] for line in flat]
    elements = top_level_elements(lines)

    members = {}
    for group, patterns in GROUPS.items():
        members[group] = [name for name in instances + elements
                          if any(re.fullmatch(pattern, name) for pattern in patterns)]
        if not members[group]:
            raise BenchError(f"no instance of the {group} group in the flattened converter")

    probes = [f".probe {' '.join(f'p({name})' for group in members.values() for name in group)}"]
    measures = []
    for group, names in members.items():
        total = " + ".join(f"{name}:power" for name in names)
        measures += [f"let {group}_power = {total}",
                     f"meas tran {group}_w avg {group}_power from={WINDOW[0]} to={WINDOW[1]}",
                     f"let {group}_mw = 1000 * {group}_w",
                     f"echo {group}_mw = $&{group}_mw"]

    body = lines[:dut[0]] + flat + probes + lines[dut[0] + 1:]
    run = [index for index, line in enumerate(body) if line.strip().lower() == "run"]
    if len(run) != 1:
        raise BenchError(f"{DECK} holds {len(run)} run lines in its control block, one expected")
    body = body[:run[0] + 1] + measures + body[run[0] + 1:]
    return "\n".join(body) + "\n"


def read_figures(output):
    """The total, supply and group powers in mW that the run printed."""
    wanted = ["power_mw", "analog_mw", "digital_mw"] + [f"{group}_mw" for group in GROUPS]
    figures = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+_mw)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in wanted:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}") from None
        # ngspice prints the deck's own measures once after the run and again at its end
        if figures.get(match.group(1), value) != value:
            raise BenchError(f"{match.group(1)} printed twice with different values")
        figures[match.group(1)] = value
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"no figure for {' '.join(missing)}")
    return {name: figures[name] for name in wanted}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if not os.path.isfile(STDCELL_SPICE):
            raise BenchError(f"{STDCELL_SPICE}: no such file")
        with open(DECK) as handle:
            text = handle.read().replace("$ROOT", ROOT)
        subckts = read_subckts([os.path.join(ROOT, "spice", f"{name}.spice") for name in TOP])
        deck = build_deck(text, subckts)
    except (OSError, KeyError, BenchError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1

    # the corner's models, temperature and cells come first, as in every signoff deck
    title, rest = deck.split("\n", 1)
    includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                f".include {STDCELL_SPICE}"]
    path = os.path.join(folder, "power.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([title] + includes) + "\n" + rest)

    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "power.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or re.search(r"error|too small|failed", output, re.IGNORECASE):
        print("power_bench: ngspice failed or a measure failed, see power.log", file=sys.stderr)
        return 1

    try:
        figures = read_figures(result.stdout)
    except BenchError as error:
        print(f"power_bench: {error}, see power.log", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
