# M1 gate and source resistance bench

import functools
import re

import pytest

from signoff_figures import CORNER, NETLIST, ROOT, parse_number, read_signoff_figures, read_sizing_entry, run_signoff


BENCH = "m1"
FIGURES = ["m1_rg_ohm", "m1_rs_ohm"]
OUT = ROOT / "build" / "tests" / "m1_bench"

# Write a configuration that runs the bench on one netlist
CONFIG = """\
include = "signoff/lna_core_sky130.limits.toml"
name = "m1_bench_{case}"

[library]
cells = ["lna_core"]
layout = ""
schematic = "{netlist}"

[spice]
include = ["benches/match_sky130.spice"]

[[bench]]
name = "m1"
deck = "benches/m1.sp"

[[spec]]
name = "m1_rg"
figure = "m1.m1_rg_ohm"
max = 10
"""


def schematic_text():
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} is missing; run make netlist first")
    return NETLIST.read_text()


def add_source_resistor(text, ohms):
    # Put a resistor between M1's source and the src port
    changed, count = re.subn(r"^(XM1 \S+ \S+ )src ", r"\1src_layout ", text, flags=re.MULTILINE)
    assert count == 1, "the core netlist holds no XM1 line with its source on src"
    return changed.replace(".ends", f"Rlayout src_layout src {ohms}\n.ends", 1)


def add_gate_resistor(text, ohms):
    # Put a resistor between rfin and M1's gate
    changed, count = re.subn(r"^(XM1 \S+ )rfin ", r"\1rfin_layout ", text, flags=re.MULTILINE)
    assert count == 1, "the core netlist holds no XM1 line with its gate on rfin"
    return changed.replace(".ends", f"Rlayout rfin rfin_layout {ohms}\n.ends", 1)


def rename_node(text):
    # Rename the cascode node, so that the bench reaches no net named node
    return re.sub(r"\bnode\b", "cascode", text)


CASES = {
    "schematic": lambda text: text,
    "source_0p95": lambda text: add_source_resistor(text, 0.95),
    "source_1p05": lambda text: add_source_resistor(text, 1.05),
    "gate_5": lambda text: add_gate_resistor(text, 5.0),
    "no_node": rename_node,
}


@functools.lru_cache(maxsize=None)
def run_case(case):
    # Write the case's netlist and configuration under build/
    folder = OUT / case
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "lna_core.spice"
    netlist.write_text(CASES[case](schematic_text()))
    config = folder / "m1_bench.toml"
    config.write_text(CONFIG.format(case=case, netlist=netlist.relative_to(ROOT)))
    print(f"case {case}: {netlist}")
    output, _ = run_signoff(BENCH, folder / "signoff", netlist, config)
    return output


def figures(case):
    return read_signoff_figures(run_case(case), BENCH, CORNER, FIGURES)


def test_schematic_reads_no_layout_resistance():
    # The schematic is the bench's own reference, so it adds no source
    # resistance. With R2's current held out, only the model's own part is
    # left of the gate resistance. R2 of 40 kohm across an input reactance of
    # about 196 ohm (the sizing file's input impedance) would add about
    # 196^2 / 40000 = 0.96 ohm if the bench let its current through, which
    # the upper bound of 0.6 ohm catches.
    values = figures("schematic")
    print(values)
    assert abs(values["m1_rs_ohm"]) < 0.005
    assert 0.1 < values["m1_rg_ohm"] < 0.6


@pytest.mark.parametrize("case, ohms", [("source_0p95", 0.95), ("source_1p05", 1.05)])
def test_source_resistor_is_read_on_its_side_of_the_limit(case, ohms):
    # A resistor in series with M1's source adds its own value to m1_rs_ohm,
    # so 0.95 ohm reads under the 1.0 ohm row and 1.05 ohm over it. The bench
    # refers the current drop to the bare device's slope, which reads about
    # 2% low at 1 ohm. In Re(1/Y11) the source resistance shows less than
    # whole, since the shorted drain's capacitance stands across the input.
    plain = figures("schematic")
    values = figures(case)
    print(case, values)
    assert values["m1_rs_ohm"] == pytest.approx(ohms, abs=0.03)
    assert (values["m1_rs_ohm"] > 1.0) is (ohms > 1.0)
    assert 0.1 * ohms < values["m1_rg_ohm"] - plain["m1_rg_ohm"] < ohms


def test_gate_resistor_adds_to_the_gate_resistance():
    # A resistor in series with M1's gate adds its value to Re(1/Y11) and
    # nothing to the source resistance.
    plain = figures("schematic")
    values = figures("gate_5")
    print(values)
    assert values["m1_rg_ohm"] - plain["m1_rg_ohm"] == pytest.approx(5.0, abs=0.05)
    assert abs(values["m1_rs_ohm"]) < 0.005


def test_missing_inner_net_prints_no_figure(capsys):
    # Without a net named node the bench refuses and prints no figure, so
    # signoff finds the row not measured and fails the run.
    with pytest.raises(RuntimeError, match="exited with 1"):
        run_case("no_node")
    printed = capsys.readouterr().out
    assert "no line 'm1_rg_ohm = number' was printed" in printed
    log = (OUT / "no_node" / "signoff" / "spec" / BENCH / CORNER / "run.log").read_text()
    assert "does not reach the cascode node or the reference node" in log


def test_missing_netlist_fails(tmp_path):
    print("running against", tmp_path / "lna_core.spice")
    with pytest.raises(RuntimeError, match="missing"):
        run_signoff(BENCH, tmp_path / "signoff", tmp_path / "lna_core.spice")


# M1's size in the bench against the sizing file
def bench_size(deck_text):
    found = re.findall(r"^\.param m1_fingers=(\d+) m1_width=([0-9.]+)\s*$", deck_text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the bench sets M1's size {len(found)} times, expected 1")
    return int(found[0][0]), float(found[0][1])


def test_bench_holds_the_sizing_files_m1():
    bench = bench_size((ROOT / "benches" / "m1.sp").read_text())
    entry = read_sizing_entry((ROOT / "sizing" / "lna_sky130.tcl").read_text(), "m1")
    sizing = (int(entry["fingers"]), parse_number(entry["finger_width"], "m1 finger_width") * 1e6)
    print("bench", bench, "sizing", sizing)
    assert bench[0] == sizing[0]
    assert bench[1] == pytest.approx(sizing[1], abs=1e-9)


@pytest.mark.parametrize("text", [
    "",
    ".param m1_fingers=104 m1_width=2\n.param m1_fingers=104 m1_width=2\n",
    ".param m1_fingers=104u m1_width=2\n",
], ids=["missing", "twice", "garbled"])
def test_bench_size_reader_refuses(text):
    with pytest.raises(ValueError):
        bench_size(text)
