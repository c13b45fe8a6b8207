# Noise budget tests

import math
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
STUDIES = ROOT / "studies"
SCRIPT = STUDIES / "noise_budget.py"
PYTHON = sys.executable
sys.path.insert(0, str(STUDIES))

import decks  # noqa: E402
import noise_budget  # noqa: E402


# Core with one element of every kind
CORE = """* Made-up extracted core
.subckt lna_core rfin src rfout vload vdd vss
X0 node__a_1t0 rfin__a_2t0 src__a_3t0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 rfout gate2__a_4t0 node__a_1t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X2 reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 vss vss__a_5t0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X10 reference vload untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=3.29
X11 rfin__a_2t1 reference untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=6.735
X12 gate2 vload untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=1.805
X13 vss net_1 untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=11.69
X14 gate2__a_4t1 net_1__a_6t0 untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=11.69
X15 rfout vload untied_substrate sky130_fd_pr__res_xhigh_po_5p73 l=1.61
X16 vdd vload untied_substrate sky130_fd_pr__res_high_po_5p73 l=0.515
Rw0 rfin rfin__a_2t0 5.5
Rw1 src src__a_3t0 0.4
Rsubstrate untied_substrate 0 1m
C0 rfin vss 1f
.ends lna_core
"""

FET = "onoise.m.xdut.{0}.msky130_fd_pr__nfet_01v8"
KIT_HEAD = "onoise_r.xdut.{0}.x0.rend1"

# Made-up devices, their generators and the noise power of each generator
DEVICES = [
    (FET.format("x0"), ".", {"id": 30.0, "1overf": 2.0}, "M1"),
    (FET.format("x1"), ".", {"id": 11.0}, "M2"),
    (FET.format("x2"), ".", {"id": 3.0}, "M3"),
    (FET.format("x3"), ".", {"id": 0.5}, "dummy"),
    (KIT_HEAD.format("x10"), "_", {"thermal": 1.5}, "R1"),
    (KIT_HEAD.format("x11"), "_", {"thermal": 4.0, "1overf": 0.0}, "R2"),
    (KIT_HEAD.format("x12"), "_", {"thermal": 0.25}, "RB1"),
    (KIT_HEAD.format("x13"), "_", {"thermal": 0.125}, "RB2"),
    (KIT_HEAD.format("x14"), "_", {"thermal": 0.375}, "RB2"),
    (KIT_HEAD.format("x15"), "_", {"thermal": 6.0}, "RD"),
    ("onoise_r.xdut.x16.x0.rbody", "_", {"thermal": 0.75}, "RF"),
    ("onoise_r.xdut.rw0", "_", {"thermal": 7.0}, "wiring"),
    ("onoise_r.xdut.rw1", "_", {"thermal": 1.0}, "wiring"),
    ("onoise_r.xdut.rsubstrate", "_", {"thermal": 0.0625}, "RSUBSTRATE"),
    ("onoise_rload", "_", {"thermal": 0.0}, "bench RLOAD"),
    (KIT_HEAD.replace("xdut", "xdut_sp").format("x11"), "_", {"thermal": 0.0}, noise_budget.SP_COPY_ROW),
]


def write_core(tmp_path, text=CORE):
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    return netlist


def densities(devices=DEVICES, scale=1.0):
    # List each device's total and generators as ngspice does
    values = {"frequency": 2.44e9, "inoise_spectrum": 1e-10}
    power = 0.0
    for device, separator, generators, _ in devices:
        values[device] = math.sqrt(sum(generators.values())) * 1e-10
        for generator, share in generators.items():
            values[f"{device}{separator}{generator}"] = math.sqrt(share) * 1e-10
            power += share
    values[noise_budget.TOTAL] = math.sqrt(power * scale) * 1e-10
    return values


def expected_shares():
    power = sum(sum(generators.values()) for _, _, generators, _ in DEVICES)
    shares = {}
    for _, _, generators, row in DEVICES:
        shares[row] = shares.get(row, 0.0) + 100 * sum(generators.values()) / power
    return shares


def contributors(tmp_path, text=CORE):
    return noise_budget.instance_map(decks.read_core(write_core(tmp_path, text)))


def run_script(*arguments):
    print("running noise_budget", *arguments)
    completed = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True,
                               text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    print(completed.stdout, completed.stderr)
    return completed


# Grouping
def test_every_kind_is_grouped(tmp_path):
    shares = noise_budget.group(densities(), contributors(tmp_path))
    expected = expected_shares()
    print({row: round(share, 3) for row, share in shares.items()})
    assert sorted(shares) == sorted(expected)
    for row, share in expected.items():
        assert math.isclose(shares[row], share, rel_tol=1e-9, abs_tol=1e-12), row
    assert math.isclose(noise_budget.check_sum(shares, "made-up"), 100.0)


