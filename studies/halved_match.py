# Halved CS fingers study

import argparse
import csv
import importlib.util
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import decks
from decks import Condition, StudyError


PROGRAM = "halved"
CONFIG = "signoff/lna_core_sky130.toml"
CORES = ("halved", "whole")
HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURES = {"ga": "GA", "s11": "S11", "nf": "NF"}
NETWORK_NAMES = ("lin", "cin", "ld", "cout")
NETWORK_SCALES = {"lin": ("nH", 1e9), "cin": ("pF", 1e12), "ld": ("nH", 1e9), "cout": ("pF", 1e12)}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)

# Judged rows and their figures
LIMIT_ROWS = {"ga": "ga", "ga_datasheet": "ga", "s11": "s11", "nf": "nf"}

# Slow, cold, low-supply crossing
CROSSING_CORNER = "ss"
CROSSING_CELSIUS = -40.0


@dataclass(frozen=True)
class Case:
    name: str
    run: int
    networks: str
    corner: str
    celsius: float | None = None

    def where(self):
        # Name as signoff's values file does
        if self.celsius is None:
            return self.corner
        return f"{self.corner} temp={self.celsius:.1f}"

    def at(self):
        if self.celsius is None:
            return "-"
        return f"temp={self.celsius:g}"


# Cases, committed networks first
CASES = (
    Case("committed_tt", 1, "committed", "tt"),
    Case("committed_ss", 1, "committed", "ss"),
    Case("committed_ff", 1, "committed", "ff"),
    Case("crossing", 3, "committed", CROSSING_CORNER, CROSSING_CELSIUS),
    Case("matched_tt", 2, "matched_tt", "tt"),
    Case("matched_ss", 2, "matched_ss", "ss"),
)
NETWORK_SETS = {
    "committed": "committed bench networks",
    "matched_tt": "matched at tt",
    "matched_ss": "matched at ss",
}


def case_named(name):
    for case in CASES:
        if case.name == name:
            return case
    raise StudyError(f"unknown case {name} (known: {', '.join(case.name for case in CASES)})")


def read_configuration(tree):
    # Read the configuration and its includes
    path = Path(tree) / CONFIG
    merged = {"corner": [], "spec": []}
    pending = [path]
    while pending:
        current = pending.pop(0)
        if not current.is_file():
            raise StudyError(f"sign-off configuration not found: {current}")
        try:
            data = tomllib.loads(current.read_text())
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise StudyError(f"cannot read {current}: {error}")
        for key in merged:
            merged[key] += data.get(key, [])
        included = data.get("include", [])
        pending += [Path(tree) / name for name in ([included] if isinstance(included, str) else included)]
    return merged


def read_corner(tree, name):
    # Build one corner's condition
    corners = [corner for corner in read_configuration(tree)["corner"] if corner.get("name") == name]
    if len(corners) != 1:
        raise StudyError(f"{CONFIG} defines corner {name} {len(corners)} times, not once")
    corner = corners[0]
    try:
        return Condition(name, corner["process"], corner.get("res", "nom"),
                         float(corner["vdd"]), float(corner["temp"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"corner {name} of {CONFIG} is incomplete: {error}")


def read_limits(tree):
    # Read the judged rows' bounds
    limits = {}
    for row in read_configuration(tree)["spec"]:
        name = row.get("name")
        if name not in LIMIT_ROWS:
            continue
        if name in limits:
            raise StudyError(f"{CONFIG} gives row {name} twice")
        bounds = (row.get("min"), row.get("max"))
        if all(bound is None for bound in bounds):
            raise StudyError(f"row {name} of {CONFIG} has no limit")
        for bound in bounds:
            if bound is not None and not (isinstance(bound, (int, float)) and math.isfinite(bound)):
                raise StudyError(f"row {name} of {CONFIG} has the limit {bound!r}, not a number")
        limits[name] = bounds
    for name in LIMIT_ROWS:
        if name not in limits:
            raise StudyError(f"{CONFIG} has no row {name}")
    return limits


def failed_rows(figures, limits):
    # List the broken rows
    failed = []
    for name in LIMIT_ROWS:
        least, most = limits[name]
        value = figures[LIMIT_ROWS[name]]
        if (least is not None and value < least) or (most is not None and value > most):
            failed.append(name)
    return failed


def read_figures(path, where):
    # Read one run's GA, S11 and NF
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} not found, so the run left no figures")
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise StudyError(f"cannot read {path}: {error}")
    if not rows or rows[0] != HEADER:
        raise StudyError(f"{path} does not begin with the header {','.join(HEADER)}")
    figures = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise StudyError(f"{path} line {number} is garbled: {','.join(row)}")
        name, place, value, unit, netlist = row
        if name not in FIGURES:
            continue
        if place != where:
            raise StudyError(f"{path} line {number} gives {name} at {place}, not at {where}")
        if netlist != "layout":
            raise StudyError(f"{path} line {number} reads {name} on the {netlist} netlist, not the layout")
        if unit != "dB":
            raise StudyError(f"{path} line {number} gives {name} in {unit!r}, not in dB")
        if name in figures:
            raise StudyError(f"{path} line {number} gives {name} a second time")
        if not decks.NUMBER.fullmatch(value):
            raise StudyError(f"{path} line {number} gives {name} = {value!r}, not a number")
        figure = float(value)
        if not math.isfinite(figure):
            raise StudyError(f"{path} line {number} gives {name} = {value}, not finite")
        figures[name] = figure
    for name in FIGURES:
        if name not in figures:
            raise StudyError(f"{path} gives no {name} at {where}")
    return figures


def read_networks(path):
    # Read one include's networks
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"bench matching include not found: {path}")
    found = {}
    for name, value in PARAMETER.findall(path.read_text()):
        found.setdefault(name, []).append(value)
    values = {}
    for name in NETWORK_NAMES:
        given = found.get(name, [])
        if len(given) != 1:
            raise StudyError(f"{path} gives {name} {len(given)} times, not once")
        if not decks.NUMBER.fullmatch(given[0]):
            raise StudyError(f"{path} gives {name} = {given[0]!r}, not a number")
        value = float(given[0])
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"{path} gives {name} = {given[0]}, not a positive value")
        values[name] = value
    return values


