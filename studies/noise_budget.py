# Noise budget of the SKY130 core

import argparse
import json
import math
import re
import sys
from pathlib import Path

import decks
from decks import CONDITIONS, Run, StudyError


PROGRAM = "noisebudget"
FREQUENCY = 2.44e9
SUM_TOLERANCE = 0.005
GENERATORS = "generators.txt"
PREFIXES = ("onoise_", "onoise.")
TOTAL = "onoise_spectrum"
CORE = "xdut"
SP_COPY = "xdut_sp"
SP_COPY_ROW = "core copy of the .sp analysis"
WIRING = "wiring"
FIXED_ROWS = ("M1", "M2", "M3", "dummy", "R1", "R2", "RB1", "RB2", "RD", "RF", WIRING)

# Columns: name, condition, netlist, restored copy
COLUMNS = (
    ("tt_schematic", "tt", "schematic", False),
    ("tt_extracted", "tt", "extracted", False),
    ("ss_schematic", "ss", "schematic", False),
    ("ss_extracted", "ss", "extracted", False),
    ("ss_extracted_restored", "ss", "extracted", True),
)
NOISE_LINE = re.compile(r"^(\s*noise\s+v\(port_out\)\s+vsource\s+lin\s+1\s+\S+\s+\S+)\s*$", re.IGNORECASE)


def summary_edit(body):
    # Ask .noise for its summary and write every generator to a file
    #
    # A points-per-summary of 1 makes ngspice keep each generator's output
    # noise density beside the total in the noise1 plot.
    found = [index for index, line in enumerate(body) if NOISE_LINE.match(line)]
    if len(found) != 1:
        raise StudyError(f"the noise bench holds {len(found)} single-point .noise lines on port_out, not 1")
    index = found[0]
    after = [number for number, line in enumerate(body)
             if number > index and line.strip().lower() == "setplot noise1"]
    if not after:
        raise StudyError("the noise bench does not select the noise1 plot after .noise")
    edited = list(body)
    edited[index] = NOISE_LINE.match(body[index]).group(1) + " 1"
    edited.insert(after[0] + 1, f"print all > {GENERATORS}")
    return edited


def instance_map(core):
    # Name the contributor of each element of the core
    roles, others = decks.resistor_roles(core)
    contributors = {}
    for role, chains in roles.items():
        if not chains:
            raise StudyError(f"{core.path}: no kit resistor joins {' and '.join(decks.ROLES[role])}, "
                             f"so {role} is not found")
        if len(chains) > 1:
            raise StudyError(f"{core.path}: {len(chains)} kit resistors join "
                             f"{' and '.join(decks.ROLES[role])}, so {role} is not one resistor")
        for name in chains[0]:
            contributors[name] = role
    for names in others:
        for name in names:
            contributors[name] = " + ".join(piece.upper() for piece in names)

    # Map transistors by gate, extraction resistors by net
    for element in core.elements:
        if element.name in contributors:
            continue
        kind = element.name[0]
        transistor = (kind == "x" and "fet" in element.model) or kind == "m"
        if transistor and len(element.nodes) >= 2:
            gate = decks.net_of(element.nodes[1])
            contributors[element.name] = decks.GATES.get(gate, element.name.upper())
        elif kind == "r" and len(element.nodes) == 2 and \
                decks.net_of(element.nodes[0]) == decks.net_of(element.nodes[1]):
            contributors[element.name] = WIRING
        else:
            contributors[element.name] = element.name.upper()
    return contributors


def read_generators(path):
    # Read the noise1 vectors as name and density
    if not path.is_file():
        raise StudyError(f"the generator list {path} is missing")
    densities = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not found or not decks.NUMBER.fullmatch(found.group(2)):
            raise StudyError(f"{path} line {number}: cannot read {line.strip()!r}")
        value = float(found.group(2))
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"{path} line {number}: {found.group(1)} = {found.group(2)} is no density")
        if found.group(1) in densities:
            raise StudyError(f"{path} line {number}: {found.group(1)} is listed twice")
        densities[found.group(1)] = value
    for name in ("frequency", TOTAL):
        if name not in densities:
            raise StudyError(f"{path}: {name} is missing")
    if abs(densities["frequency"] / FREQUENCY - 1) > 1e-6:
        raise StudyError(f"{path}: the noise ran at {densities['frequency']:g} Hz, not {FREQUENCY:g} Hz")
    return densities


def leaf_generators(densities):
    # Split device totals from their generators
    #
    # ngspice lists each device's total and each of its generators, as
    # onoise_<device> and onoise_<device>_<generator> for a resistor but as
    # onoise.<device> and onoise.<device>.<generator> for a BSIM4 transistor.
    # Only the generators are summed, each under the device it belongs to.
    names = {name for name in densities if name.startswith(PREFIXES) and name != TOTAL}
    owner = {}
    for name in names:
        last = name.rfind(".")
        cuts = [last] if last > len(PREFIXES[0]) else []
        cuts += [match.start() for match in re.finditer("_", name) if match.start() > max(last, 6)]
        for cut in sorted(cuts):
            if name[:cut] in names:
                owner[name] = name[:cut]
    totals = set(owner.values())
    return {name: owner.get(name, name) for name in names if name not in totals}