def test_device_totals_are_not_counted_twice(tmp_path):
    leaves = noise_budget.leaf_generators(densities())
    assert FET.format("x0") not in leaves
    assert leaves[FET.format("x0") + ".id"] == FET.format("x0")
    assert leaves["onoise_rload_thermal"] == "onoise_rload"
    assert leaves[KIT_HEAD.format("x11") + "_1overf"] == KIT_HEAD.format("x11")


def test_transistor_on_another_gate_is_named(tmp_path):
    text = CORE.replace(".ends", "X4 vdd vload vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n.ends")
    assert contributors(tmp_path, text)["x4"] == "X4"


@pytest.mark.parametrize("device", [
    "onoise_r.xdut.x999.x0.rend1",
    "onoise_r.xother.x10.x0.rend1",
    "onoise.m.xdut",
])
def test_unknown_generator_fails(tmp_path, device):
    extra = [(device, "_", {"thermal": 1.0}, "unknown")]
    with pytest.raises(decks.StudyError, match="belongs to no element"):
        noise_budget.group(densities(DEVICES + extra), contributors(tmp_path))


@pytest.mark.parametrize("line, fragment", [
    ("X17 rfin reference untied_substrate sky130_fd_pr__res_xhigh_po_1p41 l=1\n", "R2 is not one resistor"),
    ("", "RF is not found"),
])
def test_resistor_roles_missing_or_twice_fail(tmp_path, line, fragment):
    text = CORE.replace(".ends", line + ".ends")
    if not line:
        text = text.replace("X16 vdd vload", "X16 vdd rfout")
    with pytest.raises(decks.StudyError, match=fragment):
        contributors(tmp_path, text)


# Sum against the total
@pytest.mark.parametrize("summed, passes", [
    (100.49, True), (100.51, False), (99.51, True), (99.49, False),
])
def test_sum_check_limit(tmp_path, summed, passes):
    # Scale the total so that the generators sum to the given share
    shares = noise_budget.group(densities(scale=100 / summed), contributors(tmp_path))
    print(f"generators sum to {sum(shares.values()):.3f} %")
    if passes:
        noise_budget.check_sum(shares, "made-up")
    else:
        with pytest.raises(decks.StudyError, match="more than 0.5 % away"):
            noise_budget.check_sum(shares, "made-up")


# Generator list
def write_generators(tmp_path, values):
    path = tmp_path / "generators.txt"
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in values.items()))
    return path


def test_generator_list_is_read(tmp_path):
    values = densities()
    read = noise_budget.read_generators(write_generators(tmp_path, values))
    assert sorted(read) == sorted(values)


@pytest.mark.parametrize("change, fragment", [
    ("drop frequency", "frequency is missing"),
    ("drop total", "onoise_spectrum is missing"),
    ("other frequency", "the noise ran at 2.4e"),
    ("garble", "cannot read"),
])
def test_bad_generator_list_fails(tmp_path, change, fragment):
    values = densities()
    if change == "drop frequency":
        del values["frequency"]
    elif change == "drop total":
        del values[noise_budget.TOTAL]
    elif change == "other frequency":
        values["frequency"] = 2.4e9
    path = write_generators(tmp_path, values)
    if change == "garble":
        path.write_text(path.read_text().replace("e-10", "e-1.0", 1))
    with pytest.raises(decks.StudyError, match=fragment):
        noise_budget.read_generators(path)


def test_missing_generator_list_fails(tmp_path):
    with pytest.raises(decks.StudyError, match="is missing"):
        noise_budget.read_generators(tmp_path / "generators.txt")


# Bench edit
def test_bench_gets_summary_and_list():
    edited = noise_budget.summary_edit(decks.bench_body("noise"))
    assert "noise v(port_out) vsource lin 1 2.44g 2.44g 1" in edited
    assert edited[edited.index("setplot noise1") + 1] == "print all > generators.txt"


def test_bench_without_noise_line_fails():
    body = [line for line in decks.bench_body("noise") if not line.startswith("noise ")]
    with pytest.raises(decks.StudyError, match="0 single-point .noise lines"):
        noise_budget.summary_edit(body)


# Inputs
@pytest.mark.parametrize("missing", ["schematic", "extracted"])
def test_missing_netlist_fails(tmp_path, missing):
    paths = {"schematic": write_core(tmp_path), "extracted": write_core(tmp_path)}
    paths[missing] = tmp_path / "absent.spice"
    completed = run_script("sky130", paths["schematic"], paths["extracted"], "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert f"netlist not found: {paths[missing]}" in completed.stderr


def test_unknown_kit_fails(tmp_path):
    netlist = write_core(tmp_path)
    completed = run_script("foo", netlist, netlist, "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert "unknown kit foo" in completed.stderr
