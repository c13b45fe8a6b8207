# Resistor noise study tests

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[2]
STUDIES = ROOT / "studies"
SCRIPT = STUDIES / "resnoise.py"
OUT = ROOT / "build" / "tests" / "studies" / "resnoise"
PYTHON = sys.executable
sys.path.insert(0, str(STUDIES))

import decks  # noqa: E402
import resnoise  # noqa: E402


BOLTZMANN = 1.380649e-23
WIDTH = 1.41
TARGET_OHM = 10e3
CURRENT = 1e-6
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}

# Figures of the kit's res_xhigh_po at 1.41 um
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
BODY_TC = (lambda sheet: -1.47e-3 - 5e-7 * sheet, 2.7e-6)
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0

# Limits of each check
NOISE_TOLERANCE = 0.01
KIT_TOLERANCE = 0.005
TC_TOLERANCE = 1e-4
KIT_NOISE_FRACTION = 0.05
KIT_DRIFT = 0.01


def head_ohm(passives="nom"):
    weff = WIDTH - 0.056
    return 188.2 / (weff + 1.41) * HEAD_FACTOR[passives]


def body_ohm(length, passives="nom"):
    weff = WIDTH - 0.056
    return SHEET[passives] * (length - 0.0592) / weff


def length_for(ohm):
    # Size the length for a given zero-bias resistance at 25 C
    weff = WIDTH - 0.056
    return 0.0592 + (ohm - 2 * head_ohm()) * weff / SHEET["nom"]


LENGTH = length_for(TARGET_OHM)


def predicted_ohm(celsius, passives="nom", slips=(1, 1, 1, 1)):
    # Scale body and heads by their own coefficients
    #
    # The slips scale body tc1, body tc2, head tc1 and head tc2, so that a
    # test can show that a slipped coefficient would miss.
    rise = celsius - TNOM
    tc1 = BODY_TC[0](SHEET[passives]) * slips[0]
    body = body_ohm(LENGTH, passives) * (1 + tc1 * rise + BODY_TC[1] * slips[1] * rise ** 2)
    head = head_ohm(passives) * (1 + HEAD_TC[0] * slips[2] * rise + HEAD_TC[1] * slips[3] * rise ** 2)
    return body + 2 * head


def model_deck(passives, temperatures):
    # Write one deck with the kit's resistor and the copy side by side
    #
    # A 1 uA bias leaves 10 mV across each resistor, where the kit's voltage
    # coefficient moves it by far less than the tolerances here.
    condition = decks.Condition(f"models_{passives}", "tt", passives, 1.8, 27)
    lines = [f"* Kit and linear copy of res_xhigh_po, passives {passives}"]
    lines += decks.deck_header(condition, restored=True)[1:]
    lines += [
        f"ikit 0 kit dc {CURRENT:g} ac 1",
        f"xkit kit 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={LENGTH:.6f}",
        f"icopy 0 copy dc {CURRENT:g} ac 1",
        f"xcopy copy 0 0 lew_res_xhigh_po_1p41 l={LENGTH:.6f}",
        ".control",
        "set num_threads=1",
    ]
    if passives == "nom":
        lines += [
            "noise v(kit) ikit lin 1 1k 1k",
            "let kit_noise = onoise_spectrum",
            "print kit_noise",
            "noise v(copy) icopy lin 1 1k 1k",
            "let copy_noise = onoise_spectrum",
            "print copy_noise",
        ]
    for label in temperatures:
        lines += [
            f"option temp={TEMPERATURES[label]:g}",
            "op",
            f"let kit_{label} = v(kit) / {CURRENT:g}",
            f"let copy_{label} = v(copy) / {CURRENT:g}",
            f"print kit_{label} copy_{label}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_models(passives, temperatures):
    # Run one model deck and read its figures
    folder = OUT / f"models_{passives}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(model_deck(passives, temperatures))
    print(f"running the model deck at passives {passives}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    names = [f"{model}_{label}" for label in temperatures for model in ("kit", "copy")]
    if passives == "nom":
        names += ["kit_noise", "copy_noise"]
    return decks.read_figures(result.stdout, names, folder / "run.log")


@pytest.fixture(scope="module")
def models():
    # Run the three decks once for the module
    return {
        "nom": run_models("nom", TEMPERATURES),
        "high": run_models("high", ("room",)),
        "low": run_models("low", ("room",)),
    }


def noise_ohm(density, celsius):
    return density ** 2 / (4 * BOLTZMANN * (celsius + 273.15))


def relative(reading, reference):
    return abs(reading / reference - 1)


def write_netlist(tmp_path, body, name="core.spice"):
    # Wrap element lines in an lna_core definition
    netlist = tmp_path / name
    netlist.write_text("* Made-up core\n.subckt lna_core rfin src rfout vload vdd vss\n"
                       + body + ".ends lna_core\n")
    return netlist


def run_script(*arguments):
    print("running resnoise", *arguments)
    completed = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], capture_output=True,
                               text=True, cwd=ROOT, stdin=subprocess.DEVNULL)
    print(completed.stdout, completed.stderr)
    return completed


