# Study decks of the SKY130 core

import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MATCHING = BENCHES / "match_sky130.spice"
LINEAR_COPY = ROOT / "models" / "res_linear_sky130.spice"
CELL = "lna_core"
KIT = "sky130"
KIT_XHIGH = "sky130_fd_pr__res_xhigh_po_"
COPY_XHIGH = "lew_res_xhigh_po_"
KIT_RESISTOR = "sky130_fd_pr__res_"
MOST_RUNS = 2

# Mismatch and process switches, held off as in sign-off
SWITCHES = (
    ("MC_MM_SWITCH", "0"),
    ("MC_PR_SWITCH", "0"),
    ("corner_factor", "1"),
    ("process_mc_factor", "1"),
    ("mismatch_factor", "1"),
)

# Passive corner names in the kit's parameter and rescap files
PASSIVES = {
    "nom": ("nom", "typical"),
    "high": ("high", "high"),
    "low": ("low", "low"),
}

# Core nets and the resistors between them
# A piece of a net reads NAME__suffix in the extracted netlist.
CORE_NETS = ("rfin", "src", "rfout", "vload", "vdd", "vss", "gate2", "reference", "node")
ROLES = {
    "R1": ("reference", "vload"),
    "R2": ("reference", "rfin"),
    "RB1": ("gate2", "vload"),
    "RB2": ("gate2", "vss"),
    "RD": ("rfout", "vload"),
    "RF": ("vdd", "vload"),
}
GATES = {"rfin": "M1", "gate2": "M2", "reference": "M3", "vss": "dummy"}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$", re.MULTILINE)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    name: str
    corner: str
    passives: str
    supply: float
    celsius: float


CONDITIONS = {
    "tt": Condition("tt", "tt", "nom", 1.8, 27),
    "ss": Condition("ss", "ss", "high", 1.62, 85),
    "ff": Condition("ff", "ff", "low", 1.98, -40),
    "ss_cold_low": Condition("ss_cold_low", "ss", "high", 1.62, -40),
    "ff_hot_high": Condition("ff_hot_high", "ff", "low", 1.98, 85),
}


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    lines: list


@dataclass
class Core:
    path: Path
    text: list
    elements: list


def check_kit(kit, program):
    # Refuse every kit but SKY130
    if kit == "ihp":
        raise StudyError(
            f"{program} is written for SKY130; SG13G2's rppd is a linear resistor that keeps "
            "its thermal noise and temperature coefficient, so the study does not apply")
    if kit != KIT:
        raise StudyError(f"unknown kit {kit} (this study knows sky130)")


def net_of(node):
    # Map a piece of an extracted net to its net
    return node.split("__", 1)[0]


def element_of(numbers, words):
    # Split one element line into terminals and model
    kind = words[0][0]
    if kind == "x":
        parameters = [index for index, word in enumerate(words) if "=" in word or word == "params:"]
        end = parameters[0] if parameters else len(words)
        return Element(words[0], words[1:end - 1], words[end - 1], numbers)
    if kind == "m":
        return Element(words[0], words[1:5], words[5] if len(words) > 5 else "", numbers)
    if kind in "rcldv":
        return Element(words[0], words[1:3], "", numbers)
    return Element(words[0], [], "", numbers)


def read_core(path):
    # Read the elements of the one lna_core definition
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"netlist not found: {path}")
    try:
        text = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"cannot read the netlist {path}: {error}")

    # Join continuation lines, keeping each element's physical lines
    logical = []
    for number, raw in enumerate(text):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if logical:
                logical[-1][0].append(number)
                logical[-1][1].extend(line[1:].split())
            continue
        logical.append(([number], line.split()))

    # Take the body of lna_core, skipping inner definitions
    start = [index for index, (_, words) in enumerate(logical)
             if words[0] == ".subckt" and len(words) > 1 and words[1] == CELL]
    if not start:
        raise StudyError(f"{path} holds no subcircuit {CELL}")
    if len(start) > 1:
        raise StudyError(f"{path} defines {CELL} {len(start)} times")
    elements = []
    depth = 0
    for numbers, words in logical[start[0] + 1:]:
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            if depth == 0:
                return Core(path, text, elements)
            depth -= 1
        elif depth == 0 and not words[0].startswith("."):
            elements.append(element_of(numbers, words))
    raise StudyError(f"{path}: the subcircuit {CELL} has no .ends")


