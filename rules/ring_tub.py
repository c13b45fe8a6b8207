# Ring and tub rule

import argparse
import os
import sys

import klayout.db as db


# Map each kit's layers as GDS layer and datatype
KITS = {
    "sky130": {
        "nwell": (64, 20),
        "dnwell": (64, 18),
        "diff": (65, 20),
        "tap": (65, 44),
        "poly": (66, 20),
        "nsdm": (93, 44),
        "psdm": (94, 20),
    },
}

RULE = "ring_tub"


class RuleError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog=RULE)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--dnw", action="store_true")
    return parser.parse_args(argv)


def load_top_cell(path, top_name):
    # Reject missing or garbled files
    if not os.path.isfile(path):
        raise RuleError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"GDS file unreadable: {path}: {error}")

    # Find the top cell
    top = layout.cell(top_name)
    if top is None:
        raise RuleError(f"top cell {top_name} not found in {path}")
    return layout, top


def flat_region(layout, top, layer_map, name):
    # Flatten one layer of the top cell
    layer, datatype = layer_map[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def ring_holes(region):
    # Collect the holes of merged ring polygons
    #
    # Merge with minimum coherence so that shapes touching only at a corner
    # stay apart. A ring closed through a single corner point is not a
    # conducting ring, and must not pass as one.
    merged = region.merged(True, 0)
    holes = []
    for polygon in merged.each():
        for hole in range(polygon.holes()):
            holes.append(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def holes_around(gate, holes):
    # List the holes that hold the whole gate
    gate_box = gate.bbox()
    around = []
    for hole in holes:
        if not gate_box.inside(hole.bbox()):
            continue
        if (db.Region(gate) - db.Region(hole)).is_empty():
            around.append(hole)
    return around


def inside_any_hole(gate, holes):
    return bool(holes_around(gate, holes))


def tub_closed(gate, holes, dnwell):
    # Ask for a ring around the gate whose whole hole lies over deep n-well
    #
    # A ring with no ring around the gate is left to the n-well ring
    # condition, so that each fault is told once.
    around = holes_around(gate, holes)
    if not around:
        return True
    return any((db.Region(hole) - dnwell).is_empty() for hole in around)


def place(gate, dbu):
    # Describe a gate's place in um
    box = gate.bbox()
    centre = box.center()
    return (
        f"gate at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um, "
        f"box ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
        f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
    )


def check(arguments):
    # Pick the kit's layer map
    if arguments.kit not in KITS:
        known = ", ".join(sorted(KITS))
        raise RuleError(f"unknown kit {arguments.kit} (known: {known})")
    layer_map = KITS[arguments.kit]

    layout, top = load_top_cell(arguments.gds, arguments.top)
    dbu = layout.dbu

    def layer(name):
        return flat_region(layout, top, layer_map, name)

    # Derive gates and p-tap
    diffusion = layer("diff") - layer("tap")
    gates = list((layer("poly") & diffusion).each())
    if not gates:
        raise RuleError(f"no MOSFET in {arguments.top}, so there is nothing to judge")
    nwell = layer("nwell")
    ptap = (layer("tap") & layer("psdm")) - nwell

    # List the conditions
    conditions = []
    ptap_holes = ring_holes(ptap)
    conditions.append((
        "not inside the hole of a closed p-tap ring",
        lambda gate: inside_any_hole(gate, ptap_holes),
    ))
    if arguments.dnw:
        dnwell = layer("dnwell")
        nwell_holes = ring_holes(nwell)
        conditions.append((
            "not wholly over deep n-well",
            lambda gate: (db.Region(gate) - dnwell).is_empty(),
        ))
        conditions.append((
            "not inside the hole of a closed n-well ring",
            lambda gate: inside_any_hole(gate, nwell_holes),
        ))
        conditions.append((
            "in an open tub, where deep n-well misses part of the n-well ring's hole",
            lambda gate: tub_closed(gate, nwell_holes, dnwell),
        ))

    # Judge each gate
    failed_gates = 0
    for gate in sorted(gates, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        failed = False
        for message, holds in conditions:
            if not holds(gate):
                print(f"{RULE}: FAULT MOSFET {place(gate, dbu)}: {message}")
                failed = True
        failed_gates += failed

    # Summarize
    scope = "p-tap ring, deep n-well and n-well ring" if arguments.dnw else "p-tap ring"
    if failed_gates:
        print(
            f"{RULE}: FAIL {failed_gates} of {len(gates)} MOSFET gates in "
            f"{arguments.top} break the rule ({arguments.kit}, {scope})"
        )
        return 1
    print(f"{RULE}: PASS {len(gates)} MOSFET gates checked in {arguments.top} ({arguments.kit}, {scope})")
    return 0


def main(argv):
    arguments = parse_arguments(argv)
    try:
        return check(arguments)
    except RuleError as error:
        print(f"{RULE}: ERROR {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
