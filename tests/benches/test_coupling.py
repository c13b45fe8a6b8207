# Coupling bench tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "coupling.py"
CASES = ROOT / "tests" / "cases" / "coupling"
PYTHON = sys.executable
FIGURES = ("rfin_rfout_ff", "rfin_node_ff")

# One capacitor of each pair in a core with every port
TEMPLATE = """* Two capacitors of the core
.subckt lna_core rfin src rfout vload vdd vss
X0 node__a_1t0 rfin src vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
C0 rfin__a_2t0 rfout__a_3t0 {rfout}
C1 node__a_1t0 rfin__a_2t1 {node}
.ends lna_core
"""


def run_bench(tmp_path, netlist, environment=None):
    # Run the bench as signoff does, in its own folder
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    settings = dict(os.environ)
    settings.pop("SIGNOFF_NETLIST", None)
    settings.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"})
    if netlist is not None:
        settings["SIGNOFF_NETLIST"] = str(netlist)
    settings.update(environment or {})
    print("running coupling on", netlist)
    completed = subprocess.run([PYTHON, str(SCRIPT)], capture_output=True, text=True,
                               env=settings, cwd=ROOT, stdin=subprocess.DEVNULL)
    print(completed.stdout, completed.stderr)
    return completed


def figures(completed):
    # Read the printed figures as text, so that the test sees their exact digits
    assert completed.returncode == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.MULTILINE))
    assert sorted(printed) == sorted(FIGURES)
    return printed


