# Bench matching generator tests

import cmath
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "match.py"
CASES = ROOT / "tests" / "cases" / "benches" / "match"
INCLUDE = ROOT / "benches" / "match_sky130.spice"
PYTHON = sys.executable

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
Z0 = 50.0
COUT_MAX = 1.5e-12
PARAMETERS = ("ls", "lin", "cin", "cblock", "ld", "cout")

# Series RC loads of the known case
INPUT_LOAD = (10.0, 1e-12)
OUTPUT_LOAD = (20.0, 0.5e-12)

# Forward gain of the synthetic two-ports
FORWARD = cmath.rect(4.0, math.radians(150.0))


def load_generator():
    # Load the generator under its own name
    #
    # The file is loaded by path under a name of its own, since "match" is a
    # soft keyword and other test modules may load it as well.
    specification = importlib.util.spec_from_file_location("bench_match_generator", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def series_rc(resistance, capacitance):
    return resistance + 1 / (1j * OMEGA * capacitance)


def series_rl(resistance, inductance):
    return resistance + 1j * OMEGA * inductance


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def unilateral(input_impedance, output_impedance):
    # Two-port with no reverse transmission
    return [[reflection(input_impedance), 0j], [FORWARD, reflection(output_impedance)]]


def write_result(path, s, frequency="2.44E+09"):
    # Write a two-port in the generator's core_sp.txt format
    (s11, s12), (s21, s22) = s
    lines = [f"frequency {frequency}"]
    for name, value in (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22)):
        lines.append(f"{name} {value.real:.12g} {value.imag:.12g}")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")
    return path


def read_result(path):
    # Read a two-port case file back as a matrix
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 3:
            values[words[0]] = complex(float(words[1]), float(words[2]))
    return [[values["s11"], values["s12"]], [values["s21"], values["s22"]]]


def run_generator(result, output, kit="sky130"):
    # Run the generator on a given two-port
    #
    # With --result the netlist argument is not read, so it names a file that
    # does not exist.
    command = [PYTHON, str(SCRIPT), kit, str(output.parent / "lna_core.spice"), str(output),
               "--result", str(result)]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(completed.stdout, completed.stderr)
    return completed


def read_include(path):
    # Read the .param lines of an include
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    assert sorted(values) == sorted(PARAMETERS), f"{path} gives {sorted(values)}"
    return values


def hand_l_section(resistance, capacitance):
    # Textbook L-section for a series RC load
    #
    # Series to parallel form, with X = 1 / (w C):
    #   Rp = (R^2 + X^2) / R,  Xp = (R^2 + X^2) / X  (a capacitor in parallel)
    # An L-section from Rp down to 50 ohm has
    #   Q = sqrt(Rp / 50 - 1)
    # The series capacitor toward the port has a reactance of Q * 50:
    #   C = 1 / (w * Q * 50)
    # The shunt branch at the device must be an inductive Rp / Q in total, so
    # the inductor also cancels the parallel capacitor:
    #   1 / (w L) = 1 / Xp + Q / Rp
    reactance = 1 / (OMEGA * capacitance)
    parallel_resistance = (resistance ** 2 + reactance ** 2) / resistance
    parallel_reactance = (resistance ** 2 + reactance ** 2) / reactance
    quality = math.sqrt(parallel_resistance / Z0 - 1)
    series_capacitor = 1 / (OMEGA * quality * Z0)
    shunt_inductor = 1 / (OMEGA * (1 / parallel_reactance + quality / parallel_resistance))
    return shunt_inductor, series_capacitor


def s_to_abcd(s):
    # Convert S in Z0 to ABCD
    (s11, s12), (s21, s22) = s
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = Z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21) / Z0
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return [[a, b], [c, d]]


def abcd_to_s(abcd):
    # Convert ABCD to S in Z0
    (a, b), (c, d) = abcd
    denominator = a + b / Z0 + c * Z0 + d
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    return [[s11, s12], [s21, s22]]


def product(first, second):
    return [[sum(first[row][k] * second[k][column] for k in range(2)) for column in range(2)]
            for row in range(2)]


def series(impedance):
    return [[1, impedance], [0, 1]]


def shunt(admittance):
    return [[1, 0], [admittance, 1]]


def matched_return_losses(s, values):
    # Return loss of both ports with both networks in place
    #
    # The input network is cin in series from the port, then lin to ground at
    # the device; the output network is ld to ground at the device, then cout
    # in series to the port.
    input_network = product(series(1 / (1j * OMEGA * values["cin"])),
                            shunt(1 / (1j * OMEGA * values["lin"])))
    output_network = product(shunt(1 / (1j * OMEGA * values["ld"])),
                             series(1 / (1j * OMEGA * values["cout"])))
    whole = abcd_to_s(product(product(input_network, s_to_abcd(s)), output_network))
    return 20 * math.log10(abs(whole[0][0])), 20 * math.log10(abs(whole[1][1]))


