# Bench figures printed by signoff sim

import math
import re
import shutil
import subprocess
from pathlib import Path


ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "lna_core_sky130.toml"
NETLIST = ROOT / "build" / "sky130" / "netlist" / "lna_core.spice"
CORNER = "tt"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse_number(text, what):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"{what} is not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite: {text!r}")
    return value


def read_sizing_entry(text, name):
    # Take the key and value pairs of one flat entry of a sizing file
    found = re.findall(rf"^{re.escape(name)}\s+\{{([^{{}}]*)\}}\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"sizing file holds {len(found)} entries {name}, expected 1")
    words = found[0].split()
    if len(words) % 2:
        raise ValueError(f"sizing entry {name} has an odd word count")
    return dict(zip(words[0::2], words[1::2]))


def read_signoff_figures(text, bench, corner, names):
    # Find the bench's one line of figures
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", text, re.MULTILINE)
    if len(lines) != 1:
        raise ValueError(f"signoff printed {len(lines)} lines for {bench} at {corner}, expected 1")

    # Split it into names and values
    printed = {}
    for item in lines[0].split(","):
        name, equals, value = item.strip().partition("=")
        if not equals:
            raise ValueError(f"unparsed item {item.strip()!r} in the {bench} line")
        printed[name.strip()] = value.strip()

    # Take the asked figures
    figures = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"{bench} printed no {name}")
        figures[name] = parse_number(printed[name], name)
    return figures


def run_signoff(bench, out, netlist=NETLIST, config=CONFIG, missed=()):
    # Refuse a run that cannot start
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on the path")
    if not netlist.is_file():
        raise RuntimeError(f"{netlist} is missing; run make netlist first")

    # Run the one bench at tt into a folder of the test's own
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--schematic",
               "--corner", CORNER, "--samples", "0", "--out", str(out)]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print(result.stdout, result.stderr)
    # Take a run whose only failures are the rows that the caller expects
    # to miss on the schematic
    missed_rows = set(re.findall(r"^row (\S+), missed on the schematic", result.stdout, re.MULTILINE))
    expected = result.returncode == 1 and missed_rows and missed_rows <= set(missed)
    if result.returncode != 0 and not expected:
        raise RuntimeError(f"signoff sim {bench} exited with {result.returncode}")
    return result.stdout, out / "spec" / bench / CORNER