def write_core(tmp_path, rfout="0", node="0"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(TEMPLATE.format(rfout=rfout, node=node))
    return netlist


def assert_failed(completed, fragment):
    assert completed.returncode != 0
    assert "coupling: ERROR" in completed.stderr
    assert fragment in completed.stderr
    assert not re.search(r"^\w+ = ", completed.stdout, re.MULTILINE)


# Sums over pieces
def test_pieces_sum_in_both_orders(tmp_path):
    # Take 0.3 + 0.2 fF to rfout and 1.1 + 2.2 + 4 fF to node
    #
    # The other pairs carry 7, 11, 13 and 17 fF, so that a swapped or wrong
    # net shows in either figure.
    printed = figures(run_bench(tmp_path, CASES / "pieces.spice"))
    assert printed == {"rfin_rfout_ff": "0.5", "rfin_node_ff": "7.3"}


def test_pair_table_is_written(tmp_path):
    run_bench(tmp_path, CASES / "pieces.spice")
    rows = (tmp_path / "run" / "coupling.txt").read_text().splitlines()
    print("\n".join(rows))
    assert rows[0] == "gate2 rfout 17 fF"
    assert "node rfin 7.3 fF" in rows
    assert "rfin rfout 0.5 fF" in rows
    assert not [row for row in rows if row.startswith("rfin rfin ")]


@pytest.mark.parametrize("rfout, node", [("1f", "5f"), ("5f", "1f")])
def test_unequal_values_in_both_orders(tmp_path, rfout, node):
    printed = figures(run_bench(tmp_path, write_core(tmp_path, rfout, node)))
    assert printed == {"rfin_rfout_ff": rfout[:-1], "rfin_node_ff": node[:-1]}


def test_schematic_prints_zero(tmp_path):
    printed = figures(run_bench(tmp_path, CASES / "schematic.spice"))
    assert printed == {"rfin_rfout_ff": "0", "rfin_node_ff": "0"}


def test_other_cells_do_not_count(tmp_path):
    # Count lna_core's own capacitors alone, not another cell's or an inner one's
    printed = figures(run_bench(tmp_path, CASES / "other_cells.spice"))
    assert printed == {"rfin_rfout_ff": "1", "rfin_node_ff": "2"}


def test_node_without_capacitor_to_rfin_reads_zero(tmp_path):
    text = TEMPLATE.replace("C1 node__a_1t0 rfin__a_2t1 {node}\n", "C1 node__a_1t0 vss 9f\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(rfout="1f"))
    printed = figures(run_bench(tmp_path, netlist))
    assert printed == {"rfin_rfout_ff": "1", "rfin_node_ff": "0"}


def test_nets_that_only_begin_alike_do_not_count(tmp_path):
    text = TEMPLATE.replace(".ends lna_core", "C2 rfin2 node__a_1t0 19f\nC3 rfin nodes 23f\n"
                        "C4 rfin_x__a_5t0 rfout 29f\n.ends lna_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(rfout="1f", node="2f"))
    printed = figures(run_bench(tmp_path, netlist))
    assert printed == {"rfin_rfout_ff": "1", "rfin_node_ff": "2"}


# Values and their scale factors
@pytest.mark.parametrize("value, expected", [
    ("1.5f", "1.5"),
    ("2e-15", "2"),
    ("3F", "3"),
    ("0.001p", "1"),
    ("1.5fF", "1.5"),
    ("2.5E-3P", "2.5"),
    ("1000a", "1"),
    ("1e-9u", "1"),
    ("1e-12m", "1"),
    ("1e-21meg", "1"),
    ("1e-12mil", "0.0254"),
    (".5e-14", "5"),
    ("0.000000000000001", "1"),
    ("1f m=3", "3"),
])
def test_value_suffixes(tmp_path, value, expected):
    printed = figures(run_bench(tmp_path, write_core(tmp_path, rfout=value)))
    assert printed["rfin_rfout_ff"] == expected


# The row's 2 fF limit, just past and just under
@pytest.mark.parametrize("first, second, expected", [
    ("1f", "1.001f", "2.001"),
    ("1f", "0.999f", "1.999"),
    ("1f", "1.000001f", "2.000001"),
    ("1f", "0.999999f", "1.999999"),
    ("0.1f", "1.9f", "2"),
    ("0.1f", "0.2f", "0.3"),
])
def test_figure_is_exact_near_limit(tmp_path, first, second, expected):
    # Split the sum over two pieces, which floating point would round
    text = TEMPLATE.replace(".ends lna_core", f"C2 rfout__a_3t1 rfin__a_2t0 {second}\n.ends lna_core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(rfout=first, node="0"))
    printed = figures(run_bench(tmp_path, netlist))
    assert printed["rfin_rfout_ff"] == expected


# Inputs that must fail
def test_unset_netlist_fails(tmp_path):
    assert_failed(run_bench(tmp_path, None), "SIGNOFF_NETLIST is not set")


def test_missing_netlist_fails(tmp_path):
    assert_failed(run_bench(tmp_path, tmp_path / "absent.spice"), "netlist not found")


def test_folder_as_netlist_fails(tmp_path):
    assert_failed(run_bench(tmp_path, tmp_path), "netlist not found")


def test_unreadable_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_bytes(b".subckt lna_core rfin rfout\n\xff\xfe\x00C0 rfin rfout 1f\n")
    assert_failed(run_bench(tmp_path, netlist), "cannot read the netlist")


def test_missing_folder_fails(tmp_path):
    completed = run_bench(tmp_path, CASES / "pieces.spice", {"SIGNOFF_DIR": str(tmp_path / "absent")})
    assert_failed(completed, "SIGNOFF_DIR is not a folder")


@pytest.mark.parametrize("text", [
    "",
    "* no cells\n",
    ".subckt lna_core_ihp rfin src rfout vload vdd vss\nC0 rfin rfout 1f\n.ends\n",
    ".subckt core rfin src rfout vload vdd vss\n.ends\n",
], ids=["empty", "comment", "other_cell", "other_name"])
def test_no_subcircuit_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert_failed(run_bench(tmp_path, netlist), "holds no subcircuit lna_core")


@pytest.mark.parametrize("header, port", [
    (".subckt lna_core src rfout vload vdd vss", "rfin"),
    (".subckt lna_core rfin src vload vdd vss", "rfout"),
    (".subckt lna_core rfin__a src rfout vload vdd vss", "rfin"),
    (".subckt lna_core rfin src vload vdd vss rfout=1", "rfout"),
])
def test_missing_port_fails(tmp_path, header, port):
    text = TEMPLATE.replace(".subckt lna_core rfin src rfout vload vdd vss", header)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(rfout="1f", node="2f"))
    assert_failed(run_bench(tmp_path, netlist), f"port {port} is missing from lna_core")


@pytest.mark.parametrize("value, fragment", [
    ("1.5.3f", "cannot read the value '1.5.3f' of c0"),
    ("abc", "cannot read the value 'abc' of c0"),
    ("{cwire}", "cannot read the value '{cwire}' of c0"),
    ("'2f'", "cannot read the value \"'2f'\" of c0"),
    ("1,5f", "cannot read the value '1,5f' of c0"),
    ("nan", "cannot read the value 'nan' of c0"),
    ("", "capacitor c0 has no value"),
    ("1f 2f", "cannot read '2f' after the value of c0"),
    ("1f m=x", "cannot read 'm=x' after the value of c0"),
])
def test_unreadable_value_fails(tmp_path, value, fragment):
    assert_failed(run_bench(tmp_path, write_core(tmp_path, rfout=value)), fragment)


def test_capacitor_with_one_terminal_fails(tmp_path):
    text = TEMPLATE.replace("C0 rfin__a_2t0 rfout__a_3t0 {rfout}", "C0 rfin__a_2t0")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(node="2f"))
    assert_failed(run_bench(tmp_path, netlist), "capacitor c0 has fewer than two terminals")


def test_missing_node_net_fails(tmp_path):
    # Rename the cascode node, as a layout without the schematic's net name would
    text = TEMPLATE.replace("node__a_1t0", "a_1_0#")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.format(rfout="1f", node="2f"))
    assert_failed(run_bench(tmp_path, netlist), "lna_core has no net named node")


def test_node_only_outside_lna_core_fails(tmp_path):
    text = (".subckt lna_core rfin src rfout vload vdd vss\nC0 rfin rfout 1f\n.ends\n"
            ".subckt other rfin node\nC1 rfin node 2f\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert_failed(run_bench(tmp_path, netlist), "lna_core has no net named node")


def test_second_definition_fails(tmp_path):
    text = TEMPLATE.format(rfout="1f", node="2f")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text + text)
    assert_failed(run_bench(tmp_path, netlist), "defines lna_core a second time on line 8")


def test_missing_ends_fails(tmp_path):
    text = TEMPLATE.format(rfout="1f", node="2f").replace(".ends lna_core\n", "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    assert_failed(run_bench(tmp_path, netlist), "the subcircuit lna_core has no .ends")