def assert_failed(completed, output, fragment):
    assert completed.returncode != 0
    assert "match: ERROR" in completed.stderr
    assert fragment in completed.stderr
    assert not output.exists()


# Known series RC loads, each port in both orders
@pytest.mark.parametrize("input_load, output_load", [
    (INPUT_LOAD, OUTPUT_LOAD),
    (OUTPUT_LOAD, INPUT_LOAD),
])
def test_series_rc_loads_match_hand_values(tmp_path, input_load, output_load):
    s = unilateral(series_rc(*input_load), series_rc(*output_load))
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(write_result(tmp_path / "core_sp.txt", s), output)
    assert completed.returncode == 0
    values = read_include(output)

    # Compare with the hand values
    lin, cin = hand_l_section(*input_load)
    ld, cout = hand_l_section(*output_load)
    hand = {"lin": lin, "cin": cin, "ld": ld, "cout": cout}
    for name in ("lin", "cin", "ld", "cout"):
        print(f"{name}: hand {hand[name]:.6g}, generator {values[name]:.6g}")
        assert values[name] == pytest.approx(hand[name], rel=0.01)
    assert values["cblock"] == pytest.approx(100 * values["cin"], rel=1e-5)

    # Recompute both matches
    input_loss, output_loss = matched_return_losses(s, values)
    print(f"return loss: input {input_loss:.1f} dB, output {output_loss:.1f} dB")
    assert input_loss < -30
    assert output_loss < -30


# Two-ports with reverse transmission
def feedback_two_port():
    return [[cmath.rect(0.7, math.radians(-60.0)), cmath.rect(0.05, math.radians(40.0))],
            [cmath.rect(2.0, math.radians(120.0)), cmath.rect(0.6, math.radians(-40.0))]]


@pytest.mark.parametrize("case", ["core_tt", "feedback"])
def test_two_port_with_feedback_settles(tmp_path, case):
    if case == "core_tt":
        result = CASES / "core_tt.txt"
        s = read_result(result)
    else:
        s = feedback_two_port()
        result = write_result(tmp_path / "core_sp.txt", s)
    assert abs(s[0][1]) > 0
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(result, output)
    assert completed.returncode == 0
    values = read_include(output)
    for name in ("lin", "cin", "ld", "cout"):
        print(f"{name}: generator {values[name]:.6g}")

    # Recompute both matches
    input_loss, output_loss = matched_return_losses(s, values)
    print(f"return loss: input {input_loss:.1f} dB, output {output_loss:.1f} dB")
    assert input_loss < -30
    assert output_loss < -30


def test_unsettled_iteration_fails(tmp_path, monkeypatch, capsys):
    # Allow a single round, which can never show two equal rounds
    generator = load_generator()
    monkeypatch.setattr(generator, "ITERATIONS", 1)
    output = tmp_path / "match_sky130.spice"
    arguments = ["sky130", str(tmp_path / "lna_core.spice"), str(output),
                 "--result", str(CASES / "core_tt.txt")]
    assert generator.main(arguments) == 1
    error = capsys.readouterr().err
    print(error)
    assert "did not settle in 1 rounds" in error
    assert not output.exists()


# Unreadable two-port files
@pytest.mark.parametrize("case, fragment", [
    ("absent.txt", ".sp result not found"),
    ("empty.txt", "stops before its end line"),
    ("garbled.txt", "line 4 is garbled"),
    ("not_a_number.txt", "line 3 holds no number"),
    ("not_finite.txt", "line 4 holds a value that is not finite"),
    ("entry_missing.txt", "gives no s21"),
    ("entry_twice.txt", "line 6 gives s22 a second time"),
    ("no_end.txt", "stops before its end line"),
    ("wrong_frequency.txt", "is at 2.4e+09 Hz, not 2.44e+09 Hz"),
])
def test_unreadable_result_fails(tmp_path, case, fragment):
    output = tmp_path / "match_sky130.spice"
    assert_failed(run_generator(CASES / case, output), output, fragment)


def test_line_after_end_fails(tmp_path):
    # Append an entry after the end line of the valid case
    text = (CASES / "core_tt.txt").read_text() + "s11 0.1 0.2\n"
    result = tmp_path / "core_sp.txt"
    result.write_text(text)
    output = tmp_path / "match_sky130.spice"
    assert_failed(run_generator(result, output), output, "line 7 follows the end line")


@pytest.mark.parametrize("name", ["frequency", "s11", "s12", "s21", "s22"])
def test_each_entry_missing_fails(tmp_path, name):
    # Drop one line of the valid case
    lines = [line for line in (CASES / "core_tt.txt").read_text().splitlines()
             if line.split()[0] != name]
    result = tmp_path / "core_sp.txt"
    result.write_text("\n".join(lines) + "\n")
    output = tmp_path / "match_sky130.spice"
    assert_failed(run_generator(result, output), output, f"gives no {name}")


