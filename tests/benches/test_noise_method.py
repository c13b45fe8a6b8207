# Noise method tests on a matched attenuator

import functools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "noise.sp"
OUT = ROOT / "build" / "tests" / "benches" / "noise_method"

FIGURES = ("nf_db", "nf_sp_db")
TOLERANCE_DB = 0.05
REFERENCE_KELVIN = 290.0
PAD_LOSS_DB = 3.0
SUPPLY = 1.8
Z0 = 50.0

# Bench networks made transparent at 2.44 GHz
# The 1 H shunt inductor is 15 Gohm there and the farad capacitors are shorts,
# so the ports see the pad alone.
TRANSPARENT = {"ls": "1e-15", "lin": "1", "cin": "1", "cblock": "100", "ld": "1", "cout": "1"}

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def expected_db(loss_db, celsius):
    # Refer the pad's noise factor to 290 K
    loss = 10 ** (loss_db / 10)
    kelvin = celsius + 273.15
    return 10 * math.log10(1 + (loss - 1) * kelvin / REFERENCE_KELVIN)


def within(reading, expected, tolerance=TOLERANCE_DB):
    return abs(reading - expected) <= tolerance


def pad_subcircuit(loss_db):
    # Size a 50 ohm T pad
    # The core's other pins stay as the bench drives them and touch no pad
    # element; vss is the pad's ground.
    ratio = 10 ** (loss_db / 20)
    series = Z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * Z0 * ratio / (ratio ** 2 - 1)
    return "\n".join([
        f"* Matched {loss_db:g} dB T pad in place of the core",
        ".subckt lna_core rfin src rfout vload vdd vss",
        f"rpad_in rfin middle {series:.9g}",
        f"rpad_out middle rfout {series:.9g}",
        f"rpad_shunt middle vss {shunt:.9g}",
        ".ends lna_core",
    ])


def build_deck(bench_text, loss_db, celsius):
    # Check the bench holds what the pad replaces
    lines = bench_text.splitlines()
    if not lines:
        raise ValueError("noise bench is empty")
    if not any(line.strip().lower() == ".control" for line in lines):
        raise ValueError("noise bench has no .control section")
    if not any(re.match(r"^x\S*\s.*\slna_core\s*$", line, re.IGNORECASE) for line in lines):
        raise ValueError("noise bench instantiates no lna_core")

    # Put what signoff supplies after the title
    supplied = [
        f".temp {celsius:g}",
        f".param vdd={SUPPLY:g}",
        "* Transparent bench networks in place of the matching include",
        *[f".param {name}={value}" for name, value in TRANSPARENT.items()],
        pad_subcircuit(loss_db),
    ]
    return "\n".join([lines[0], *supplied, *lines[1:]]) + "\n"


def read_figures(text, names=FIGURES):
    # Take each figure from its one printed line
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise ValueError(f"{name} is not printed")
        if len(found) > 1:
            raise ValueError(f"{name} is printed {len(found)} times")
        if not NUMBER.fullmatch(found[0]):
            raise ValueError(f"{name} is not a number: {found[0]!r}")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {found[0]!r}")
        figures[name] = value
    return figures


def run_deck(deck, folder, program="ngspice"):
    # Run ngspice in the deck's folder and refuse any error
    if shutil.which(program) is None:
        raise RuntimeError(f"{program} is not on the path")
    print("running", program, "-b", deck)
    result = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): "
                           + "; ".join(errors[:5]))
    return output


@functools.lru_cache(maxsize=None)
def pad_reading(celsius):
    # Simulate the pad at one temperature
    folder = OUT / f"pad_{celsius:g}c"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "pad.sp"
    deck.write_text(build_deck(BENCH.read_text(), PAD_LOSS_DB, celsius))
    figures = read_figures(run_deck(deck, folder))
    print(f"pad {PAD_LOSS_DB:g} dB at {celsius:g} C:",
          ", ".join(f"{name} = {value:.4f}" for name, value in figures.items()),
          f"expected {expected_db(PAD_LOSS_DB, celsius):.4f}")
    return figures


# Expected readings
def test_expected_factor_at_85_c():
    value = expected_db(PAD_LOSS_DB, 85)
    print(f"3 dB pad at 85 C: {value:.4f} dB")
    assert value == pytest.approx(3.48, abs=0.005)


