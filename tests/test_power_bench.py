import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import power_bench as pb  # noqa: E402

CASES = ROOT / "tests" / "cases" / "power"


def subckts():
    return pb.read_subckts([CASES / "kalvi_dac.spice", CASES / "kalvi_core.spice"])


# Flattening

def test_flatten_opens_both_top_levels_and_keeps_blocks():
    lines = pb.flatten("xdut vdda 0 d0 iout kalvi_dac".split(), subckts())
    assert lines == [
        "xlogic d0 xdut_t0 0 kalvi_logic",
        "xbias vdda 0 xdut_xcore_vbp dac_bias",
        "xarray vdda xdut_xcore_vbp xdut_xcore_s0 dac_array",
        "xswitch0 xdut_xcore_s0 xdut_t0 iout xdut_xcore_ioutb dac_switch",
        "xload xdut_xcore_ioutb 0 dac_load",
        "cwire_t0 xdut_t0 0 20f",
    ]


def test_flatten_leaves_other_instances():
    assert pb.flatten("xother a b dac_switch".split(), subckts()) == ["xother a b dac_switch"]


def test_flatten_port_count_mismatch_fails():
    with pytest.raises(pb.BenchError, match="ports"):
        pb.flatten("xdut vdda 0 d0 kalvi_dac".split(), subckts())


def test_flatten_renames_the_nets_of_an_inductor():
    table = subckts()
    table["kalvi_core"]["body"].append("lwire_cka vbp s0 1u".split())
    lines = pb.flatten("xdut vdda 0 d0 iout kalvi_dac".split(), table)
    assert "lwire_cka xdut_xcore_vbp xdut_xcore_s0 1u" in lines


def test_flatten_keeps_the_parameters_of_a_block_and_renames_only_its_nets():
    table = subckts()
    table["kalvi_core"]["body"].append("xgate4 s0 vbp g4 gb4 voff vss dac_gate units=16".split())
    lines = pb.flatten("xdut vdda 0 d0 iout kalvi_dac".split(), table)
    assert ("xgate4 xdut_xcore_s0 xdut_xcore_vbp xdut_xcore_g4 xdut_xcore_gb4 xdut_xcore_voff 0 "
            "dac_gate units=16") in lines


def test_flatten_opens_a_top_level_given_parameters():
    table = subckts()
    table["kalvi_core"]["ports"].append("units")
    with pytest.raises(pb.BenchError, match="ports"):
        pb.flatten("xdut vdda 0 d0 iout kalvi_dac".split(), table)


def test_flatten_unknown_element_fails():
    table = subckts()
    table["kalvi_core"]["body"].append("mweird a b c d model".split())
    with pytest.raises(pb.BenchError, match="mweird"):
        pb.flatten("xdut vdda 0 d0 iout kalvi_dac".split(), table)


# Deck

DECK = """title line
rload iout 0 37.5
xdut vdda 0 d0
+ iout kalvi_dac
.control
run
.endc
.end
"""


def full_table():
    table = subckts()
    body = table["kalvi_core"]["body"]
    body.append("xdriver0 t vdda q qb dac_driver".split())
    body.append("xgate0 q qb g gb voff vss dac_gate units=1".split())
    body.append("xvoff vbp voff vdda vss dac_voff".split())
    body.append("xclkbuf clk vdda cka dac_clkbuf".split())
    return table


def test_deck_probes_every_group_after_run():
    deck = pb.build_deck(DECK, full_table()).splitlines()
    probe = next(line for line in deck if line.startswith(".probe"))
    for name in ["rload", "xload", "xarray", "xswitch0", "xgate0", "xdriver0", "xvoff", "xclkbuf",
                 "xbias", "xlogic"]:
        assert f"p({name})" in probe
    run = deck.index("run")
    assert deck[run + 1] == "let load_power = xload:power + rload:power"
    assert "meas tran load_w avg load_power from=85n to=145n" in deck
    assert not any(line.startswith("xdut") for line in deck)


def test_deck_without_load_fails():
    table = full_table()
    table["kalvi_core"]["body"] = [words for words in table["kalvi_core"]["body"] if words[0] != "xload"]
    with pytest.raises(pb.BenchError, match="load"):
        pb.build_deck(DECK.replace("rload iout 0 37.5\n", ""), table)


def test_deck_finds_the_load_in_an_included_file():
    deck = DECK.replace("rload iout 0 37.5", f".include {CASES / 'environment.inc'}")
    probe = next(line for line in pb.build_deck(deck, full_table()).splitlines() if line.startswith(".probe"))
    assert "p(rload)" in probe
    assert "p(rinside)" not in probe


def test_deck_with_a_missing_include_fails():
    with pytest.raises(OSError):
        pb.build_deck(DECK.replace("rload iout 0 37.5", ".include /nonexistent/environment.inc"), full_table())


def test_deck_missing_group_fails():
    table = full_table()
    table["kalvi_core"]["body"] = [words for words in table["kalvi_core"]["body"] if words[0] != "xdriver0"]
    with pytest.raises(pb.BenchError, match="drivers"):
        pb.build_deck(DECK, table)


def test_deck_without_single_dut_fails():
    with pytest.raises(pb.BenchError, match="xdut"):
        pb.build_deck(DECK.replace("xdut vdda", "xother vdda"), full_table())


def test_deck_without_single_run_fails():
    with pytest.raises(pb.BenchError, match="run"):
        pb.build_deck(DECK.replace("run\n", "run\nrun\n"), full_table())


# Figures

def printed(values):
    lines = [f"power_mw            =  {values['power_mw']:e} from=  8.500000e-08 to=  1.450000e-07",
             f"analog_mw           =  {values['analog_mw']:e} from=  8.500000e-08 to=  1.450000e-07",
             f"digital_mw          =  {values['digital_mw']:e} from=  8.500000e-08 to=  1.450000e-07"]
    for group in pb.GROUPS:
        lines += [f"{group}_w = {values[group] / 1000:e} from= 8.5e-08 to= 1.45e-07",
                  f"{group}_mw = {values[group]}"]
    return "\n".join(lines) + "\n"


VALUES = {"power_mw": 72.0, "analog_mw": 71.7, "digital_mw": 0.27, "load": 13.3, "array": 37.0,
          "switches": 12.5, "gates": 1.2, "drivers": 4.4, "voff": 0.3, "clock": 2.1, "bias": 1.5, "logic": 0.17}


def test_figures_in_order_and_in_mw():
    figures = pb.read_figures(printed(VALUES))
    assert list(figures)[:3] == ["power_mw", "analog_mw", "digital_mw"]
    assert figures["power_mw"] == pytest.approx(72.0)
    assert figures["array_mw"] == pytest.approx(37.0)
    assert figures["logic_mw"] == pytest.approx(0.17)


def test_missing_figure_fails():
    text = "\n".join(line for line in printed(VALUES).splitlines() if not line.startswith("clock_mw"))
    with pytest.raises(pb.BenchError, match="clock_mw"):
        pb.read_figures(text)


def test_garbled_figure_fails():
    with pytest.raises(pb.BenchError, match="not a number"):
        pb.read_figures(printed(VALUES).replace("bias_mw = 1.5", "bias_mw = 1.5.3"))


def test_figure_repeated_with_its_value_is_read():
    text = printed(VALUES)
    assert pb.read_figures(text + text.splitlines()[0] + "\n")["power_mw"] == pytest.approx(72.0)


def test_figure_repeated_with_another_value_fails():
    with pytest.raises(pb.BenchError, match="different values"):
        pb.read_figures(printed(VALUES) + "logic_mw = 0.2\n")


def test_bench_without_signoff_run_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "power_bench.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
