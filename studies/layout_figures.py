# Layout figures of the extracted core

import argparse
import cmath
import math
import re
import sys
from pathlib import Path

import numpy


PROGRAM = "layout_figures"
FREQUENCY = 2.44e9
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# MIM capacitance per area at tt, sw_cap_mim_ca of the kit's rescap files
MIM_FARADS_PER_UM2 = 2.0e-15

SCALES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
PARAMETER = re.compile(r"^([a-z]+)=(.+)$")


class FigureError(Exception):
    pass


def number(text, line):
    # Read a SPICE number with its scale
    found = NUMBER.match(text.lower())
    if not found:
        raise FigureError(f"line {line}: {text!r} is not a number")
    value = float(found.group(1)) * SCALES.get(found.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise FigureError(f"line {line}: {text!r} is not a finite number")
    return value


def net_of(node):
    # Name the net of an extracted node, NAME or NAME__piece
    return node.split("__")[0].lower()


def read_netlist(path):
    # Read the resistors, capacitors and MIM units of the core
    if not path.is_file():
        raise FigureError(f"netlist {path} is missing")
    lines = []
    for number_of_line, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        elif text and not text.startswith("*"):
            lines.append((number_of_line, text))

    resistors, capacitors, mims = [], [], []
    inside = False
    for line, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == "lna_core":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("r"):
            if len(words) < 4:
                raise FigureError(f"line {line}: resistor without a value: {text}")
            resistors.append((words[1], words[2], number(words[3], line)))
        elif head.startswith("c"):
            if len(words) < 4:
                raise FigureError(f"line {line}: capacitor without a value: {text}")
            capacitors.append((words[1], words[2], number(words[3], line)))
        elif head.startswith("x") and MIM_MODEL in [word.lower() for word in words]:
            sizes = {}
            for word in words[words.index(MIM_MODEL) + 1:]:
                found = PARAMETER.match(word.lower())
                if found:
                    sizes[found.group(1)] = number(found.group(2), line)
            if "w" not in sizes or "l" not in sizes:
                raise FigureError(f"line {line}: MIM unit without w and l: {text}")
            mims.append((words[1], words[2], MIM_FARADS_PER_UM2 * sizes["w"] * sizes["l"]))
    if not resistors and not capacitors and not mims:
        raise FigureError(f"{path} holds no subcircuit lna_core with elements")
    return resistors, capacitors, mims


def decap_impedance(resistors, mims, plate="vload", ground="vss", frequency=FREQUENCY):
    # Solve the decap and its wiring between the two ports
    # Only the wiring of the two nets and the MIM units between them take
    # part, so the figure is the decap's own series resistance.
    omega = 2 * math.pi * frequency
    elements = [(a, b, 1.0 / value) for a, b, value in resistors
                if {net_of(a), net_of(b)} <= {plate, ground} and net_of(a) == net_of(b)]
    units = [(a, b, 1j * omega * farads) for a, b, farads in mims
             if {net_of(a), net_of(b)} == {plate, ground}]
    if not units:
        raise FigureError(f"no MIM unit lies between {plate} and {ground}")
    elements += units
    nodes = sorted({node for a, b, _ in elements for node in (a, b)})
    for port in (plate, ground):
        if port not in nodes:
            raise FigureError(f"the port node {port} is not in the decap's network")
    index = {node: position for position, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, admittance in elements:
        i, j = index[a], index[b]
        matrix[i, i] += admittance
        matrix[j, j] += admittance
        matrix[i, j] -= admittance
        matrix[j, i] -= admittance

    # Ground the one port and drive the other with 1 A
    keep = [position for node, position in index.items() if node != ground]
    reduced = matrix[numpy.ix_(keep, keep)]
    current = numpy.zeros(len(keep), dtype=complex)
    current[keep.index(index[plate])] = 1.0
    try:
        voltages = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError:
        raise FigureError(f"the network between {plate} and {ground} does not solve (a piece is not joined)")
    impedance = voltages[keep.index(index[plate])]
    if not cmath.isfinite(impedance):
        raise FigureError("the decap's impedance is not a number")
    return impedance


def net_capacitance(capacitors, net):
    # Sum the extracted capacitance from one net to every other
    return sum(value for a, b, value in capacitors
               if (net_of(a) == net) != (net_of(b) == net))


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("netlist", type=Path)
    arguments = parser.parse_args(argv)
    try:
        print(f"{PROGRAM}: reading {arguments.netlist}")
        resistors, capacitors, mims = read_netlist(arguments.netlist)
        impedance = decap_impedance(resistors, mims)
        omega = 2 * math.pi * FREQUENCY
        farads = -1.0 / (omega * impedance.imag)
        rfout = net_capacitance(capacitors, "rfout")
        print(f"{PROGRAM}: CF from vload to vss at 2.44 GHz: ESR {impedance.real:.4f} ohm, "
              f"reactance {impedance.imag:.4f} ohm, {farads * 1e12:.3f} pF")
        print(f"{PROGRAM}: extracted capacitance of rfout to other nets: {rfout * 1e15:.2f} fF")
        return 0
    except FigureError as error:
        print(f"{PROGRAM}: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