def contributor_of(device, contributors):
    # Place one device of the noise summary
    path = device[len(PREFIXES[0]):].split(".")
    if len(path) == 1:
        return f"bench {path[0].upper()}"
    if len(path) >= 3 and path[1] == SP_COPY:
        return SP_COPY_ROW
    if len(path) >= 3 and path[1] == CORE and path[2] in contributors:
        return contributors[path[2]]
    raise StudyError(f"the noise generator {device} belongs to no element of the core or bench")


def group(densities, contributors):
    # Sum the noise power of each contributor as a share of the output noise
    total = densities[TOTAL] ** 2
    if total <= 0:
        raise StudyError("the output noise is zero")
    shares = {}
    for leaf, device in sorted(leaf_generators(densities).items()):
        row = contributor_of(device, contributors)
        shares[row] = shares.get(row, 0.0) + 100 * densities[leaf] ** 2 / total
    return shares


def check_sum(shares, column):
    # Hold the sum of the shares to the total
    summed = sum(shares.values())
    if abs(summed / 100 - 1) > SUM_TOLERANCE:
        raise StudyError(f"{column}: the generators sum to {summed:.3f} % of the output noise, "
                         f"more than {100 * SUM_TOLERANCE:g} % away from the total")
    return summed


def plan_runs(cores):
    runs = []
    for name, condition, netlist, restored in COLUMNS:
        core = cores[netlist]
        cells = decks.restored_text(core) if restored else "\n".join(core.text) + "\n"
        runs.append(Run(name, "noise", CONDITIONS[condition], cells, restored, ("nf_db",),
                        summary_edit))
    return runs


def table(columns, paths):
    # Lay out one row per contributor and one column per run
    rows = list(FIXED_ROWS)
    rows += sorted({row for column in columns.values() for row in column["shares"]} - set(rows))
    heads = [name.replace("_", " ") for name, *_ in COLUMNS]
    lines = [
        "# Noise budget of the SKY130 core",
        "",
        f"Share of the output noise power at {FREQUENCY / 1e9:g} GHz, in %, from ngspice's noise "
        "summary of the noise bench. The bench's source and load are noiseless, so the shares "
        "are of the noise that the core adds. "
        f"The schematic is `{paths['schematic']}` and the extracted "
        f"netlist `{paths['extracted']}`. The restored column runs the linear copy of res_xhigh_po.",
        "",
        "| Contributor | " + " | ".join(heads) + " |",
        "|---|" + "---|" * len(heads),
    ]
    for row in rows:
        cells = [f"{columns[name]['shares'].get(row, 0.0):.2f}" for name, *_ in COLUMNS]
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines.append("| Sum | " + " | ".join(f"{columns[name]['sum_percent']:.2f}" for name, *_ in COLUMNS) + " |")
    lines.append("| Output noise (nV/rtHz) | "
                 + " | ".join(f"{1e9 * columns[name]['output_v_rthz']:.3f}" for name, *_ in COLUMNS) + " |")
    lines.append("| NF (dB) | " + " | ".join(f"{columns[name]['nf_db']:.4f}" for name, *_ in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("kit")
    parser.add_argument("schematic", type=Path)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("--work", type=Path, default=decks.ROOT / "build" / "sky130" / "noisebudget")
    arguments = parser.parse_args(argv)
    try:
        decks.check_kit(arguments.kit, PROGRAM)
        paths = {"schematic": arguments.schematic, "extracted": arguments.extracted}
        cores = {name: decks.read_core(path) for name, path in paths.items()}
        contributors = {name: instance_map(core) for name, core in cores.items()}

        # Run and group
        results = decks.run_all(plan_runs(cores), arguments.work, PROGRAM)
        columns = {}
        for name, condition, netlist, restored in COLUMNS:
            densities = read_generators(arguments.work / name / GENERATORS)
            shares = group(densities, contributors[netlist])
            columns[name] = {
                "condition": condition,
                "netlist": str(paths[netlist]),
                "restored": restored,
                "nf_db": results[name]["nf_db"],
                "output_v_rthz": densities[TOTAL],
                "shares": shares,
                "sum_percent": sum(shares.values()),
            }
        text = table(columns, paths)
        print(text, end="")
        (arguments.work / "table.md").write_text(text)
        (arguments.work / "values.json").write_text(json.dumps(
            {"frequency_hz": FREQUENCY, "sum_tolerance": SUM_TOLERANCE,
             "matching": decks.matching_values(), "columns": columns}, indent=2) + "\n")
        print(f"{PROGRAM}: wrote {arguments.work / 'table.md'} and {arguments.work / 'values.json'}")

        # Hold each column's sum to its total
        for name in columns:
            check_sum(columns[name]["shares"], name)
        print(f"{PROGRAM}: every column sums to its total within {100 * SUM_TOLERANCE:g} %")
        return 0
    except StudyError as error:
        print(f"{PROGRAM}: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
