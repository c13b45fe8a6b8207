# Cascade cross-check tests

import cmath
import math
import stat
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sizing" / "cascade_xcheck.py"
CASES = ROOT / "tests" / "cases" / "sizing"
OUT = ROOT / "build" / "tests" / "sizing" / "xcheck"

# Run the script with the interpreter of the tests, which needs scikit-rf for
# the swapped-order cases as well; PYTHON_EXE may name one without it.
PYTHON = sys.executable

sys.path.insert(0, str(ROOT / "sizing"))
import cascade_xcheck  # noqa: E402


# Reference matrix, magnitude and angle in degrees
BASE = {"s11": (0.6, -35.0), "s12": (0.02, 70.0), "s21": (4.5, 150.0), "s22": (0.7, -80.0)}


def matrix(changes=None):
    # Build the matrix, with one entry moved by dB and degrees
    values = {}
    for name, (magnitude, angle) in BASE.items():
        decibels, degrees = (changes or {}).get(name, (0.0, 0.0))
        values[name] = cmath.rect(magnitude * 10 ** (decibels / 20.0), math.radians(angle + degrees))
    return values


def run_check(*arguments):
    command = [PYTHON, str(SCRIPT), *[str(argument) for argument in arguments]]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    return result


def last_line(result):
    return result.stdout.strip().splitlines()[-1]


# Comparison limits, each entry alone
@pytest.mark.parametrize("name", cascade_xcheck.ENTRIES)
@pytest.mark.parametrize("decibels, degrees, within", [
    (0.0101, 0.0, False),
    (-0.0101, 0.0, False),
    (0.0099, 0.0, True),
    (-0.0099, 0.0, True),
    (0.0, 0.101, False),
    (0.0, -0.101, False),
    (0.0, 0.099, True),
    (0.0, -0.099, True),
])
def test_limit_on_one_entry(name, decibels, degrees, within):
    rows, passed = cascade_xcheck.compare(matrix({name: (decibels, degrees)}), matrix())
    print(rows)
    assert passed is within
    for entry, magnitude_error, angle_error, entry_within in rows:
        assert entry_within is (within or entry != name)
        if entry == name:
            assert magnitude_error == pytest.approx(decibels, abs=1e-9)
            assert angle_error == pytest.approx(degrees, abs=1e-9)


@pytest.mark.parametrize("tcl_degrees, scikit_degrees, within", [
    (179.97, -179.95, True),
    (-179.95, 179.97, True),
    (179.94, -179.95, False),
    (-179.94, 179.95, False),
])
def test_phase_wraps_near_180_degrees(tcl_degrees, scikit_degrees, within):
    tcl = matrix()
    scikit = matrix()
    tcl["s21"] = cmath.rect(4.5, math.radians(tcl_degrees))
    scikit["s21"] = cmath.rect(4.5, math.radians(scikit_degrees))
    rows, passed = cascade_xcheck.compare(tcl, scikit)
    print(rows)
    assert passed is within
    angle_error = rows[2][2]
    assert abs(angle_error) < 0.2
    assert math.copysign(1.0, angle_error) == (1.0 if tcl_degrees < 0 else -1.0)


@pytest.mark.parametrize("side", ["tcl", "scikit"])
def test_zero_magnitude_cannot_run(side):
    values = {"tcl": matrix(), "scikit": matrix()}
    values[side]["s12"] = 0j
    with pytest.raises(cascade_xcheck.CheckError, match="s12 has a zero magnitude"):
        cascade_xcheck.compare(values["tcl"], values["scikit"])


def test_unparsed_tcl_line_cannot_run():
    with pytest.raises(cascade_xcheck.CheckError, match="cannot parse"):
        cascade_xcheck.parse_tcl("s11 1 0\ns12 1 0\ns21 1\ns22 1 0\n")
    with pytest.raises(cascade_xcheck.CheckError, match="no line for s22"):
        cascade_xcheck.parse_tcl("s11 1 0\ns12 1 0\ns21 1 0\n")


