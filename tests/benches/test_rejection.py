# Supply rejection at 100 MHz against a hand value

import functools
import math
import re
from pathlib import Path

import pytest

from signoff_figures import CORNER, parse_number, read_signoff_figures, read_sizing_entry, run_signoff


ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "sizing" / "lna_sky130.tcl"
MATCHING = ROOT / "benches" / "match_sky130.spice"
OUT = ROOT / "build" / "tests" / "benches" / "rejection"

BENCH = "psrr"
FIGURE = "rej_100m_db"
FREQUENCY = 100e6
LOAD = 50.0
# Hold the hand value within 2 dB of the bench
# The nominal difference is 0.17 dB, and a factor of 2 in RF or CF moves the
# hand value by only 2.85 dB with the 20 pF CF that lew::decap draws, so a
# wider window would let such an error pass.
TOLERANCE_DB = 2.0


def within(value, reference, tolerance=TOLERANCE_DB):
    return abs(value - reference) <= tolerance


def hand_rejection_db(rf, cf, ld, cout, frequency=FREQUENCY, load=LOAD):
    # Hand value of the ripple over the load voltage
    # The ripple divides between RF and the node vload, where CF shunts the
    # branch of ld, cout and the load; the load then takes its share of the
    # branch voltage. RD, the bias network and the M2 drain are left out,
    # being hundreds of ohms or more beside the 5.7 ohm of ld.
    #   branch = j w ld + 1 / (j w cout) + load
    #   node   = (1 / (j w cf)) parallel branch
    #   ratio  = node / (rf + node) * load / branch
    #   rejection = -20 log10 |ratio|
    omega = 2 * math.pi * frequency
    branch = 1j * omega * ld + 1 / (1j * omega * cout) + load
    shunt = 1 / (1j * omega * cf)
    node = shunt * branch / (shunt + branch)
    ratio = node / (rf + node) * load / branch
    return -20 * math.log10(abs(ratio))


def filter_values(sizing_text, matching_text):
    # Read RF and CF from the sizing file
    # The schematic's CF is the array that lew::decap draws, which reaches the
    # entry's farads within a grid step of its side, so the value asked for
    # stands in for it.
    rf_entry = read_sizing_entry(sizing_text, "rf")
    cf_entry = read_sizing_entry(sizing_text, "cf")
    values = {}
    for entry, key, what in ((rf_entry, "ohms", "rf"), (cf_entry, "farads", "cf")):
        if key not in entry:
            raise ValueError(f"sizing entry {what} has no {key}")
    values["rf"] = parse_number(rf_entry["ohms"], "rf ohms")
    values["cf"] = parse_number(cf_entry["farads"], "cf farads")

    # Read ld and cout from the matching include
    for name in ("ld", "cout"):
        found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", matching_text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"matching include sets {name} {len(found)} times, expected 1")
        values[name] = parse_number(found[0], name)
    return values


@functools.lru_cache(maxsize=None)
def simulated():
    output, _ = run_signoff(BENCH, OUT / "signoff")
    return read_signoff_figures(output, BENCH, CORNER, [FIGURE])[FIGURE]


@functools.lru_cache(maxsize=None)
def design_values():
    values = filter_values(SIZING.read_text(), MATCHING.read_text())
    print("filter at tt:", ", ".join(f"{name} {value:.5g}" for name, value in values.items()))
    return values


# Hand value against the bench
def test_hand_value_matches_bench():
    bench = simulated()
    hand = hand_rejection_db(**design_values())
    print(f"{FIGURE}: bench {bench:.3f} dB, hand {hand:.3f} dB")
    assert within(hand, bench)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("element", ["rf", "cf", "cout"])
def test_factor_of_two_is_caught(element, factor):
    bench = simulated()
    values = dict(design_values())
    values[element] *= factor
    hand = hand_rejection_db(**values)
    print(f"{element} times {factor:g}: hand {hand:.3f} dB, bench {bench:.3f} dB, apart {hand - bench:+.3f} dB")
    assert not within(hand, bench)