@pytest.mark.parametrize("name", ["frequency", "s11", "s12", "s21", "s22"])
def test_each_entry_twice_fails(tmp_path, name):
    # Repeat one line of the valid case before the end line
    lines = (CASES / "core_tt.txt").read_text().splitlines()
    repeated = [line for line in lines if line.split()[0] == name]
    result = tmp_path / "core_sp.txt"
    result.write_text("\n".join(lines[:-1] + repeated + lines[-1:]) + "\n")
    output = tmp_path / "match_sky130.spice"
    assert_failed(run_generator(result, output), output, f"gives {name} a second time")


# Frequency tolerance of 1 Hz, both sides
@pytest.mark.parametrize("frequency, accepted", [
    ("2440000001.5", False),
    ("2439999998.5", False),
    ("2440000000.5", True),
    ("2439999999.5", True),
])
def test_frequency_tolerance(tmp_path, frequency, accepted):
    s = read_result(CASES / "core_tt.txt")
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(write_result(tmp_path / "core_sp.txt", s, frequency), output)
    if accepted:
        assert completed.returncode == 0
        read_include(output)
    else:
        assert_failed(completed, output, f"is at {float(frequency):.6g} Hz")


def test_missing_netlist_fails(tmp_path):
    # Without --result the netlist must exist before ngspice runs
    output = tmp_path / "match_sky130.spice"
    command = [PYTHON, str(SCRIPT), "sky130", str(tmp_path / "lna_core.spice"), str(output),
               "--work", str(tmp_path / "work")]
    print("running", " ".join(command[1:]))
    completed = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(completed.stdout, completed.stderr)
    assert_failed(completed, output, "netlist not found")


def test_unknown_kit_fails(tmp_path):
    output = tmp_path / "match_nokit.spice"
    completed = run_generator(CASES / "core_tt.txt", output, kit="nokit")
    assert_failed(completed, output, "unknown kit nokit")


# Conductance limits of the network, each port alone
#
# A conductance just under 1/50 S on the output side needs a cout far over its
# limit, so that pass case is taken on the input side only.
@pytest.mark.parametrize("side, conductance, accepted", [
    ("input", 1.001 / Z0, False),
    ("input", 0.999 / Z0, True),
    ("input", -1e-6, False),
    ("input", 1e-6, True),
    ("output", 1.001 / Z0, False),
    ("output", -1e-6, False),
    ("output", 1e-6, True),
], ids=["input-over", "input-under", "input-negative", "input-positive",
        "output-over", "output-negative", "output-positive"])
def test_conductance_limits(tmp_path, side, conductance, accepted):
    other = series_rc(*INPUT_LOAD)
    if side == "input":
        s = unilateral(1 / conductance, other)
    else:
        s = unilateral(other, 1 / conductance)
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(write_result(tmp_path / "core_sp.txt", s), output)
    if accepted:
        assert completed.returncode == 0
        read_include(output)
    else:
        assert_failed(completed, output, f"the {side} conductance")


@pytest.mark.parametrize("side", ["input", "output"])
def test_inductive_load_fails(tmp_path, side):
    # Take 10 ohm in series with 5 nH, which is more inductive than the match
    inductive = series_rl(10.0, 5e-9)
    other = series_rc(*INPUT_LOAD)
    if side == "input":
        s = unilateral(inductive, other)
    else:
        s = unilateral(other, inductive)
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(write_result(tmp_path / "core_sp.txt", s), output)
    assert_failed(completed, output, f"the {side} match needs a negative inductor")


# Output capacitor limit of 1.5 pF, both sides
@pytest.mark.parametrize("ratio, accepted", [(1.001, False), (0.999, True)])
def test_output_capacitor_limit(tmp_path, ratio, accepted):
    # Choose a resistive output load that needs the wanted cout
    #
    # For a resistor Rp the series capacitor is C = 1 / (w * Q * 50) with
    # Q = sqrt(Rp / 50 - 1), so Rp = 50 * (1 + Q^2) with Q = 1 / (w * C * 50).
    wanted = ratio * COUT_MAX
    quality = 1 / (OMEGA * wanted * Z0)
    resistance = Z0 * (1 + quality ** 2)
    s = unilateral(series_rc(*INPUT_LOAD), resistance)
    output = tmp_path / "match_sky130.spice"
    completed = run_generator(write_result(tmp_path / "core_sp.txt", s), output)
    if accepted:
        assert completed.returncode == 0
        values = read_include(output)
        print(f"cout: wanted {wanted:.6g}, generator {values['cout']:.6g}")
        assert values["cout"] == pytest.approx(wanted, rel=1e-4)
    else:
        assert_failed(completed, output, f"comes out at {wanted * 1e12:.3f} pF, over the 1.5 pF")


def test_committed_include_names_generator():
    lines = INCLUDE.read_text().splitlines()
    print("\n".join(lines[:3]))
    assert any("benches/match.py" in line for line in lines[:3])
    assert all(line.startswith("*") for line in lines[:3])
    values = read_include(INCLUDE)
    assert 0 < values["cout"] <= COUT_MAX
    assert values["cblock"] >= 100 * values["cin"] * (1 - 1e-5)