# Whole script on the committed stage files
@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_fixtures_pass(kit):
    result = run_check(CASES / f"{kit}_cs.s2p", CASES / f"{kit}_cg.s2p", "--freq", "2.44e9")
    assert result.returncode == 0
    assert last_line(result) == "cascade_xcheck: PASS"
    assert result.stdout.count(" ok") == 4


def test_missing_file_cannot_run():
    result = run_check(CASES / "sky130_cs.s2p", OUT / "absent.s2p")
    assert result.returncode == 2
    assert "absent.s2p: no such file" in result.stderr
    assert last_line(result) == "cascade_xcheck: FAIL"


def test_absent_frequency_cannot_run():
    result = run_check(CASES / "sky130_cs.s2p", CASES / "sky130_cg.s2p", "--freq", "2.45e9")
    assert result.returncode == 2
    assert "no point at 2.45e+09 Hz" in result.stderr


def test_garbled_touchstone_line_cannot_run():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = (CASES / "sky130_cg.s2p").read_text().splitlines()
    lines[-2] = lines[-2].replace("e+09", "e+09 x", 1)
    garbled = OUT / "garbled_cg.s2p"
    garbled.write_text("\n".join(lines) + "\n")
    result = run_check(CASES / "sky130_cs.s2p", garbled)
    assert result.returncode == 2
    assert "garbled_cg.s2p" in result.stderr
    assert last_line(result) == "cascade_xcheck: FAIL"

    # Refuse it on the Tcl side too, which scikit-rf hides in the whole run
    with pytest.raises(cascade_xcheck.CheckError, match="garbled_cg.s2p line 7: 10 values"):
        cascade_xcheck.tcl_cascade(CASES / "sky130_cs.s2p", garbled, 2.44e9)


def test_unequal_references_cannot_run():
    OUT.mkdir(parents=True, exist_ok=True)
    text = (CASES / "sky130_cg.s2p").read_text().replace("# Hz S RI R 50", "# Hz S RI R 75")
    other = OUT / "reference_75_cg.s2p"
    other.write_text(text)
    with pytest.raises(cascade_xcheck.CheckError, match="referred to 50.0 ohm .* 75.0 ohm"):
        cascade_xcheck.tcl_cascade(CASES / "sky130_cs.s2p", other, 2.44e9)


@pytest.mark.parametrize("output, status", [
    ("s11 0.1 0.2\ns12 0.1 0.2\ns21 0.1 0.2\ns22 0.1\n", 0),
    ("s11 0.1 0.2\ns12 0.1 0.2\ns21 0.1 0.2\ns22 0.1 zero\n", 0),
    ("nothing to see\n", 0),
    ("", 0),
    ("s11 0.1 0.2\ns12 0.1 0.2\ns21 0.1 0.2\ns22 0.1 0.2\n", 1),
])
def test_fake_tclsh_cannot_run(output, status):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "fake_output.txt").write_text(output)
    fake = OUT / "fake_tclsh"
    fake.write_text(f"#!/bin/sh\ncat '{OUT / 'fake_output.txt'}'\nexit {status}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    result = run_check(CASES / "sky130_cs.s2p", CASES / "sky130_cg.s2p", "--tclsh", fake)
    assert result.returncode == 2
    assert last_line(result) == "cascade_xcheck: FAIL"


# Swapped stages
@pytest.mark.parametrize("kit", ["sky130", "ihp"])
def test_swapped_order_fails(kit):
    first = CASES / f"{kit}_cs.s2p"
    second = CASES / f"{kit}_cg.s2p"
    tcl = cascade_xcheck.tcl_cascade(first, second, 2.44e9)
    scikit = cascade_xcheck.scikit_cascade(second, first, 2.44e9)
    rows, passed = cascade_xcheck.compare(tcl, scikit)
    print(rows)
    assert not passed
    assert cascade_xcheck.compare(tcl, cascade_xcheck.scikit_cascade(first, second, 2.44e9))[1]