# Linear copy against the kit
def test_copy_shows_thermal_noise(models):
    figures = models["nom"]
    noise = noise_ohm(figures["copy_noise"], TEMPERATURES["room"])
    print(f"copy: {figures['copy_room']:.1f} ohm, noise of {noise:.1f} ohm")
    assert relative(noise, figures["copy_room"]) <= NOISE_TOLERANCE


# List the high passives as a miss
# At high passives the body's sheet resistance is 2300 ohm, which makes its
# tc1 -2.62e-3/K, and the copy reads 0.516 % under the kit at 27 C. The miss
# is listed in signoff/pending. strict makes a pass fail, so that the list
# follows the copy.
HIGH_MISS = pytest.mark.xfail(strict=True, reason="listed miss: the copy reads 0.516 % under the kit at high passives")


@pytest.mark.parametrize("passives", ["nom", pytest.param("high", marks=HIGH_MISS), "low"])
def test_copy_reads_kit_resistance(models, passives):
    # Compare at 27 C, 2 K above the body's tnom
    #
    # The copy applies the body's tc1 over those 2 K and the kit does not,
    # which leaves the copy about 0.5 % low.
    figures = models[passives]
    change = figures["copy_room"] / figures["kit_room"] - 1
    print(f"passives {passives}: kit {figures['kit_room']:.1f} ohm, copy "
          f"{figures['copy_room']:.1f} ohm, {100 * change:+.3f} %")
    assert abs(change) <= KIT_TOLERANCE


@pytest.mark.parametrize("label", ["cold", "room", "hot"])
def test_copy_follows_temperature_coefficients(models, label):
    reading = models["nom"][f"copy_{label}"]
    expected = predicted_ohm(TEMPERATURES[label])
    print(f"{TEMPERATURES[label]:g} C: copy {reading:.2f} ohm, predicted {expected:.2f} ohm")
    assert relative(reading, expected) <= TC_TOLERANCE


@pytest.mark.parametrize("slips", [(-1, 1, 1, 1), (2, 1, 1, 1), (1, 2, 1, 1), (1, -1, 1, 1),
                                   (1, 1, 2, 1), (1, 1, -1, 1), (1, 1, 1, 2), (1, 1, 1, -1)])
def test_slipped_coefficient_would_miss(models, slips):
    # Show that the tolerance catches a sign or factor-2 slip of any coefficient
    misses = [relative(models["nom"][f"copy_{label}"], predicted_ohm(TEMPERATURES[label], slips=slips))
              for label in ("cold", "hot")]
    print(f"slips {slips}: misses {misses[0]:.2e} and {misses[1]:.2e}")
    assert max(misses) > TC_TOLERANCE