@pytest.mark.parametrize("offset, passes", [
    (0.049, True),
    (-0.049, True),
    (0.051, False),
    (-0.051, False),
])
def test_comparison_limit(offset, passes):
    expected = expected_db(PAD_LOSS_DB, 85)
    print(f"reading {expected + offset:.4f} against {expected:.4f}")
    assert within(expected + offset, expected) is passes


# Pad by both methods
@pytest.mark.parametrize("celsius", [-40, 85])
@pytest.mark.parametrize("name", FIGURES)
def test_pad_reads_its_loss(celsius, name):
    reading = pad_reading(celsius)[name]
    expected = expected_db(PAD_LOSS_DB, celsius)
    print(f"{name} at {celsius} C: {reading:.4f} dB against {expected:.4f} dB")
    assert within(reading, expected), f"{name} at {celsius} C is {reading:.4f} dB, expected {expected:.4f} dB"


@pytest.mark.parametrize("name", FIGURES)
def test_wrong_temperature_fails(name):
    reading = pad_reading(85)[name]
    wrong = expected_db(PAD_LOSS_DB, -40)
    print(f"{name} at 85 C: {reading:.4f} dB judged against the -40 C value {wrong:.4f} dB")
    assert not within(reading, wrong)


# Deck built from the bench
def test_deck_keeps_bench_control_section():
    bench = BENCH.read_text()
    control = bench[bench.index(".control"):bench.index(".endc")]
    deck = build_deck(bench, PAD_LOSS_DB, 27)
    print("control section of", BENCH, "found in the deck")
    assert control in deck
    assert deck.splitlines()[0] == bench.splitlines()[0]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("title\nxdut a b c d e 0 lna_core\n.end\n", "no .control"),
    ("title\n.control\nprint nf_db\n.endc\n.end\n", "no lna_core"),
], ids=["empty", "no-control", "no-core"])
def test_bench_without_its_parts_fails(text, message):
    print("building from a bench with", message)
    with pytest.raises(ValueError, match=message):
        build_deck(text, PAD_LOSS_DB, 27)


def test_missing_bench_fails(tmp_path):
    print("reading", tmp_path / "absent.sp")
    with pytest.raises(FileNotFoundError):
        build_deck((tmp_path / "absent.sp").read_text(), PAD_LOSS_DB, 27)


def test_missing_simulator_fails(tmp_path):
    deck = tmp_path / "pad.sp"
    deck.write_text(build_deck(BENCH.read_text(), PAD_LOSS_DB, 27))
    with pytest.raises(RuntimeError, match="not on the path"):
        run_deck(deck, tmp_path, program="ngspice-absent")


def test_simulator_error_fails(tmp_path):
    # Leave the pad out so that the instance has no subcircuit
    deck = tmp_path / "broken.sp"
    deck.write_text(BENCH.read_text())
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(deck, tmp_path)


# Reader of the printed figures
GOOD = "nf_db = 3.4816e+00\nnf_sp_db = 3.4801e+00\n"


def test_reader_takes_both_figures():
    figures = read_figures(GOOD)
    print(figures)
    assert figures == {"nf_db": 3.4816, "nf_sp_db": 3.4801}


@pytest.mark.parametrize("text, message", [
    ("nf_db = 3.4816e+00\n", "nf_sp_db is not printed"),
    ("nf_sp_db = 3.4801e+00\n", "nf_db is not printed"),
    ("nf_db = 3.48.16\nnf_sp_db = 3.4801e+00\n", "not a number"),
    ("nf_db = 3.4816e+00\nnf_sp_db = \n", "not a number"),
    ("nf_db = nan\nnf_sp_db = 3.4801e+00\n", "not a number"),
    ("nf_db = 1e999\nnf_sp_db = 3.4801e+00\n", "not finite"),
    (GOOD + "nf_db = 2.5500e+00\n", "printed 2 times"),
    ("nf_db = 2.5500e+00\n" + GOOD, "printed 2 times"),
], ids=["no-nf-sp", "no-nf", "garbled", "empty", "nan", "overflow", "twice-after", "twice-before"])
def test_reader_refuses_missing_or_garbled_figure(text, message):
    print("reading", repr(text))
    with pytest.raises(ValueError, match=message):
        read_figures(text)
