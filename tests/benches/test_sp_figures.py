# S-parameter bench figures recomputed with scikit-rf

import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from signoff_figures import CORNER, NETLIST, parse_number, read_signoff_figures, run_signoff


ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "tests" / "benches" / "sp_figures"

BENCH = "sp"
FIGURES = ("ga_db", "k_min", "delta_max")
POINT = 2.44e9
SWEEP = (100e6, 10e9)
GAIN_TOLERANCE_DB = 0.05
FACTOR_TOLERANCE = 0.01
Z0 = 50.0

ENTRIES = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
HEADER = ["frequency", *[name for entry in ENTRIES for name in (entry, entry)]]

# Lines added to the copy of the run
# The sweep is the deck's last analysis; the 2.44 GHz point is simulated once
# more so that the copy does not depend on ngspice's plot names.
WRITER = [
    "* Write the sweep and the 2.44 GHz point",
    "set wr_singlescale",
    "set wr_vecnames",
    "set numdgt=17",
    "wrdata sweep.txt " + " ".join(ENTRIES),
    f"sp lin 1 {POINT:g} {POINT:g}",
    "wrdata point.txt " + " ".join(ENTRIES),
]


def within(value, reference, tolerance):
    return abs(value - reference) <= tolerance


def add_writer(deck_text):
    # Insert the writer before the last .endc
    lines = deck_text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise ValueError("deck has no .endc")
    return "\n".join(lines[:ends[-1]] + WRITER + lines[ends[-1]:]) + "\n"


def run_ngspice(deck, folder):
    # Run ngspice in the deck's folder and refuse any error
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    print("running ngspice -b", deck)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): " + "; ".join(errors[:5]))


def read_sweep(path):
    # Read the header of names
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"S-parameter data {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise ValueError(f"{path}: header is not {' '.join(HEADER)}")

    # Read frequency, real and imaginary parts of each entry
    frequencies = []
    matrices = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(HEADER)}")
        values = [parse_number(field, f"{path}:{number} column") for field in fields]
        entries = [complex(values[1 + 2 * index], values[2 + 2 * index]) for index in range(len(ENTRIES))]
        frequencies.append(values[0])
        matrices.append([[entries[0], entries[1]], [entries[2], entries[3]]])

    # Refuse an empty or unordered sweep
    if not frequencies:
        raise ValueError(f"{path}: no data rows")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise ValueError(f"{path}: frequencies do not rise")
    return np.array(frequencies), np.array(matrices)


def add_point(frequencies, matrices, point_frequencies, point_matrices):
    # Merge the 2.44 GHz point into the sweep in frequency order
    if len(point_frequencies) != 1:
        raise ValueError(f"expected one added point, found {len(point_frequencies)}")
    if np.any(np.isclose(frequencies, point_frequencies[0], rtol=1e-12, atol=0)):
        return frequencies, matrices
    order = np.argsort(np.concatenate([frequencies, point_frequencies]), kind="stable")
    return (np.concatenate([frequencies, point_frequencies])[order],
            np.concatenate([matrices, point_matrices])[order])


def write_touchstone(path, frequencies, matrices):
    # Write S11 S21 S12 S22 in the Touchstone order
    rows = ["! S-parameters of the sp bench of lna_core at tt", f"# HZ S RI R {Z0:g}"]
    for frequency, matrix in zip(frequencies, matrices):
        entries = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        rows.append(" ".join([f"{frequency:.17g}", *[f"{part:.17g}" for entry in entries
                                                        for part in (entry.real, entry.imag)]]))
    Path(path).write_text("\n".join(rows) + "\n")


def available_gain_db(matrix):
    return 10 * math.log10(abs(matrix[1, 0]) ** 2 / (1 - abs(matrix[1, 1]) ** 2))


def stability(matrices):
    # Form K as the bench does
    # 1 - |S11|^2 and 1 - |S22|^2 stay factors, because the textbook sum loses
    # its digits where S12 S21 vanishes.
    s11, s12, s21, s22 = matrices[:, 0, 0], matrices[:, 0, 1], matrices[:, 1, 0], matrices[:, 1, 1]
    loop = s12 * s21
    numerator = ((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2) + abs(loop) ** 2
                 - 2 * np.real(s11 * s22 * np.conj(loop)))
    return numerator / (2 * abs(loop))


def impedance_stability(impedances):
    # Form K from Z-parameters, which need no 1 - |S|^2 terms
    z11, z12, z21, z22 = impedances[:, 0, 0], impedances[:, 0, 1], impedances[:, 1, 0], impedances[:, 1, 1]
    return (2 * z11.real * z22.real - np.real(z12 * z21)) / abs(z12 * z21)


def least_stability(frequencies, matrices):
    values = stability(matrices)
    index = int(np.argmin(values))
    return float(values[index]), float(frequencies[index])


def greatest_delta(frequencies, matrices):
    values = abs(matrices[:, 0, 0] * matrices[:, 1, 1] - matrices[:, 0, 1] * matrices[:, 1, 0])
    index = int(np.argmax(values))
    return float(values[index]), float(frequencies[index])


