# Halved CS fingers study tests

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest


ROOT = Path(__file__).resolve().parents[2]
STUDIES = ROOT / "studies"
SCRIPT = STUDIES / "cs_fingers_halved.sh"
sys.path.insert(0, str(STUDIES))

import decks  # noqa: E402
import halved_match  # noqa: E402
from halved_match import StudyError  # noqa: E402


HEADER = "row,where,value,unit,netlist\n"
GOOD_ROWS = {
    "ga": "ga,{where},9.1629390,dB,layout\n",
    "nf": "nf,{where},5.3881,dB,layout\n",
    "s11": "s11,{where},-0.6081,dB,layout\n",
}
OTHER_ROWS = "k,{where},3.1,,layout\ngate_bias_sp,{where},0.81,V,layout\n"

INCLUDE = """* Bench matching networks, SKY130
.param ls = 5e-10
.param lin = 5.72426e-09
.param cin = 3.58513e-13
.param cblock = 3.58513e-11
.param ld = 8.21176e-09
.param cout = 4.20863e-13
"""

CONFIG = """include = "signoff/limits.toml"
[[spec]]
name = "ga_datasheet"
figure = "sp.ga_db"
min = 15.0
"""
LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "ga"
figure = "sp.ga_db"
min = 10

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 3.5

