# SG13G2 device model of the core

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from signoff_figures import ROOT, parse_number, read_signoff_figures, run_signoff


NETLIST = ROOT / "build" / "ihp" / "netlist" / "lna_core.spice"
CONFIG = ROOT / "signoff" / "lna_core_ihp.toml"
MATCHING = ROOT / "benches" / "match_ihp.spice"
OP_BENCH = ROOT / "benches" / "op.sp"
OUT = ROOT / "build" / "tests" / "benches" / "ihp_models"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
PSP_HEADER = "PSP103VA"
CURRENT_TOLERANCE = 1e-3


def op_circuit():
    # Take the op bench's circuit, between its title and its control block
    lines = OP_BENCH.read_text().splitlines()[1:]
    end = next(index for index, line in enumerate(lines) if line.strip().startswith(".control"))
    return "\n".join(lines[:end])


def model_deck():
    # Write the op bench at tt with a listing of M1's model
    return "\n".join([
        "SG13G2 core M1 model",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        ".temp 27",
        ".param vdd=1.2",
        f'.include "{MATCHING}"',
        f'.include "{NETLIST}"',
        op_circuit(),
        ".control",
        "set num_threads=1",
        "op",
        "show n.xdut.xm1.nsg13_lv_nmos : ids",
        "let idd_ma = abs(i(vsupply)) * 1e3",
        "print idd_ma",
        ".endc",
        ".end",
    ]) + "\n"


def run_deck(name, pdk):
    # Run the deck with the kit's .spiceinit and the given PDK
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} is missing; run make netlist KIT=ihp first")
    if not SPICEINIT.is_file():
        raise RuntimeError(f"the kit's .spiceinit is missing: {SPICEINIT}")
    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "model.sp").write_text(model_deck())
    environment = dict(os.environ, PDK=pdk)
    print(f"running ngspice in {folder} with PDK={pdk}")
    result = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / "model.log").write_text(output)
    return result.returncode, output


def printed_current(output):
    found = re.findall(r"^idd_ma\s*=\s*(\S+)", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the run printed idd_ma {len(found)} times, expected 1")
    return parse_number(found[0], "idd_ma")


def test_m1_is_the_psp_model():
    status, output = run_deck("psp", "ihp-sg13g2")
    assert status == 0
    assert PSP_HEADER in output


def test_pdk_of_this_machine_loses_the_psp_model():
    # Show the hazard that every SG13G2 run of the project's own avoids
    status, output = run_deck("hazard", "sky130A")
    print("exit status", status)
    assert PSP_HEADER not in output


def test_signoff_simulates_the_same_device():
    # Compare signoff's supply current at tt with the run that lists PSP
    status, output = run_deck("psp", "ihp-sg13g2")
    assert status == 0 and PSP_HEADER in output
    own = printed_current(output)
    printed, _ = run_signoff("op", OUT / "signoff", NETLIST, CONFIG)
    signoff = read_signoff_figures(printed, "op", "tt", ["idd_ma"])["idd_ma"]
    print(f"idd {own:.5f} mA here, {signoff:.5f} mA from signoff")
    assert abs(own - signoff) <= CURRENT_TOLERANCE * own


@pytest.mark.parametrize("output", ["", "idd_ma = 1.0\nidd_ma = 2.0\n", "idd_ma = abc\n"],
                         ids=["missing", "twice", "garbled"])
def test_current_reader_refuses_missing_or_garbled_figure(output):
    with pytest.raises(ValueError):
        printed_current(output)