@functools.lru_cache(maxsize=None)
def measured():
    # Run the bench through signoff
    # The bench networks are matched to the extracted core, so the schematic
    # misses the s11 row.
    output, run = run_signoff(BENCH, OUT / "signoff", missed={"s11"})
    bench = read_signoff_figures(output, BENCH, CORNER, FIGURES)
    print("bench figures:", bench)

    # Copy its deck and cells into a folder of the test's own
    copy = OUT / "copy"
    if copy.exists():
        shutil.rmtree(copy)
    copy.mkdir(parents=True)
    shutil.copy(run / "cells.spice", copy / "cells.spice")
    deck = copy / "run.sp"
    deck.write_text(add_writer((run / "run.sp").read_text()))
    run_ngspice(deck, copy)

    # Write the data as Touchstone and read it back with scikit-rf
    frequencies, matrices = read_sweep(copy / "sweep.txt")
    point_frequencies, point_matrices = read_sweep(copy / "point.txt")
    print(f"sweep of {len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    frequencies, matrices = add_point(frequencies, matrices, point_frequencies, point_matrices)
    touchstone = OUT / "lna_core_sky130_tt.s2p"
    write_touchstone(touchstone, frequencies, matrices)
    network = skrf.Network(str(touchstone))
    print("wrote and read", touchstone, network)
    return bench, network


# Figures against the bench
def test_touchstone_holds_sweep_and_point():
    bench, network = measured()
    frequencies = network.f
    print(f"{len(frequencies)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    assert frequencies[0] == pytest.approx(SWEEP[0], rel=1e-9)
    assert frequencies[-1] == pytest.approx(SWEEP[1], rel=1e-9)
    assert len(frequencies) >= 200
    assert np.count_nonzero(np.isclose(frequencies, POINT, rtol=1e-12, atol=0)) == 1


def test_available_gain_matches_bench():
    bench, network = measured()
    index = int(np.flatnonzero(np.isclose(network.f, POINT, rtol=1e-12, atol=0))[0])
    gain = available_gain_db(network.s[index])
    print(f"ga_db: scikit-rf {gain:.4f}, bench {bench['ga_db']:.4f}")
    assert within(gain, bench["ga_db"], GAIN_TOLERANCE_DB)


def test_least_stability_matches_bench():
    bench, network = measured()
    value, frequency = least_stability(network.f, network.s)
    print(f"k_min: scikit-rf data {value:.4f} at {frequency:g} Hz, bench {bench['k_min']:.4f}")
    assert within(value, bench["k_min"], FACTOR_TOLERANCE)


def test_greatest_delta_matches_bench():
    bench, network = measured()
    value, frequency = greatest_delta(network.f, network.s)
    print(f"delta_max: scikit-rf data {value:.5f} at {frequency:g} Hz, bench {bench['delta_max']:.5f}")
    assert within(value, bench["delta_max"], FACTOR_TOLERANCE)


def test_stability_form_keeps_its_digits_near_the_zero():
    # Compare the bench's form with the Z-parameter form at every point
    _, network = measured()
    bench_form = stability(network.s)
    impedance_form = impedance_stability(network.z)
    textbook = network.stability
    worst = int(np.argmax(abs(bench_form - impedance_form) / impedance_form))
    zero = int(np.argmin(abs(network.s[:, 0, 1] * network.s[:, 1, 0])))

    # Report scikit-rf's textbook K where S12 S21 is least
    print(f"least |S12 S21| {abs(network.s[zero, 0, 1] * network.s[zero, 1, 0]):.3g} at {network.f[zero]:g} Hz:",
          f"K bench form {bench_form[zero]:.4f}, Z form {impedance_form[zero]:.4f},",
          f"scikit-rf stability {textbook[zero]:.4f}")
    print(f"scikit-rf stability: least {textbook.min():.4f},",
          f"largest deviation from the Z form {np.max(abs(textbook - impedance_form) / impedance_form):.3g}")
    print(f"bench form: largest deviation from the Z form "
          f"{abs(bench_form[worst] - impedance_form[worst]) / impedance_form[worst]:.3g} at {network.f[worst]:g} Hz")
    assert np.allclose(bench_form, impedance_form, rtol=0.01, atol=0)


# Comparison limits
@pytest.mark.parametrize("offset, passes", [
    (0.049, True), (-0.049, True), (0.051, False), (-0.051, False),
])
def test_gain_limit(offset, passes):
    print(f"gain off by {offset} dB")
    assert within(20.775 + offset, 20.775, GAIN_TOLERANCE_DB) is passes


@pytest.mark.parametrize("offset, passes", [
    (0.0099, True), (-0.0099, True), (0.0101, False), (-0.0101, False),
])
def test_factor_limit(offset, passes):
    print(f"factor off by {offset}")
    assert within(2.9013 + offset, 2.9013, FACTOR_TOLERANCE) is passes


# Least K and greatest delta in both orders
UNCONDITIONAL = np.array([[0.3, 0.05], [2.0, 0.4]], dtype=complex)
MARGINAL = np.array([[0.8, 0.1], [3.0, 0.7]], dtype=complex)


def textbook_stability(matrix):
    delta = matrix[0, 0] * matrix[1, 1] - matrix[0, 1] * matrix[1, 0]
    return ((1 - abs(matrix[0, 0]) ** 2 - abs(matrix[1, 1]) ** 2 + abs(delta) ** 2)
            / (2 * abs(matrix[0, 1] * matrix[1, 0])))


def test_bench_form_equals_textbook_form():
    for matrix in (UNCONDITIONAL, MARGINAL):
        print("K", stability(matrix[None])[0], "textbook", textbook_stability(matrix))
        assert stability(matrix[None])[0] == pytest.approx(textbook_stability(matrix), rel=1e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_and_greatest_in_both_orders(order):
    pair = np.array([UNCONDITIONAL, MARGINAL])[list(order)]
    frequencies = np.array([1e9, 2e9])
    k_value, k_frequency = least_stability(frequencies, pair)
    delta_value, delta_frequency = greatest_delta(frequencies, pair)
    marginal_frequency = frequencies[list(order).index(1)]
    print(f"order {order}: K {k_value:.4f} at {k_frequency:g}, delta {delta_value:.4f} at {delta_frequency:g}")
    assert k_value == pytest.approx(textbook_stability(MARGINAL))
    assert k_frequency == marginal_frequency
    assert delta_value == pytest.approx(abs(0.8 * 0.7 - 0.1 * 3.0))
    assert delta_frequency == marginal_frequency


# Readers
GOOD_ROW = " 1.0e+08 " + " ".join(["0.5 -0.1"] * 4)


def write_case(folder, rows, header=None):
    path = folder / "sweep.txt"
    path.write_text("\n".join([" ".join(header or HEADER), *rows]) + "\n")
    return path


def test_sweep_reader_takes_a_good_file(tmp_path):
    frequencies, matrices = read_sweep(write_case(tmp_path, [GOOD_ROW, GOOD_ROW.replace("1.0e+08", "2.0e+08")]))
    print(frequencies, matrices[0])
    assert list(frequencies) == [1e8, 2e8]
    assert matrices[0, 1, 0] == complex(0.5, -0.1)


def test_sweep_reader_refuses_missing_file(tmp_path):
    print("reading", tmp_path / "absent.txt")
    with pytest.raises(FileNotFoundError, match="missing"):
        read_sweep(tmp_path / "absent.txt")


@pytest.mark.parametrize("rows, header, message", [
    ([GOOD_ROW.replace("-0.1", "-0.1x", 1)], None, "not a number"),
    ([GOOD_ROW.rsplit(" ", 1)[0]], None, "8 columns"),
    ([GOOD_ROW + " 0.2"], None, "10 columns"),
    ([GOOD_ROW.replace("-0.1", "nan", 1)], None, "not a number"),
    ([], None, "no data rows"),
    ([GOOD_ROW, GOOD_ROW], None, "do not rise"),
    ([GOOD_ROW], ["frequency", "v(out)"], "header"),
], ids=["garbled", "short", "long", "nan", "empty", "repeated", "header"])
def test_sweep_reader_refuses_garbled_file(tmp_path, rows, header, message):
    path = write_case(tmp_path, rows, header)
    print("reading", path.read_text())
    with pytest.raises(ValueError, match=message):
        read_sweep(path)


SIGNOFF_LINE = "sp tt: vg1_v=0.82451, ga_db=20.775, s11_db=-21.24, k_min=2.9013, delta_max=0.99974\n"


def test_signoff_reader_takes_figures():
    figures = read_signoff_figures(SIGNOFF_LINE, "sp", "tt", FIGURES)
    print(figures)
    assert figures == {"ga_db": 20.775, "k_min": 2.9013, "delta_max": 0.99974}


@pytest.mark.parametrize("text, message", [
    (SIGNOFF_LINE.replace("k_min=2.9013, ", ""), "no k_min"),
    (SIGNOFF_LINE.replace("20.775", "20.7.75"), "ga_db is not a number"),
    (SIGNOFF_LINE.replace("delta_max=", "delta_max "), "unparsed item"),
    (SIGNOFF_LINE.replace("sp tt:", "sp ss:"), "0 lines"),
    (SIGNOFF_LINE * 2, "2 lines"),
], ids=["missing", "garbled", "no-equals", "other-corner", "twice"])
def test_signoff_reader_refuses_missing_or_garbled_figure(text, message):
    print("reading", repr(text))
    with pytest.raises(ValueError, match=message):
        read_signoff_figures(text, "sp", "tt", FIGURES)


def test_missing_netlist_fails(tmp_path):
    print("running against", tmp_path / "lna_core.spice")
    with pytest.raises(RuntimeError, match="missing"):
        run_signoff(BENCH, tmp_path / "signoff", tmp_path / "lna_core.spice")


def test_writer_needs_a_control_section():
    with pytest.raises(ValueError, match="no .endc"):
        add_writer("title\nxdut a b c d e 0 lna_core\n.end\n")


def test_undeclared_schematic_miss_fails(tmp_path):
    # A miss that the caller does not name still fails the run
    with pytest.raises(RuntimeError, match="exited with 1"):
        run_signoff(BENCH, tmp_path / "signoff", missed={"ga"})
