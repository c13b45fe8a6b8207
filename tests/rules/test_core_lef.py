# Core LEF view tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
LEF = ROOT / "lef" / "lna_core_sky130.lef"
GDS = ROOT / "build" / "sky130" / "gds" / "lna_core.gds"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable
CELL = "lna_core"

# Edge of the core that holds each port
PORTS = {
    "rfin": "left", "src": "left", "vss": "left",
    "rfout": "right", "vload": "right",
    "vdd": "top",
}
PIN_LAYER = "met3"
PIN_SIDE_UM = 2.0
OBS_LAYERS = ("li1", "met1", "met2", "met3", "met4")

# Compare coordinates to well under the 5 nm grid
TOLERANCE_UM = 0.0005
GRID_UM = 0.005


class GarbledLef(Exception):
    pass


def parse_lef(text):
    # Read the one macro of a LEF written by Magic, statement by statement
    macros = []
    macro = pin = None
    state = "library"
    layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ; ").split()
        if not words:
            continue
        key = words[0]
        where = f"line {number}"

        if state == "library":
            if key == "MACRO" and len(words) == 2:
                macro = {"name": words[1], "origin": None, "size": None, "pins": {}, "obs": []}
                macros.append(macro)
                state = "macro"
            elif key == "END" and words[1:2] == ["LIBRARY"]:
                state = "done"
            elif key in ("PIN", "OBS", "PORT", "LAYER", "RECT", "END"):
                raise GarbledLef(f"{where}: {key} outside a MACRO")

        elif state == "macro":
            if key == "ORIGIN":
                macro["origin"] = numbers(words, 2, where)
            elif key == "SIZE":
                if len(words) < 5 or words[2] != "BY":
                    raise GarbledLef(f"{where}: SIZE is not written as W BY H")
                macro["size"] = numbers([words[0], words[1], words[3]], 2, where)
            elif key == "PIN" and len(words) == 2:
                if words[1] in macro["pins"]:
                    raise GarbledLef(f"{where}: PIN {words[1]} is written twice")
                pin = words[1]
                macro["pins"][pin] = []
                state = "pin"
            elif key == "OBS":
                state = "obs"
                layer = None
            elif key == "END":
                if words[1:2] != [macro["name"]]:
                    raise GarbledLef(f"{where}: MACRO {macro['name']} ends with {line.strip()}")
                state = "library"
            elif key in ("MACRO", "PORT", "LAYER", "RECT"):
                raise GarbledLef(f"{where}: {key} directly inside MACRO {macro['name']}")

        elif state == "pin":
            if key == "PORT":
                state = "port"
                layer = None
            elif key == "END":
                if words[1:2] != [pin]:
                    raise GarbledLef(f"{where}: PIN {pin} has no END {pin}")
                state = "macro"
            elif key in ("PIN", "OBS", "MACRO", "LAYER", "RECT"):
                raise GarbledLef(f"{where}: PIN {pin} has no END {pin}")

        elif state in ("port", "obs"):
            shapes = macro["pins"][pin] if state == "port" else macro["obs"]
            if key == "LAYER" and len(words) >= 2:
                layer = words[1]
            elif key == "RECT":
                if layer is None:
                    raise GarbledLef(f"{where}: RECT before any LAYER")
                shapes.append((layer, numbers(words, 4, where)))
            elif key == "POLYGON":
                raise GarbledLef(f"{where}: a POLYGON, where only RECT is read")
            elif key == "END":
                if len(words) > 1 and words[1] != ";":
                    raise GarbledLef(f"{where}: {state.upper()} ends with {line.strip()}")
                state = "pin" if state == "port" else "macro"
            elif key in ("PIN", "OBS", "MACRO", "PORT"):
                name = f"PORT of PIN {pin}" if state == "port" else "OBS"
                raise GarbledLef(f"{where}: {name} has no END")

    # Refuse a file cut short inside a block
    if state != "done":
        open_block = {"pin": f"PIN {pin}", "port": f"PORT of PIN {pin}", "obs": "OBS",
                      "macro": "MACRO", "library": "LIBRARY"}[state]
        raise GarbledLef(f"the file ends inside {open_block}")
    return macros