def test_kit_body_has_no_noise_or_tc(models):
    # Hold the kit's known difference
    figures = models["nom"]
    noise = noise_ohm(figures["kit_noise"], TEMPERATURES["room"])
    drifts = [relative(figures[f"kit_{label}"], figures["kit_room"]) for label in ("cold", "hot")]
    message = ("known difference: ngspice simulates the kit's res_xhigh_po body as a behavioural "
               "element without thermal noise or temperature coefficient")
    print(f"{message}; kit noise of {noise:.1f} ohm for {figures['kit_room']:.1f} ohm, "
          f"drift {100 * max(drifts):.3f} % from -40 to 85 C")
    assert noise < KIT_NOISE_FRACTION * figures["kit_room"], (
        "the kit's res_xhigh_po now shows thermal noise, so the known difference no longer holds")
    assert max(drifts) <= KIT_DRIFT, (
        "the kit's res_xhigh_po now moves with temperature, so the known difference no longer holds")


# R2 in the netlist
R2_LINE = "XR2 {0} {1} vss sky130_fd_pr__res_xhigh_po_1p41 L=6.735 mult=1 m=1\n"
DECOY_LINE = "XR1 reference vload vss sky130_fd_pr__res_xhigh_po_1p41 L=3.29 mult=1 m=1\n"


@pytest.mark.parametrize("nodes", [("rfin", "reference"), ("reference", "rfin")])
def test_r2_found_either_way_round(tmp_path, nodes):
    core = decks.read_core(write_netlist(tmp_path, DECOY_LINE + R2_LINE.format(*nodes)))
    assert decks.find_r2(core) == ["xr2"]


@pytest.mark.parametrize("first", ["r2", "decoy"])
def test_r2_found_beside_resistor_on_rfin(tmp_path, first):
    # Tell R2 from a resistor that shares one of its nets, in both orders
    decoy = "XRX rfin vload vss sky130_fd_pr__res_xhigh_po_1p41 L=9 mult=1 m=1\n"
    lines = [R2_LINE.format("rfin", "reference"), decoy]
    if first == "decoy":
        lines.reverse()
    core = decks.read_core(write_netlist(tmp_path, "".join(lines)))
    assert decks.find_r2(core) == ["xr2"]


def test_r2_found_in_extracted_pieces(tmp_path):
    line = ("X23 rfin__label2xt0 reference__label0xt1 untied_substrate "
            "sky130_fd_pr__res_xhigh_po_1p41 l=6.735\n"
            "Rw1 rfin rfin__label2xt0 0.5\n")
    core = decks.read_core(write_netlist(tmp_path, line))
    assert decks.find_r2(core) == ["x23"]


def test_r2_missing_fails(tmp_path):
    core = decks.read_core(write_netlist(tmp_path, DECOY_LINE))
    with pytest.raises(decks.StudyError, match="R2 is not found"):
        decks.find_r2(core)


def test_two_r2_candidates_fail(tmp_path):
    body = R2_LINE.format("rfin", "reference") + R2_LINE.replace("XR2", "XR9").format("reference", "rfin")
    core = decks.read_core(write_netlist(tmp_path, body))
    with pytest.raises(decks.StudyError, match="2 resistors join rfin and reference"):
        decks.find_r2(core)


def test_r2_of_another_kind_fails(tmp_path):
    body = R2_LINE.replace("xhigh_po", "high_po").format("rfin", "reference")
    core = decks.read_core(write_netlist(tmp_path, body))
    with pytest.raises(decks.StudyError, match="not a res_xhigh_po"):
        decks.find_r2(core)


def test_restored_text_keeps_r2_and_other_kinds(tmp_path):
    body = (DECOY_LINE + R2_LINE.format("rfin", "reference")
            + "XRF vload vdd vss sky130_fd_pr__res_high_po_5p73 L=0.515 mult=1 m=1\n")
    core = decks.read_core(write_netlist(tmp_path, body))
    restored = decks.restored_text(core, keep=decks.find_r2(core))
    assert "XR1 reference vload vss lew_res_xhigh_po_1p41" in restored
    assert "XR2 rfin reference vss sky130_fd_pr__res_xhigh_po_1p41" in restored
    assert "sky130_fd_pr__res_high_po_5p73" in restored
    assert "lew_res_xhigh_po_1p41 L=6.735" in decks.restored_text(core)