[[spec]]
name = "s11"
figure = "sp.s11_db"
max = -10
"""


def values_text(where="ss", rows=None, others=True):
    rows = GOOD_ROWS if rows is None else rows
    text = HEADER + "".join(row.format(where=where) for row in rows.values())
    return text + (OTHER_ROWS.format(where=where) if others else "")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_tree(tree, config=CONFIG, limits=LIMITS):
    write(tree / "signoff" / "lna_core_sky130.toml", config)
    write(tree / "signoff" / "limits.toml", limits)
    return tree


# Kit refusal
@pytest.mark.parametrize("arguments, fragment", [
    (["ihp"], "KIT=ihp has no study"),
    (["nokit"], "unknown kit 'nokit'"),
    ([], "unknown kit ''"),
])
def test_script_refuses_other_kits(arguments, fragment):
    result = subprocess.run(["bash", str(SCRIPT), *arguments], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert fragment in result.stderr
    assert "copying" not in result.stdout


# Figures of one run
def test_figures_are_read(tmp_path):
    path = write(tmp_path / "values.csv", values_text())
    assert halved_match.read_figures(path, "ss") == {"ga": 9.162939, "nf": 5.3881, "s11": -0.6081}


def test_crossing_figures_are_read_at_their_point(tmp_path):
    case = halved_match.case_named("crossing")
    assert case.where() == "ss temp=-40.0"
    assert case.at() == "temp=-40"
    path = write(tmp_path / "values.csv", values_text(case.where()))
    assert halved_match.read_figures(path, case.where())["ga"] == 9.162939


@pytest.mark.parametrize("change, fragment", [
    (lambda text: text.replace("9.1629390", "abc"), "not a number"),
    (lambda text: text.replace("9.1629390", "9.16.2"), "not a number"),
    (lambda text: text.replace("9.1629390", "nan"), "not a number"),
    (lambda text: text.replace("9.1629390", ""), "not a number"),
    (lambda text: text.replace("9.1629390", "1e999"), "not finite"),
    (lambda text: text.replace("ga,ss,9.1629390,dB,layout", "ga,ss,9.16"), "garbled"),
    (lambda text: text + "ga,ss,9.2,dB,layout\n", "a second time"),
    (lambda text: text.replace("ga,ss,", "ga,tt,"), "at tt, not at ss"),
    (lambda text: text.replace("9.1629390,dB", "9.1629390,"), "not in dB"),
    (lambda text: text.replace("9.1629390,dB,layout", "9.1629390,dB,schematic"), "not the layout"),
    (lambda text: text.replace(HEADER, ""), "header"),
    (lambda text: "", "header"),
])
def test_garbled_figure_fails(tmp_path, change, fragment):
    path = write(tmp_path / "values.csv", change(values_text()))
    with pytest.raises(StudyError, match=fragment):
        halved_match.read_figures(path, "ss")


@pytest.mark.parametrize("missing", sorted(GOOD_ROWS))
def test_missing_figure_fails(tmp_path, missing):
    rows = {name: row for name, row in GOOD_ROWS.items() if name != missing}
    path = write(tmp_path / "values.csv", values_text(rows=rows))
    with pytest.raises(StudyError, match=f"gives no {missing} at ss"):
        halved_match.read_figures(path, "ss")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(StudyError, match="left no figures"):
        halved_match.read_figures(tmp_path / "values.csv", "ss")


@pytest.mark.parametrize("text, status", [
    (values_text("tt"), 0),
    (values_text("tt").replace("9.1629390", "abc"), 1),
    (values_text("ss"), 1),
])
def test_figures_command_status(tmp_path, capsys, text, status):
    path = write(tmp_path / "values.csv", text)
    assert halved_match.main(["figures", str(path), "committed_tt"]) == status
    output = capsys.readouterr()
    print(output.out + output.err)
    if status == 0:
        assert "GA 9.163 dB, S11 -0.608 dB, NF 5.388 dB" in output.out


# Bench networks
def test_networks_are_read(tmp_path):
    path = write(tmp_path / "match.spice", INCLUDE)
    values = halved_match.read_networks(path)
    assert values == {"lin": 5.72426e-09, "cin": 3.58513e-13, "ld": 8.21176e-09, "cout": 4.20863e-13}


@pytest.mark.parametrize("change, fragment", [
    (lambda text: text.replace(".param cout = 4.20863e-13\n", ""), "cout 0 times"),
    (lambda text: text + ".param lin = 6e-09\n", "lin 2 times"),
    (lambda text: text.replace("8.21176e-09", "8.2n"), "not a number"),
    (lambda text: text.replace("8.21176e-09", "-8.21176e-09"), "not a positive value"),
    (lambda text: text.replace("8.21176e-09", "0"), "not a positive value"),
])
def test_garbled_networks_fail(tmp_path, change, fragment):
    path = write(tmp_path / "match.spice", change(INCLUDE))
    with pytest.raises(StudyError, match=fragment):
        halved_match.read_networks(path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        halved_match.read_networks(tmp_path / "match.spice")


# Limits and corners from the configuration
def test_limits_are_read(tmp_path):
    tree = write_tree(tmp_path)
    assert halved_match.read_limits(tree) == {
        "ga_datasheet": (15.0, None), "ga": (10, None), "nf": (None, 3.5), "s11": (None, -10)}


def test_project_limits_are_read():
    limits = halved_match.read_limits(ROOT)
    print(limits)
    assert set(limits) == set(halved_match.LIMIT_ROWS)


@pytest.mark.parametrize("change, fragment", [
    (lambda text: text.replace('name = "nf"', 'name = "nf_other"'), "no row nf"),
    (lambda text: text.replace("max = 3.5", ""), "row nf of .* has no limit"),
    (lambda text: text.replace("max = 3.5", 'max = "3.5"'), "not a number"),
    (lambda text: text + '[[spec]]\nname = "ga"\nmin = 11\n', "row ga twice"),
    (lambda text: text.replace("[[spec]]", "[[spec]", 1), "cannot read"),
])
def test_bad_limits_fail(tmp_path, change, fragment):
    tree = write_tree(tmp_path, limits=change(LIMITS))
    with pytest.raises(StudyError, match=fragment):
        halved_match.read_limits(tree)


def test_missing_included_limits_fail(tmp_path):
    tree = write_tree(tmp_path)
    (tree / "signoff" / "limits.toml").unlink()
    with pytest.raises(StudyError, match="not found"):
        halved_match.read_limits(tree)


def test_corner_is_read(tmp_path):
    tree = write_tree(tmp_path)
    assert halved_match.read_corner(tree, "ss") == decks.Condition("ss", "ss", "high", 1.62, 85.0)
    assert halved_match.read_corner(tree, "tt").passives == "nom"


@pytest.mark.parametrize("change, fragment", [
    (lambda text: text.replace('name = "ss"', 'name = "slow"'), "corner ss 0 times"),
    (lambda text: text + '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.6\ntemp = 85\n', "corner ss 2 times"),
    (lambda text: text.replace("vdd = 1.62\n", ""), "incomplete"),
])
def test_bad_corner_fails(tmp_path, change, fragment):
    tree = write_tree(tmp_path, limits=change(LIMITS))
    with pytest.raises(StudyError, match=fragment):
        halved_match.read_corner(tree, "ss")


# Rows the halved core fails, either side of and at each limit
LIMITS_READ = {"ga": (10, None), "ga_datasheet": (15.0, None), "s11": (None, -10), "nf": (None, 3.5)}


@pytest.mark.parametrize("ga, s11, nf, failed", [
    (9.999, -15.0, 2.0, ["ga", "ga_datasheet"]),
    (10.001, -15.0, 2.0, ["ga_datasheet"]),
    (14.999, -15.0, 2.0, ["ga_datasheet"]),
    (15.001, -15.0, 2.0, []),
    (17.0, -9.999, 2.0, ["s11"]),
    (17.0, -10.001, 2.0, []),
    (17.0, -15.0, 3.501, ["nf"]),
    (17.0, -15.0, 3.499, []),
    (9.0, -0.6, 5.4, ["ga", "ga_datasheet", "s11", "nf"]),
    (10.0, -10.0, 3.5, ["ga_datasheet"]),
    (15.0, -10.0, 3.5, []),
])
def test_failed_rows(ga, s11, nf, failed):
    assert halved_match.failed_rows({"ga": ga, "s11": s11, "nf": nf}, LIMITS_READ) == failed


# Characterisation deck moved to ss
def fake_match(deck):
    return SimpleNamespace(
        KITS={"sky130": {"title": "SKY130", "models": [".lib kit.lib tt"], "supply": 1.8}},
        characterisation_deck=lambda kit, netlist, degeneration, result: deck)


FAKE_DECK = "Core two-port, SKY130, tt\n.lib kit.lib tt\n.temp 27\nvsupply vdd 0 dc 1.8\n.end\n"


def test_deck_is_moved_to_ss(tmp_path):
    tree = write_tree(tmp_path)
    condition = halved_match.read_corner(tree, "ss")
    match = halved_match.load_match(ROOT)
    text = match.characterisation_deck("sky130", Path("core.spice"), 5e-10, "core_sp.txt")
    deck = halved_match.corner_deck(match, condition, Path("core.spice"), 5e-10, "core_sp.txt").splitlines()
    assert deck[0].endswith("SKY130, ss, 1.62 V, 85 C, passives high")
    assert ".temp 85" in deck and ".temp 27" not in deck
    assert "vsupply vdd 0 dc 1.62" in deck and "vsupply vdd 0 dc 1.8" not in deck
    assert not any("sky130.lib.spice" in line for line in deck)
    assert any(line.endswith("parameters_fet_ss.spice") for line in deck)
    assert any(line.endswith("res_high__cap_high.spice") for line in deck)

    # Keep the two-port itself
    body = text.splitlines()[text.splitlines().index(".include core.spice"):]
    assert deck[deck.index(".include core.spice"):] == body[:1] + ["vsupply vdd 0 dc 1.62"] + body[2:]


@pytest.mark.parametrize("deck, fragment", [
    (FAKE_DECK.replace(".temp 27\n", ""), "'.temp 27' 0 times"),
    (FAKE_DECK.replace(".temp 27\n", ".temp 27\n.temp 27\n"), "'.temp 27' 2 times"),
    (FAKE_DECK.replace("dc 1.8", "dc 1.80"), "vsupply vdd 0 dc 1.8' 0 times"),
    (FAKE_DECK.replace(".lib kit.lib tt\n", ""), "kit.lib tt' 0 times"),
    (FAKE_DECK.replace("SKY130, tt", "SKY130"), "does not name tt"),
])
def test_deck_that_cannot_be_moved_fails(tmp_path, deck, fragment):
    condition = halved_match.read_corner(write_tree(tmp_path), "ss")
    with pytest.raises(StudyError, match=fragment):
        halved_match.corner_deck(fake_match(deck), condition, Path("core.spice"), 5e-10, "core_sp.txt")


# Table of both cores
def write_work(work):
    write_tree(work / "whole" / "tree")
    for core in halved_match.CORES:
        for case in halved_match.CASES:
            text = values_text(case.where())
            if core == "whole":
                text = text.replace("9.1629390", "16.4230396").replace("-0.6081", "-13.7839")
            write(work / core / "sims" / case.name / "spec" / "values.csv", text)
        for name in halved_match.NETWORK_SETS:
            write(work / core / "networks" / f"{name}.spice", INCLUDE)


def test_table_holds_every_case(tmp_path):
    write_work(tmp_path)
    text = halved_match.table(tmp_path)
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| 1 ") or line.startswith("| 2 ")
            or line.startswith("| 3 ")]
    assert len(rows) == len(halved_match.CASES)
    assert "| 3 | committed bench networks | ss, 1.62 V, -40 C, passives high | 9.16 | 16.42 | -0.61 | -13.78 " \
        "| 5.39 | 5.39 | spec:ga, spec:ga_datasheet, spec:s11, spec:nf |" in text
    assert "| halved core, matched at ss | 5.724 | 0.3585 | 8.212 | 0.4209 |" in text


@pytest.mark.parametrize("core, case", [("halved", "crossing"), ("whole", "matched_ss")])
def test_table_with_a_run_missing_fails(tmp_path, core, case):
    write_work(tmp_path)
    (tmp_path / core / "sims" / case / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="left no figures"):
        halved_match.table(tmp_path)


def test_table_with_garbled_figure_fails(tmp_path):
    write_work(tmp_path)
    path = tmp_path / "halved" / "sims" / "matched_tt" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("5.3881", "5.38x"))
    assert halved_match.main(["table", str(tmp_path)]) == 1
    assert not (tmp_path / "table.md").exists()


def test_table_with_unequal_committed_networks_fails(tmp_path):
    write_work(tmp_path)
    write(tmp_path / "halved" / "networks" / "committed.spice", INCLUDE.replace("5.72426e-09", "5.7e-09"))
    with pytest.raises(StudyError, match="different committed"):
        halved_match.table(tmp_path)