def numbers(words, count, where):
    # Read the numbers after a keyword
    try:
        values = [float(word) for word in words[1:1 + count]]
    except ValueError:
        raise GarbledLef(f"{where}: {words[0]} holds a value that is not a number")
    if len(values) != count:
        raise GarbledLef(f"{where}: {words[0]} holds {len(values)} numbers, not {count}")
    return values


def check_lef(path, layout_box=None):
    # Return the faults of the core's LEF, judged against the layout box if given
    try:
        text = Path(path).read_text()
    except OSError as error:
        return [f"cannot read the LEF: {error}"]
    try:
        macros = parse_lef(text)
    except GarbledLef as error:
        return [f"garbled LEF: {error}"]
    names = [macro["name"] for macro in macros]
    if names != [CELL]:
        return [f"the LEF holds the macros {names}, not {CELL} alone"]
    macro = macros[0]
    if macro["size"] is None or macro["origin"] is None:
        return ["the macro has no SIZE or no ORIGIN"]
    faults = []

    # Compare SIZE and ORIGIN with the layout's bounding box
    width, height = macro["size"]
    left, bottom = -macro["origin"][0], -macro["origin"][1]
    right, top = left + width, bottom + height
    if layout_box is not None:
        x1, y1, x2, y2 = layout_box
        if not near(width, x2 - x1) or not near(height, y2 - y1):
            faults.append(f"SIZE {width:.3f} BY {height:.3f} differs from the layout's "
                          f"{x2 - x1:.3f} x {y2 - y1:.3f} um")
        if not near(left, x1) or not near(bottom, y1):
            faults.append(f"ORIGIN puts the corner at ({left:.3f}, {bottom:.3f}), "
                          f"the layout's is at ({x1:.3f}, {y1:.3f})")

    # Check the set of PINs
    for name in PORTS:
        if name not in macro["pins"]:
            faults.append(f"port {name} has no PIN")
    for name in macro["pins"]:
        if name not in PORTS:
            faults.append(f"PIN {name} is no port of the core")

    # Check each PIN's layers, rectangle, size and edge
    for name, side in PORTS.items():
        shapes = macro["pins"].get(name)
        if shapes is None:
            continue
        others = sorted({layer for layer, _ in shapes if layer != PIN_LAYER})
        if others:
            faults.append(f"PIN {name} has geometry on {', '.join(others)}")
        rects = [rect for layer, rect in shapes if layer == PIN_LAYER]
        if len(rects) != 1:
            faults.append(f"PIN {name} has {len(rects)} {PIN_LAYER} rectangles, not one")
            continue
        x1, y1, x2, y2 = rects[0]
        if x2 - x1 < PIN_SIDE_UM - TOLERANCE_UM or y2 - y1 < PIN_SIDE_UM - TOLERANCE_UM:
            faults.append(f"PIN {name} is {x2 - x1:.3f} x {y2 - y1:.3f} um, "
                          f"under {PIN_SIDE_UM:g} x {PIN_SIDE_UM:g} um")
        edge = {"left": near(x1, left), "right": near(x2, right),
                "bottom": near(y1, bottom), "top": near(y2, top)}[side]
        if not edge:
            faults.append(f"PIN {name} does not reach the {side} edge of the macro")

    # Check that OBS covers each routing layer of the core
    covered = {layer for layer, _ in macro["obs"]}
    for layer in OBS_LAYERS:
        if layer not in covered:
            faults.append(f"OBS has nothing on {layer}")
    return faults


def near(a, b):
    return abs(a - b) < TOLERANCE_UM


def macro_box(text):
    # Read the macro box of a LEF that passes
    macro = parse_lef(text)[0]
    left, bottom = -macro["origin"][0], -macro["origin"][1]
    return (left, bottom, left + macro["size"][0], bottom + macro["size"][1])