def test_hand_value_of_known_filter():
    # Check the formula on a 1 kohm, 1 nF filter and a 10 fF output capacitor
    # The 10 fF branch barely loads vload, so the two stages multiply.
    omega = 2 * math.pi * FREQUENCY
    low_pass = abs(1 / (1 + 1j * omega * 1e3 * 1e-9))
    output = abs(LOAD / (LOAD + 1 / (1j * omega * 1e-14)))
    expected = -20 * math.log10(low_pass * output)
    value = hand_rejection_db(rf=1e3, cf=1e-9, ld=1e-15, cout=1e-14)
    print(f"known filter: {value:.4f} dB against {expected:.4f} dB")
    assert value == pytest.approx(expected, abs=0.001)


def test_missing_netlist_fails(tmp_path):
    print("running against", tmp_path / "lna_core.spice")
    with pytest.raises(RuntimeError, match="missing"):
        run_signoff(BENCH, tmp_path / "signoff", tmp_path / "lna_core.spice")


# Comparison limits
@pytest.mark.parametrize("offset, passes", [
    (1.99, True), (-1.99, True), (2.01, False), (-2.01, False),
])
def test_comparison_limit(offset, passes):
    print(f"hand value off by {offset} dB")
    assert within(42.0 + offset, 42.0) is passes


# Readers
SIZING_CASE = """\
rf {model sky130_fd_pr__res_high_po width 5.73e-06 length 5.15e-07 ohms 101.93}
cf {model sky130_fd_pr__cap_mim_m3_1 width 3e-05 length 3e-05 count 12 farads 2e-11}
"""
MATCHING_CASE = ".param ld = 9.03781e-09\n.param cout = 4.2998e-13\n"


def test_reader_takes_filter_values():
    values = filter_values(SIZING_CASE, MATCHING_CASE)
    print(values)
    assert values["rf"] == 101.93
    assert values["cf"] == 2e-11
    assert values["ld"] == 9.03781e-09
    assert values["cout"] == 4.2998e-13


@pytest.mark.parametrize("sizing, matching, message", [
    (SIZING_CASE.splitlines()[1], MATCHING_CASE, "0 entries rf"),
    (SIZING_CASE.replace("ohms 101.93", "101.93"), MATCHING_CASE, "odd word count"),
    (SIZING_CASE.replace("ohms", "farads"), MATCHING_CASE, "no ohms"),
    (SIZING_CASE.replace("farads 2e-11", "farads 2e-11F"), MATCHING_CASE, "cf farads is not a number"),
    (SIZING_CASE.replace(" farads 2e-11", ""), MATCHING_CASE, "cf has no farads"),
    (SIZING_CASE, MATCHING_CASE.splitlines()[0], "sets cout 0 times"),
    (SIZING_CASE, MATCHING_CASE + ".param cout = 1e-12\n", "sets cout 2 times"),
    (SIZING_CASE, MATCHING_CASE.replace("9.03781e-09", "9.03781e-09nH"), "ld is not a number"),
], ids=["no-rf", "odd-words", "no-ohms", "cf-suffix", "no-farads", "no-cout", "two-cout", "unit-suffix"])
def test_reader_refuses_missing_or_garbled_value(sizing, matching, message):
    print("reading", repr(sizing), repr(matching))
    with pytest.raises(ValueError, match=message):
        filter_values(sizing, matching)


SIGNOFF_LINE = "psrr tt: vg1_v=0.82451, rej_100m_db=42.244, rej_2g44_db=35.081\n"


def test_signoff_reader_takes_figure():
    value = read_signoff_figures(SIGNOFF_LINE, BENCH, CORNER, [FIGURE])[FIGURE]
    print(FIGURE, value)
    assert value == 42.244


@pytest.mark.parametrize("text, message", [
    (SIGNOFF_LINE.replace("rej_100m_db=42.244, ", ""), "no rej_100m_db"),
    (SIGNOFF_LINE.replace("42.244", "42,244"), "unparsed item"),
    (SIGNOFF_LINE.replace("42.244", "4e2.2"), "not a number"),
    ("", "0 lines"),
], ids=["missing", "comma", "garbled", "no-line"])
def test_signoff_reader_refuses_missing_or_garbled_figure(text, message):
    print("reading", repr(text))
    with pytest.raises(ValueError, match=message):
        read_signoff_figures(text, BENCH, CORNER, [FIGURE])