def load_match(tree):
    # Import the copy's match.py
    path = Path(tree) / "benches" / "match.py"
    if not path.is_file():
        raise StudyError(f"matching generator not found: {path}")
    spec = importlib.util.spec_from_file_location("match", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def swap_once(lines, old, new, source):
    # Swap a line standing once
    places = [index for index, line in enumerate(lines) if line == old]
    if len(places) != 1:
        raise StudyError(f"{source} holds {old!r} {len(places)} times, not once, "
                         "so its deck cannot be moved to another corner")
    index = places[0]
    return lines[:index] + new + lines[index + 1:]


def corner_deck(match, condition, netlist, degeneration, result):
    # Move match.py's two-port deck from tt to another corner
    #
    # characterisation_deck takes its models and supply from the tt entry of
    # KITS and writes a fixed .temp 27, so those lines are swapped for the
    # corner's own, and each must stand once for the swap to hold.
    settings = match.KITS[decks.KIT]
    source = "match.py's characterisation deck"
    lines = match.characterisation_deck(decks.KIT, netlist, degeneration, result).splitlines()
    if not lines or not lines[0].endswith(", tt"):
        raise StudyError(f"{source} does not name tt in its title line")
    lines[0] = lines[0][:-len("tt")] + describe(condition)
    models = settings["models"]
    lines = swap_once(lines, models[0], decks.deck_header(condition, False), source)
    for model in models[1:]:
        lines = swap_once(lines, model, [], source)
    lines = swap_once(lines, ".temp 27", [], source)
    lines = swap_once(lines, f"vsupply vdd 0 dc {settings['supply']}",
                      [f"vsupply vdd 0 dc {condition.supply:g}"], source)
    return "\n".join(lines) + "\n"


def describe(condition):
    return (f"{condition.corner}, {condition.supply:g} V, {condition.celsius:g} C, "
            f"passives {condition.passives}")


def match_at_corner(tree, netlist, output, work, corner):
    # Match networks at a corner
    match = load_match(tree)
    condition = read_corner(tree, corner)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"netlist not found: {netlist}")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        degeneration = match.read_bench_inductance(Path(tree) / "sizing" / f"lna_{decks.KIT}.tcl")
        deck = work / f"core_sp_{corner}.sp"
        result = f"core_sp_{corner}.txt"
        deck.write_text(corner_deck(match, condition, netlist, degeneration, result))
        match.run_ngspice(deck, work, decks.KIT)
        values = match.match(match.read_result(work / result))
        text = match.include_text(decks.KIT, values, degeneration, "extracted")
    except match.MatchError as error:
        raise StudyError(f"matching at {corner} failed: {error}")

    # Name the corner in the header
    old = "netlist at tt."
    if text.count(old) != 1:
        raise StudyError(f"the include that match.py writes does not name tt once: {old!r}")
    Path(output).write_text(text.replace(old, f"netlist at {describe(condition)}."))
    for name in NETWORK_NAMES:
        print(f"{PROGRAM}: {name} = {values[name]:.6g}")
    print(f"{PROGRAM}: wrote {output}")