def kit_resistors(core):
    # List the kit resistors with their two ends
    found = []
    for element in core.elements:
        if element.name.startswith("x") and element.model.startswith(KIT_RESISTOR):
            if len(element.nodes) < 2:
                raise StudyError(f"{core.path}: resistor {element.name} has fewer than two terminals")
            found.append(element)
    return found


def resistor_roles(core):
    # Group kit resistors into chains and name each chain by its end nets
    #
    # A resistor drawn in series pieces meets its next piece on a net that is
    # not a core net, so pieces that share such a net, and only two of them,
    # are one resistor.
    resistors = kit_resistors(core)
    touching = {}
    for element in resistors:
        for node in element.nodes[:2]:
            net = net_of(node)
            if net not in CORE_NETS:
                touching.setdefault(net, []).append(element)
    group = {element.name: [element] for element in resistors}
    for net, pieces in touching.items():
        if len(pieces) != 2:
            continue
        first, second = (group[piece.name] for piece in pieces)
        if first is second:
            continue
        first.extend(second)
        for piece in second:
            group[piece.name] = first

    # Name each chain by the nets left at its ends
    roles = {role: [] for role in ROLES}
    others = []
    seen = set()
    for element in resistors:
        chain = group[element.name]
        if id(chain) in seen:
            continue
        seen.add(id(chain))
        counts = {}
        for piece in chain:
            for node in piece.nodes[:2]:
                counts[net_of(node)] = counts.get(net_of(node), 0) + 1
        inner = {net for net, count in counts.items() if net not in CORE_NETS and count == 2}
        ends = sorted(net_of(node) for piece in chain for node in piece.nodes[:2]
                      if net_of(node) not in inner)
        names = [piece.name for piece in chain]
        role = [name for name, pair in ROLES.items() if len(ends) == 2 and tuple(ends) == pair]
        if role:
            roles[role[0]].append(names)
        else:
            others.append(names)
    return roles, others


def find_r2(core):
    # Find the one res_xhigh_po between rfin and reference
    roles, _ = resistor_roles(core)
    found = roles["R2"]
    if not found:
        raise StudyError(f"{core.path}: no kit resistor joins rfin and reference, so R2 is not found")
    if len(found) > 1:
        listed = "; ".join(" + ".join(names) for names in found)
        raise StudyError(f"{core.path}: {len(found)} resistors join rfin and reference ({listed}), "
                         "so R2 is not one resistor")
    models = {element.name: element.model for element in core.elements}
    names = found[0]
    for name in names:
        if not models[name].startswith(KIT_XHIGH):
            raise StudyError(f"{core.path}: R2 ({name}) is a {models[name]}, not a res_xhigh_po")
    return names


def restored_text(core, keep=()):
    # Rename every kit res_xhigh_po to the linear copy, except the kept ones
    held = set()
    for element in core.elements:
        if element.name in keep:
            held.update(element.lines)
    lines = []
    pattern = re.compile(re.escape(KIT_XHIGH), re.IGNORECASE)
    for number, line in enumerate(core.text):
        if number in held or line.lstrip().startswith("*"):
            lines.append(line)
        else:
            lines.append(pattern.sub(COPY_XHIGH, line))
    return "\n".join(lines) + "\n"


def matching_values():
    # Read the bench matching networks that the decks include
    if not MATCHING.is_file():
        raise StudyError(f"bench matching include not found: {MATCHING}")
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", MATCHING.read_text(), re.MULTILINE):
        values[name] = float(value) if NUMBER.fullmatch(value) else value
    return values


def kit_library():
    # Find the combined models that sign-off uses
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (library / "continuous" / "models_resistors.spice").is_file():
        raise StudyError(f"the SKY130 combined models are missing under {library}")
    return library


