# Tests of the layout figures

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "studies"))

import layout_figures  # noqa: E402

OMEGA = 2 * math.pi * 2.44e9

HEAD = ".subckt lna_core rfin src rfout vload vdd vss\n"
TAIL = ".ends\n"


def write(folder, body, name="core.spice"):
    path = folder / name
    path.write_text(HEAD + body + TAIL)
    return path


def impedance(path):
    resistors, capacitors, mims = layout_figures.read_netlist(path)
    return layout_figures.decap_impedance(resistors, mims)


# One unit in series with its leads
def test_one_unit_reads_its_leads_as_esr(tmp_path):
    path = write(tmp_path, "Rw1 vload vload__a 1.0\n"
                           "X1 vload__a vss__b sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                           "Rw2 vss__b vss 500m\n")
    value = impedance(path)
    print(value)
    assert value.real == pytest.approx(1.5, rel=1e-9)
    assert value.imag == pytest.approx(-1 / (OMEGA * 200e-15), rel=1e-9)


# Two units on their own leads, in both orders of their values
@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_two_units_share_the_current(tmp_path, first, second):
    path = write(tmp_path, f"Rw1 vload vload__a {first}\nRw2 vload vload__b {second}\n"
                           "X1 vload__a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n"
                           "X2 vload__b vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")
    value = impedance(path)

    # Hand value of the two branches in parallel
    branches = [lead + 1 / (1j * OMEGA * 200e-15) for lead in (first, second)]
    expected = 1 / sum(1 / branch for branch in branches)
    print(value, expected)
    assert value.real == pytest.approx(expected.real, rel=1e-9)
    assert value.real == pytest.approx(1.0, rel=2e-3)


# Capacitance of rfout to other nets only
def test_rfout_capacitance_counts_other_nets(tmp_path):
    path = write(tmp_path, "Cw1 rfout__x vss 10f\nCw2 rfin__y rfout 5e-15\nCw3 rfout rfout__x 3f\n"
                           "X1 vload vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n")
    _, capacitors, _ = layout_figures.read_netlist(path)
    assert layout_figures.net_capacitance(capacitors, "rfout") == pytest.approx(15e-15)


# Refusals
@pytest.mark.parametrize("body, message", [
    ("Rw1 vload vload__a 1.0\n", "no MIM unit"),
    ("Rw1 vload__c vload__a 1.0\nX1 vload__a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "port node vload"),
    ("Rw1 vload vload__a 1.0\nX1 vload__b vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "does not solve"),
    ("Rw1 vload vload__a one\nX1 vload__a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10\n", "not a number"),
    ("Rw1 vload vload__a 1.0\nX1 vload__a vss sky130_fd_pr__cap_mim_m3_1 l=10\n", "without w and l"),
])
def test_broken_network_fails(tmp_path, body, message):
    with pytest.raises(layout_figures.FigureError, match=message):
        impedance(write(tmp_path, body))


def test_missing_netlist_fails_the_command(tmp_path):
    completed = subprocess.run([sys.executable, str(ROOT / "studies" / "layout_figures.py"),
                                str(tmp_path / "none.spice")], capture_output=True, text=True)
    print(completed.stdout, completed.stderr)
    assert completed.returncode == 1
    assert "is missing" in completed.stderr


def test_netlist_without_the_core_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nR1 a b 1\n.ends\n")
    with pytest.raises(layout_figures.FigureError, match="no subcircuit lna_core"):
        layout_figures.read_netlist(path)