# Figures of a run
@pytest.mark.parametrize("text, fragment", [
    ("idd_ma = 2.9\n", "nf_db is missing"),
    ("nf_db = 2.3.1\n", "is not a number"),
    ("nf_db = abc\n", "is not a number"),
    ("nf_db = nan\n", "is not a number"),
    ("nf_db = 1e999\n", "is not finite"),
    ("nf_db = 2.3\nnf_db = 2.4\n", "printed 2 times"),
])
def test_garbled_or_missing_figure_fails(text, fragment):
    with pytest.raises(decks.StudyError, match=fragment):
        decks.read_figures(text, ("nf_db",), "run.log")


def test_figure_is_read():
    text = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nnf_db = 2.3008534471e+00\n"
    assert decks.read_figures(text, ("nf_db",), "run.log") == {"nf_db": 2.3008534471}


@pytest.mark.parametrize("returncode, stdout, fragment", [
    (1, "nf_db = 2.3\n", "ngspice failed"),
    (0, "nf_db = 2.3.1\n", "is not a number"),
    (0, "", "is missing"),
])
def test_failed_run_fails_the_study(tmp_path, monkeypatch, returncode, stdout, fragment):
    # Stand in for ngspice so that no deck is simulated
    def fake(command, **options):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(decks.subprocess, "run", fake)
    runs = [decks.Run("ss_kit_noise", "noise", decks.CONDITIONS["ss"], "* cells\n", False, ("nf_db",)),
            decks.Run("ss_restored_noise", "noise", decks.CONDITIONS["ss"], "* cells\n", True, ("nf_db",))]
    with pytest.raises(decks.StudyError, match=fragment):
        decks.run_all(runs, tmp_path, "resnoise")


# Cost bound
@pytest.mark.parametrize("restored, r2_kit, passes", [
    (2.3999, 2.3, True),
    (2.4001, 2.3, False),
    (2.3, 2.3999, True),
    (2.3, 2.4001, True),
])
def test_cost_bound(restored, r2_kit, passes):
    cost = resnoise.r2_cost(restored, r2_kit)
    print(f"cost {cost:+.4f} dB")
    if passes:
        resnoise.check_cost(cost)
    else:
        with pytest.raises(decks.StudyError, match="at or over"):
            resnoise.check_cost(cost)


def test_cost_at_bound_fails():
    with pytest.raises(decks.StudyError):
        resnoise.check_cost(resnoise.COST_BOUND_DB)


@pytest.mark.parametrize("cost, status", [(0.0999, 0), (0.1001, 1)])
def test_study_exit_status_follows_cost(tmp_path, monkeypatch, capsys, cost, status):
    # Feed made-up figures through the whole study
    def fake(runs, work, program):
        work.mkdir(parents=True, exist_ok=True)
        results = {}
        for run in runs:
            figures = {"idd_ma": 3.0, "ga_db": 17.0, "s11_db": -15.0, "nf_db": 2.0}
            if run.name == "ss_restored_noise":
                figures["nf_db"] = 2.0 + cost
            results[run.name] = {name: figures[name] for name in run.figures}
        return results
    monkeypatch.setattr(decks, "run_all", fake)
    netlist = write_netlist(tmp_path, DECOY_LINE + R2_LINE.format("rfin", "reference"))
    assert resnoise.main(["sky130", str(netlist), "--work", str(tmp_path / "work")]) == status
    record = json.loads((tmp_path / "work" / "values.json").read_text())
    assert math.isclose(record["r2_cost_db"], cost, abs_tol=1e-9)
    assert record["r2"] == ["XR2"]
    assert "| ss | 3.0000 | 3.0000 |" in (tmp_path / "work" / "table.md").read_text()


# Inputs
def test_missing_netlist_fails(tmp_path):
    completed = run_script("sky130", tmp_path / "absent.spice", "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert "netlist not found" in completed.stderr


@pytest.mark.parametrize("kit, fragment", [("foo", "unknown kit foo"), ("ihp", "rppd")])
def test_unknown_or_other_kit_fails(tmp_path, kit, fragment):
    netlist = write_netlist(tmp_path, R2_LINE.format("rfin", "reference"))
    completed = run_script(kit, netlist, "--work", tmp_path / "work")
    assert completed.returncode == 1
    assert fragment in completed.stderr
