# Ring and tub test layouts

import argparse
import sys
from pathlib import Path

import klayout.db as db


ROOT = Path(__file__).resolve().parents[2]
DEFAULT_OUT = ROOT / "build" / "tests" / "rules"
TOP = "TOP"

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Device and ring geometry in um
GATE_LENGTH = 0.15
FINGER_PITCH = 0.6
DIFF_EXTENSION = 0.3
DIFF_WIDTH = 1.0
POLY_ENDCAP = 0.13
IMPLANT_ENCLOSURE = 0.125
TAP_WIDTH = 0.5
NWELL_WIDTH = 2.0
GRID = 0.005


def draw(cell, name, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def draw_frame(cell, name, left, bottom, right, top, width, opening=None):
    # Draw the left, bottom and top sides around a hole
    #
    # A corner opening stops the bottom and top sides at the right side's
    # inner edge, so that the right side touches them at single points only.
    reach = right if opening == "corner" else right + width
    draw(cell, name, left - width, bottom - width, reach, bottom)
    draw(cell, name, left - width, top, reach, top + width)
    draw(cell, name, left - width, bottom, left, top)

    # Draw the right side, split by one grid step for a gap
    if opening == "gap":
        middle = round((bottom + top) / 2, 3)
        draw(cell, name, right, bottom, right + width, middle)
        draw(cell, name, right, middle + GRID, right + width, top)
    elif opening == "corner":
        draw(cell, name, right, bottom, right + width, top)
    else:
        draw(cell, name, right, bottom - width, right + width, top + width)


def nfet_cell(layout, fingers):
    # Draw an n-type device with its origin at the diffusion's lower left
    cell = layout.create_cell(f"nfet_{fingers}")
    diff_length = 2 * DIFF_EXTENSION + GATE_LENGTH + FINGER_PITCH * (fingers - 1)
    draw(cell, "diff", 0, 0, diff_length, DIFF_WIDTH)
    draw(
        cell, "nsdm", -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE,
        diff_length + IMPLANT_ENCLOSURE, DIFF_WIDTH + IMPLANT_ENCLOSURE,
    )
    for finger in range(fingers):
        left = DIFF_EXTENSION + FINGER_PITCH * finger
        draw(cell, "poly", left, -POLY_ENDCAP, left + GATE_LENGTH, DIFF_WIDTH + POLY_ENDCAP)
    return cell


def place(top, device, x, y):
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


def ptap_ring(top, left, bottom, right, upper, opening=None):
    # Draw tap under psdm, both closed unless the tap has an opening
    draw_frame(top, "tap", left, bottom, right, upper, TAP_WIDTH, opening)
    draw_frame(
        top, "psdm", left + IMPLANT_ENCLOSURE, bottom + IMPLANT_ENCLOSURE,
        right - IMPLANT_ENCLOSURE, upper - IMPLANT_ENCLOSURE,
        TAP_WIDTH + 2 * IMPLANT_ENCLOSURE,
    )


def tub(top, dnwell_right=6.55, nwell_opening=None, dnwell_box=None):
    # Draw deep n-well under an n-well ring with an n-tap on it
    draw(top, "dnwell", *(dnwell_box or (-4.0, -4.0, dnwell_right, 5.0)))
    draw_frame(top, "nwell", -3.0, -3.0, 5.55, 4.0, NWELL_WIDTH, nwell_opening)
    draw_frame(top, "tap", -3.75, -3.75, 6.3, 4.75, TAP_WIDTH)
    draw_frame(
        top, "nsdm", -3.75 + IMPLANT_ENCLOSURE, -3.75 + IMPLANT_ENCLOSURE,
        6.3 - IMPLANT_ENCLOSURE, 4.75 - IMPLANT_ENCLOSURE,
        TAP_WIDTH + 2 * IMPLANT_ENCLOSURE,
    )


def ring_whole(layout, top):
    place(top, nfet_cell(layout, 4), 0, 0)
    ptap_ring(top, -1.0, -1.0, 3.55, 2.0)


def ring_gap(layout, top):
    place(top, nfet_cell(layout, 4), 0, 0)
    ptap_ring(top, -1.0, -1.0, 3.55, 2.0, opening="gap")


def ring_corner(layout, top):
    place(top, nfet_cell(layout, 4), 0, 0)
    ptap_ring(top, -1.0, -1.0, 3.55, 2.0, opening="corner")


def no_ring(layout, top):
    place(top, nfet_cell(layout, 4), 0, 0)


def no_mosfet(layout, top):
    ptap_ring(top, -1.0, -1.0, 3.55, 2.0)


def dnw_whole(layout, top):
    ring_whole(layout, top)
    tub(top)


def dnw_short(layout, top):
    # Stop the deep n-well one grid step short of the last finger's right edge
    ring_whole(layout, top)
    tub(top, dnwell_right=2.25 - GRID)


def dnw_cut_back(layout, top):
    # Cut the deep n-well back to about 1.2 um around the gates
    ring_whole(layout, top)
    tub(top, dnwell_box=(-0.9, -1.2, 3.45, 2.2))


def dnw_at_ring_edge(layout, top):
    # Stop the deep n-well at the n-well ring's inner edge
    ring_whole(layout, top)
    tub(top, dnwell_box=(-3.0, -4.0, 6.55, 5.0))


def dnw_inside_ring_edge(layout, top):
    # Stop the deep n-well one grid step inside the ring's inner edge
    ring_whole(layout, top)
    tub(top, dnwell_box=(-3.0 + GRID, -4.0, 6.55, 5.0))


def nwell_gap(layout, top):
    ring_whole(layout, top)
    tub(top, nwell_opening="gap")


def ntap_only(layout, top):
    place(top, nfet_cell(layout, 4), 0, 0)
    tub(top)


def inside_then_outside(layout, top):
    device = nfet_cell(layout, 1)
    place(top, device, 0, 0)
    place(top, device, 10.0, 0)
    ptap_ring(top, -2.0, -2.0, 3.0, 3.0)


def outside_then_inside(layout, top):
    device = nfet_cell(layout, 1)
    place(top, device, 10.0, 0)
    place(top, device, 0, 0)
    ptap_ring(top, -2.0, -2.0, 3.0, 3.0)


def two_rings_device_in_second(layout, top):
    place(top, nfet_cell(layout, 1), 10.0, 0)
    ptap_ring(top, -2.0, -2.0, 3.0, 3.0)
    ptap_ring(top, 8.0, -2.0, 13.0, 3.0)


def two_rings_device_in_first(layout, top):
    place(top, nfet_cell(layout, 1), 0, 0)
    ptap_ring(top, -2.0, -2.0, 3.0, 3.0)
    ptap_ring(top, 8.0, -2.0, 13.0, 3.0)


CASES = {
    "ring_whole": ring_whole,
    "ring_gap": ring_gap,
    "ring_corner": ring_corner,
    "no_ring": no_ring,
    "no_mosfet": no_mosfet,
    "dnw_whole": dnw_whole,
    "dnw_short": dnw_short,
    "dnw_cut_back": dnw_cut_back,
    "dnw_at_ring_edge": dnw_at_ring_edge,
    "dnw_inside_ring_edge": dnw_inside_ring_edge,
    "nwell_gap": nwell_gap,
    "ntap_only": ntap_only,
    "inside_then_outside": inside_then_outside,
    "outside_then_inside": outside_then_inside,
    "two_rings_device_in_second": two_rings_device_in_second,
    "two_rings_device_in_first": two_rings_device_in_first,
}


def write_case(name, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    CASES[name](layout, top)

    # Name this script as the GDS library
    options = db.SaveLayoutOptions()
    options.gds2_libname = "made by tests/rules/make_layouts.py"
    path = out / f"{name}.gds"
    layout.write(str(path), options)
    return path


def main(argv):
    parser = argparse.ArgumentParser(prog="make_layouts")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Write every case
    for name in CASES:
        path = write_case(name, arguments.out)
        print(f"make_layouts: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