def network_row(title, values):
    cells = [f"{values[name] * NETWORK_SCALES[name][1]:.4g}" for name in NETWORK_NAMES]
    return f"| {title} | " + " | ".join(cells) + " |"


def table(work):
    # Gather both cores' runs
    work = Path(work)
    tree = work / "whole" / "tree"
    limits = read_limits(tree)
    corners = {case.corner: read_corner(tree, case.corner) for case in CASES}
    figures = {}
    for core in CORES:
        for case in CASES:
            path = work / core / "sims" / case.name / "spec" / "values.csv"
            figures[core, case.name] = read_figures(path, case.where())
    networks = {}
    for core in CORES:
        for name in NETWORK_SETS:
            networks[core, name] = read_networks(work / core / "networks" / f"{name}.spice")
    if networks["halved", "committed"] != networks["whole", "committed"]:
        raise StudyError("the two copies hold different committed bench networks")

    # Lay out the figures
    heading = ["Run", "Case", "Corner"]
    for label in FIGURES.values():
        heading += [f"{label} halved (dB)", f"{label} whole (dB)"]
    heading.append("Rows the halved core fails")
    lines = [
        "# Halved CS fingers on SKY130",
        "",
        "The halved core is the committed tree with the fault cs_fingers_halved applied, so M1 keeps 52 "
        "of its 104 fingers. The whole core is the committed tree alone. Every figure is read after "
        "extraction, and each core's matched networks are matched to that core.",
        "",
        "| " + " | ".join(heading) + " |",
        "|" + "---|" * len(heading),
    ]
    for run in (1, 2, 3):
        for case in [case for case in CASES if case.run == run]:
            condition = corners[case.corner]
            if case.celsius is not None:
                condition = Condition(case.name, condition.corner, condition.passives,
                                      condition.supply, case.celsius)
            cells = [str(run), NETWORK_SETS[case.networks], describe(condition)]
            for name in FIGURES:
                cells += [f"{figures[core, case.name][name]:.2f}" for core in CORES]
            failed = failed_rows(figures["halved", case.name], limits)
            cells.append(", ".join(f"spec:{name}" for name in failed) or "none")
            lines.append("| " + " | ".join(cells) + " |")

    # List limits and networks
    lines += ["", "| Row | Least | Most |", "|---|---|---|"]
    for name in LIMIT_ROWS:
        least, most = limits[name]
        shown = ["" if bound is None else f"{bound:g}" for bound in (least, most)]
        lines.append(f"| spec:{name} | {shown[0]} | {shown[1]} |")
    units = [f"{name} ({NETWORK_SCALES[name][0]})" for name in NETWORK_NAMES]
    lines += ["", "| Networks | " + " | ".join(units) + " |", "|---|---|---|---|---|"]
    lines.append(network_row(NETWORK_SETS["committed"], networks["whole", "committed"]))
    for core in CORES:
        for name in ("matched_tt", "matched_ss"):
            lines.append(network_row(f"{core} core, {NETWORK_SETS[name]}", networks[core, name]))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan", help="list the cases as: name corner at networks")
    matching = commands.add_parser("match", help="match the bench networks at a sign-off corner")
    matching.add_argument("tree", type=Path)
    matching.add_argument("netlist", type=Path)
    matching.add_argument("output", type=Path)
    matching.add_argument("--corner", default="ss")
    matching.add_argument("--work", type=Path, required=True)
    figures = commands.add_parser("figures", help="read GA, S11 and NF of one case")
    figures.add_argument("values", type=Path)
    figures.add_argument("case")
    tabling = commands.add_parser("table", help="write the table of both cores")
    tabling.add_argument("work", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "plan":
            for case in CASES:
                print(case.name, case.corner, case.at(), case.networks)
        elif arguments.command == "match":
            match_at_corner(arguments.tree, arguments.netlist, arguments.output, arguments.work,
                            arguments.corner)
        elif arguments.command == "figures":
            case = case_named(arguments.case)
            values = read_figures(arguments.values, case.where())
            print(", ".join(f"{FIGURES[name]} {values[name]:.3f} dB" for name in FIGURES))
        else:
            text = table(arguments.work)
            print(text, end="")
            (arguments.work / "table.md").write_text(text)
            print(f"{PROGRAM}: wrote {arguments.work / 'table.md'}")
        return 0
    except StudyError as error:
        print(f"{PROGRAM}: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
