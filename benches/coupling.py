# Core coupling capacitances

import os
import re
import sys
from decimal import Decimal
from pathlib import Path


CELL = "lna_core"
PORTS = ("rfin", "rfout")
INNER_NET = "node"
TABLE = "coupling.txt"

# Figures and the two nets that each one sums
FIGURES = (
    ("rfin_rfout_ff", "rfin", "rfout"),
    ("rfin_node_ff", "rfin", "node"),
)

# SPICE scale factors, longest first so that meg and mil win over m
SCALES = (
    ("meg", Decimal("1e6")),
    ("mil", Decimal("25.4e-6")),
    ("t", Decimal("1e12")),
    ("g", Decimal("1e9")),
    ("k", Decimal("1e3")),
    ("m", Decimal("1e-3")),
    ("u", Decimal("1e-6")),
    ("n", Decimal("1e-9")),
    ("p", Decimal("1e-12")),
    ("f", Decimal("1e-15")),
    ("a", Decimal("1e-18")),
)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)")
FEMTO = Decimal("1e15")


class CouplingError(Exception):
    pass


def parse_value(text):
    # Read a SPICE number with its scale factor
    #
    # Letters after the scale factor are a unit and are ignored, as ngspice
    # does, so 3F and 3fF both read as 3e-15.
    found = NUMBER.fullmatch(text)
    if not found:
        return None
    value = Decimal(found.group(1))
    letters = found.group(2)
    for suffix, scale in SCALES:
        if letters.startswith(suffix):
            return value * scale
    return value


def logical_lines(path):
    # Join continuation lines and drop comments, in lower case
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read the netlist {path}: {error}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def subcircuit(lines, path):
    # Take the body of the one lna_core definition
    start = None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == CELL:
            if start is not None:
                raise CouplingError(f"{path} defines {CELL} a second time on line {number}")
            start = index
    if start is None:
        raise CouplingError(f"{path} holds no subcircuit {CELL}")

    # Skip subcircuits defined inside it
    depth = 0
    body = []
    for entry in lines[start + 1:]:
        word = entry[1].split()[0]
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            if depth == 0:
                return lines[start], body
            depth -= 1
        elif depth == 0:
            body.append(entry)
    raise CouplingError(f"{path}: the subcircuit {CELL} has no .ends")


def net_of(node):
    # Map a piece of a wire-resistance netlist to its net
    return node.split("__", 1)[0]


def element_nodes(words):
    # List the terminals of one element line
    kind = words[0][0]
    if kind == "x":
        parameters = [index for index, word in enumerate(words) if "=" in word]
        end = parameters[0] if parameters else len(words)
        return words[1:end - 1]
    if kind == "m":
        return words[1:5]
    if kind in "cdilrv":
        return words[1:3]
    return []


def capacitor_value(words, number, path):
    # Read a capacitor's value and its multiplier
    if len(words) < 4:
        raise CouplingError(f"{path} line {number}: capacitor {words[0]} has no value")
    value = parse_value(words[3])
    if value is None:
        raise CouplingError(f"{path} line {number}: cannot read the value {words[3]!r} of {words[0]}")
    for word in words[4:]:
        name, equals, text = word.partition("=")
        multiplier = parse_value(text) if name == "m" and equals else None
        if multiplier is None:
            raise CouplingError(f"{path} line {number}: cannot read {word!r} after the value of {words[0]}")
        value *= multiplier
    return value


def read_coupling(path):
    # Sum the capacitors of lna_core between each pair of nets
    if not path.is_file():
        raise CouplingError(f"netlist not found: {path}")
    (number, header), body = subcircuit(logical_lines(path), path)
    ports = [word for word in header.split()[2:] if "=" not in word and word != "params:"]
    for port in PORTS:
        if port not in ports:
            raise CouplingError(f"{path} line {number}: port {port} is missing from {CELL}")

    # Collect the nets and the capacitors
    nets = set(ports)
    pairs = {}
    count = 0
    for number, line in body:
        words = line.split()
        nodes = element_nodes(words)
        nets.update(net_of(node) for node in nodes)
        if words[0][0] != "c":
            continue
        if len(nodes) < 2:
            raise CouplingError(f"{path} line {number}: capacitor {words[0]} has fewer than two terminals")
        value = capacitor_value(words, number, path)
        count += 1
        first, second = sorted(net_of(node) for node in nodes)
        if first != second:
            pairs[(first, second)] = pairs.get((first, second), Decimal(0)) + value
    if INNER_NET not in nets:
        raise CouplingError(f"{path}: {CELL} has no net named {INNER_NET}")
    return pairs, count


def femtofarads(value):
    # Write an exact sum in fF without an exponent
    text = format((value * FEMTO).normalize(), "f")
    return "0" if text in ("-0", "0") else text


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not netlist:
            raise CouplingError("SIGNOFF_NETLIST is not set")
        if not folder or not Path(folder).is_dir():
            raise CouplingError(f"SIGNOFF_DIR is not a folder: {folder!r}")

        # Sum the pieces of each pair of nets
        print(f"coupling: reading {CELL} from {netlist}")
        pairs, count = read_coupling(Path(netlist))
        print(f"coupling: {count} capacitors between {len(pairs)} pairs of nets")

        # Keep every pair for the designer, largest first
        table = Path(folder) / TABLE
        rows = sorted(pairs.items(), key=lambda item: (-item[1], item[0]))
        table.write_text("".join(f"{first} {second} {femtofarads(value)} fF\n"
                                 for (first, second), value in rows))
        print(f"coupling: wrote {table}")

        # Print the figures
        for name, first, second in FIGURES:
            value = pairs.get(tuple(sorted((first, second))), Decimal(0))
            print(f"{name} = {femtofarads(value)}")
        return 0
    except CouplingError as error:
        print(f"coupling: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