def deck_header(condition, restored):
    # Write the model and corner lines of one condition
    library = kit_library()
    resistor, rescap = PASSIVES[condition.passives]
    continuous = library / "continuous"
    lines = [f"* {condition.name}: {condition.corner}, {condition.supply:g} V, "
             f"{condition.celsius:g} C, passives {condition.passives}"]
    lines += [f".param {name}={value}" for name, value in SWITCHES]
    includes = [
        continuous / f"parameters_fet_{condition.corner}.spice",
        continuous / f"parameters_res_{resistor}.spice",
        continuous / f"parameters_cap_{resistor}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
    ]
    if restored:
        includes.append(LINEAR_COPY)
    includes += [
        library / "corners" / f"{condition.corner}.spice",
        library / "corners" / condition.corner / "specialized_cells.spice",
        library / "rescap" / f"res_{rescap}__cap_{rescap}.spice",
        library / "rescap" / f"res_{rescap}__cap_{rescap}__lin.spice",
    ]
    for include in includes:
        if not include.is_file():
            raise StudyError(f"model file not found: {include}")
    lines += [f".include {include}" for include in includes]
    lines += [
        ".option seed=1",
        f".temp {condition.celsius:g}",
        f".param vdd={condition.supply:g}",
    ]
    return lines


def bench_body(bench):
    # Read a bench deck without its title line
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise StudyError(f"bench not found: {path}")
    lines = path.read_text().splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise StudyError(f"{path} has no .control section")
    return lines[1:]


@dataclass
class Run:
    name: str
    bench: str
    condition: Condition
    cells: str
    restored: bool
    figures: tuple
    edit: object = None


def write_deck(run, folder):
    # Compose the deck as sign-off does, with the cells beside it
    if not MATCHING.is_file():
        raise StudyError(f"bench matching include not found: {MATCHING}")
    body = bench_body(run.bench)
    if run.edit is not None:
        body = run.edit(body)
    lines = deck_header(run.condition, run.restored)
    lines += [f'.include "{MATCHING}"', ".include cells.spice", *body]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(run.cells)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def read_figures(text, names, source):
    # Read each named figure once as a finite number
    printed = {}
    for name, value in FIGURE_LINE.findall(text):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        values = printed.get(name, [])
        if not values:
            raise StudyError(f"{source}: figure {name} is missing")
        if len(values) > 1:
            raise StudyError(f"{source}: figure {name} is printed {len(values)} times")
        if not NUMBER.fullmatch(values[0]):
            raise StudyError(f"{source}: figure {name} = {values[0]!r} is not a number")
        value = float(values[0])
        if not math.isfinite(value):
            raise StudyError(f"{source}: figure {name} = {values[0]} is not finite")
        figures[name] = value
    return figures


def run_one(run, work, program, lock):
    # Run one deck in its own folder and read its figures
    folder = work / run.name
    write_deck(run, folder)
    with lock:
        print(f"{program}: {run.name} running", flush=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"ngspice failed on {run.name} (status {result.returncode}), "
                         f"see {folder / 'run.log'}")
    figures = read_figures(result.stdout, run.figures, folder / "run.log")
    with lock:
        shown = ", ".join(f"{name} = {value:.4f}" for name, value in figures.items())
        print(f"{program}: {run.name} done, {shown}", flush=True)
    return figures


def run_all(runs, work, program):
    # Run the decks two at a time and gather every failure
    work.mkdir(parents=True, exist_ok=True)
    lock = threading.Lock()
    print(f"{program}: {len(runs)} runs under {work}, at most {MOST_RUNS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=MOST_RUNS) as pool:
        futures = {run.name: pool.submit(run_one, run, work, program, lock) for run in runs}
    results = {}
    failures = []
    for name, future in futures.items():
        try:
            results[name] = future.result()
        except StudyError as error:
            failures.append(str(error))
            print(f"{program}: {name} failed: {error}", flush=True)
    if failures:
        raise StudyError(f"{len(failures)} of {len(runs)} runs failed; the first: {failures[0]}")
    return results