def gds_box(gds):
    # Read the core's bounding box with KLayout in the project's Python
    script = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout()\n"
        "layout.read(sys.argv[1])\n"
        "cell = layout.cell(sys.argv[2])\n"
        "if cell is None:\n"
        "    sys.exit('no cell ' + sys.argv[2])\n"
        "box = cell.dbbox()\n"
        "print(box.left, box.bottom, box.right, box.top)\n"
    )
    result = subprocess.run([PYTHON, "-c", script, str(gds), CELL], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, f"KLayout in {PYTHON} could not read {gds}"
    return tuple(float(value) for value in result.stdout.split())


def judge(text, tmp_path, layout_box=None):
    # Write one case and print its faults
    path = tmp_path / "case.lef"
    path.write_text(text)
    faults = check_lef(path, layout_box)
    for fault in faults:
        print("FAULT", fault)
    return faults


def edit_block(text, pattern, edit):
    # Change one block of the LEF and refuse an edit that changed nothing
    matches = list(re.finditer(pattern, text, re.M | re.S))
    assert len(matches) == 1, f"the case needs exactly one match of {pattern}"
    block = matches[0].group(0)
    changed = edit(block)
    assert changed != block, "the case left the LEF as it was"
    return text[:matches[0].start()] + changed + text[matches[0].end():]


def edit_pin(text, name, edit):
    return edit_block(text, rf"^ *PIN {name}\n.*?^ *END {name}\n", edit)


def edit_rect(block, edit):
    # Rewrite the one RECT of a PIN block
    def rewrite(match):
        x1, y1, x2, y2 = edit(*[float(value) for value in match.group(1).split()])
        return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
    return re.sub(r"RECT ([-0-9. ]+) ;", rewrite, block, count=1)


@pytest.fixture(scope="module")
def committed():
    print(f"reading {LEF}")
    assert LEF.is_file(), f"{LEF} is missing"
    return LEF.read_text()


def test_committed_lef_passes():
    faults = check_lef(LEF)
    for fault in faults:
        print("FAULT", fault)
    assert faults == []


def test_size_equals_built_layout():
    assert GDS.is_file(), f"{GDS} is not built; run make layout KIT=sky130"
    box = gds_box(GDS)
    print(f"layout box {box}")
    faults = check_lef(LEF, box)
    for fault in faults:
        print("FAULT", fault)
    assert faults == []


def test_garbled_layout_cannot_be_read(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS stream")
    with pytest.raises(AssertionError, match="could not read"):
        gds_box(gds)


def test_own_box_passes(committed, tmp_path):
    assert judge(committed, tmp_path, macro_box(committed)) == []


@pytest.mark.parametrize("grow_width, grow_height", [
    (GRID_UM, 0), (-GRID_UM, 0), (0, GRID_UM), (0, -GRID_UM),
], ids=["wider", "narrower", "taller", "lower"])
def test_size_one_grid_step_off_fails(committed, tmp_path, grow_width, grow_height):
    def grow(match):
        width, height = float(match.group(1)) + grow_width, float(match.group(2)) + grow_height
        return f"SIZE {width:.3f} BY {height:.3f} ;"
    case = re.sub(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", grow, committed, count=1)
    assert case != committed
    faults = judge(case, tmp_path, macro_box(committed))
    assert any(fault.startswith("SIZE ") for fault in faults)


def test_origin_one_grid_step_off_fails(committed, tmp_path):
    def shift(match):
        return f"ORIGIN {float(match.group(1)) + GRID_UM:.3f} {match.group(2)} ;"
    case = re.sub(r"ORIGIN ([-0-9.]+) ([-0-9.]+) ;", shift, committed, count=1)
    assert case != committed
    faults = judge(case, tmp_path, macro_box(committed))
    assert any(fault.startswith("ORIGIN ") for fault in faults)


def test_pin_with_no_end_fails(committed, tmp_path):
    case = edit_pin(committed, "rfin", lambda block: re.sub(r"^ *END rfin\n", "", block, flags=re.M))
    faults = judge(case, tmp_path)
    assert len(faults) == 1 and "PIN rfin has no END rfin" in faults[0]


def test_file_cut_short_fails(committed, tmp_path):
    case = committed[:committed.index("  OBS")]
    faults = judge(case, tmp_path)
    assert len(faults) == 1 and "ends inside MACRO" in faults[0]


def test_rect_with_a_word_fails(committed, tmp_path):
    case = edit_pin(committed, "src", lambda block: block.replace("RECT ", "RECT x", 1))
    faults = judge(case, tmp_path)
    assert len(faults) == 1 and "not a number" in faults[0]


def test_missing_file_fails(tmp_path):
    faults = check_lef(tmp_path / "absent.lef")
    print(faults)
    assert len(faults) == 1 and "cannot read" in faults[0]


def test_empty_file_fails(tmp_path):
    faults = judge("", tmp_path)
    assert len(faults) == 1 and "ends inside LIBRARY" in faults[0]


@pytest.mark.parametrize("port", sorted(PORTS))
def test_missing_port_fails(committed, tmp_path, port):
    case = edit_pin(committed, port, lambda block: "")
    assert judge(case, tmp_path) == [f"port {port} has no PIN"]


def test_extra_pin_fails(committed, tmp_path):
    spare = "  PIN spare\n    PORT\n      LAYER met3 ;\n        RECT 0.000 0.000 2.000 2.000 ;\n    END\n  END spare\n"
    case = committed.replace("  OBS\n", spare + "  OBS\n", 1)
    assert judge(case, tmp_path) == ["PIN spare is no port of the core"]


def test_port_on_met1_fails(committed, tmp_path):
    case = edit_pin(committed, "rfin", lambda block: block.replace("LAYER met3 ;", "LAYER met1 ;"))
    faults = judge(case, tmp_path)
    assert "PIN rfin has geometry on met1" in faults
    assert "PIN rfin has 0 met3 rectangles, not one" in faults


def test_port_with_metal2_beside_metal3_fails(committed, tmp_path):
    def add_metal2(block):
        return re.sub(r"^( *)END\n", r"\1  LAYER met2 ;\n\1    RECT 0.000 0.000 1.000 1.000 ;\n\1END\n",
                      block, count=1, flags=re.M)
    case = edit_pin(committed, "vdd", add_metal2)
    assert judge(case, tmp_path) == ["PIN vdd has geometry on met2"]


def test_port_of_two_rectangles_fails(committed, tmp_path):
    def add_rect(block):
        return re.sub(r"^( *)(RECT [^\n]*\n)", r"\1\2\1RECT 0.000 0.000 2.000 2.000 ;\n",
                      block, count=1, flags=re.M)
    case = edit_pin(committed, "vss", add_rect)
    assert judge(case, tmp_path) == ["PIN vss has 2 met3 rectangles, not one"]


# Shrink the inner side, so that the pin stays on its edge
@pytest.mark.parametrize("port, shrink", [
    ("rfin", lambda x1, y1, x2, y2: (x1, y1, x2 - GRID_UM, y2)),
    ("rfin", lambda x1, y1, x2, y2: (x1, y1, x2, y2 - GRID_UM)),
    ("rfout", lambda x1, y1, x2, y2: (x1 + GRID_UM, y1, x2, y2)),
    ("vdd", lambda x1, y1, x2, y2: (x1, y1 + GRID_UM, x2, y2)),
], ids=["rfin_narrow", "rfin_low", "rfout_narrow", "vdd_low"])
def test_port_one_grid_step_under_2um_fails(committed, tmp_path, port, shrink):
    case = edit_pin(committed, port, lambda block: edit_rect(block, shrink))
    faults = judge(case, tmp_path)
    assert len(faults) == 1 and faults[0].startswith(f"PIN {port} is ") and "under 2 x 2 um" in faults[0]


@pytest.mark.parametrize("port, move", [
    ("src", lambda x1, y1, x2, y2: (x1 + GRID_UM, y1, x2 + GRID_UM, y2)),
    ("vload", lambda x1, y1, x2, y2: (x1 - GRID_UM, y1, x2 - GRID_UM, y2)),
    ("vdd", lambda x1, y1, x2, y2: (x1, y1 - GRID_UM, x2, y2 - GRID_UM)),
], ids=["src_right", "vload_left", "vdd_down"])
def test_port_one_grid_step_off_its_edge_fails(committed, tmp_path, port, move):
    case = edit_pin(committed, port, lambda block: edit_rect(block, move))
    faults = judge(case, tmp_path)
    assert faults == [f"PIN {port} does not reach the {PORTS[port]} edge of the macro"]


@pytest.mark.parametrize("layer", OBS_LAYERS)
def test_obs_missing_a_layer_fails(committed, tmp_path, layer):
    def drop(block):
        return re.sub(rf"^ *LAYER {layer} ;\n(^ *RECT [^\n]*\n)*", "", block, flags=re.M)
    case = edit_block(committed, r"^ *OBS\n.*?^ *END\n", drop)
    assert judge(case, tmp_path) == [f"OBS has nothing on {layer}"]
