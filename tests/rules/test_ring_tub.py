# Ring and tub rule tests

import os
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
RULE = ROOT / "rules" / "ring_tub.py"
MAKER = ROOT / "tests" / "rules" / "make_layouts.py"
OUT = ROOT / "build" / "tests" / "rules"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# Gate places of the test devices in um
INSIDE = "gate at (0.375, 0.500) um"
OUTSIDE = "gate at (10.375, 0.500) um"
LAST_FINGER = "gate at (2.175, 0.500) um"

PTAP_FAULT = "not inside the hole of a closed p-tap ring"
DNWELL_FAULT = "not wholly over deep n-well"
NWELL_FAULT = "not inside the hole of a closed n-well ring"
TUB_FAULT = "in an open tub, where deep n-well misses part of the n-well ring's hole"


@pytest.fixture(scope="module")
def layouts():
    # Make the test layouts once
    print(f"making layouts under {OUT}")
    result = subprocess.run(
        [PYTHON, str(MAKER), "--out", str(OUT)],
        capture_output=True, text=True,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return OUT


def run_rule(gds, *extra, kit="sky130", top="TOP"):
    command = [PYTHON, str(RULE), "--kit", kit, "--gds", str(gds), "--top", top, *extra]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def fault_lines(result):
    return [line for line in result.stdout.splitlines() if " FAULT " in line]


def test_whole_ring_passes(layouts):
    result = run_rule(layouts / "ring_whole.gds")
    assert result.returncode == 0
    assert "PASS 4 MOSFET gates" in result.stdout
    assert not fault_lines(result)


def test_ring_gap_of_one_grid_step_fails(layouts):
    result = run_rule(layouts / "ring_gap.gds")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(PTAP_FAULT in line for line in faults)


def test_ring_closed_only_at_corners_fails(layouts):
    result = run_rule(layouts / "ring_corner.gds")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(PTAP_FAULT in line for line in faults)


def test_no_ring_fails(layouts):
    result = run_rule(layouts / "no_ring.gds")
    assert result.returncode != 0
    assert len(fault_lines(result)) == 4


def test_n_tap_ring_is_no_p_tap_ring(layouts):
    result = run_rule(layouts / "ntap_only.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(PTAP_FAULT in line for line in faults)


def test_no_mosfet_fails(layouts):
    result = run_rule(layouts / "no_mosfet.gds")
    assert result.returncode != 0
    assert "no MOSFET" in result.stderr


def test_deep_nwell_short_of_one_finger_fails(layouts):
    # Expect the open tub on every gate and the bare gate on the last
    result = run_rule(layouts / "dnw_short.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 5
    assert sum(TUB_FAULT in line for line in faults) == 4
    bare = [line for line in faults if DNWELL_FAULT in line]
    assert len(bare) == 1 and LAST_FINGER in bare[0]


def test_deep_nwell_cut_back_around_gates_fails(layouts):
    result = run_rule(layouts / "dnw_cut_back.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(TUB_FAULT in line for line in faults)
    assert not any(DNWELL_FAULT in line or NWELL_FAULT in line for line in faults)


def test_deep_nwell_to_ring_inner_edge_passes(layouts):
    result = run_rule(layouts / "dnw_at_ring_edge.gds", "--dnw")
    assert result.returncode == 0
    assert "PASS 4 MOSFET gates" in result.stdout


def test_deep_nwell_one_step_inside_ring_edge_fails(layouts):
    result = run_rule(layouts / "dnw_inside_ring_edge.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(TUB_FAULT in line for line in faults)


def test_whole_tub_passes(layouts):
    result = run_rule(layouts / "dnw_whole.gds", "--dnw")
    assert result.returncode == 0
    assert "PASS 4 MOSFET gates" in result.stdout


def test_nwell_ring_gap_fails(layouts):
    result = run_rule(layouts / "nwell_gap.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 4
    assert all(NWELL_FAULT in line for line in faults)


def test_dropped_deep_nwell_fails(layouts):
    result = run_rule(layouts / "ring_whole.gds", "--dnw")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert sum(DNWELL_FAULT in line for line in faults) == 4
    assert sum(NWELL_FAULT in line for line in faults) == 4


@pytest.mark.parametrize("case", ["inside_then_outside", "outside_then_inside"])
def test_device_outside_ring_is_named(layouts, case):
    result = run_rule(layouts / f"{case}.gds")
    assert result.returncode != 0
    faults = fault_lines(result)
    assert len(faults) == 1
    assert OUTSIDE in faults[0] and PTAP_FAULT in faults[0]
    assert INSIDE not in result.stdout


@pytest.mark.parametrize("case", ["two_rings_device_in_first", "two_rings_device_in_second"])
def test_device_in_either_of_two_rings_passes(layouts, case):
    result = run_rule(layouts / f"{case}.gds")
    assert result.returncode == 0
    assert "PASS 1 MOSFET gates" in result.stdout


def test_missing_gds_fails(layouts):
    result = run_rule(layouts / "absent.gds")
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_missing_top_cell_fails(layouts):
    result = run_rule(layouts / "ring_whole.gds", top="NO_SUCH_CELL")
    assert result.returncode != 0
    assert "NO_SUCH_CELL" in result.stderr


@pytest.mark.parametrize("damage", ["garbage", "truncated"])
def test_unreadable_gds_fails(layouts, damage):
    # Write text, or cut a good file short
    path = layouts / f"unreadable_{damage}.gds"
    if damage == "garbage":
        path.write_text("garbled, not a stream file\n")
    else:
        path.write_bytes((layouts / "ring_whole.gds").read_bytes()[:300])
    result = run_rule(path)
    assert result.returncode != 0
    assert "unreadable" in result.stderr


def test_unknown_kit_fails(layouts):
    result = run_rule(layouts / "ring_whole.gds", kit="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
