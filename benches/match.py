# Bench matching generator

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/match.py"
FREQUENCY = 2.44e9
Z0 = 50.0
BLOCK_RATIO = 100.0
COUT_MAX = 1.5e-12
ITERATIONS = 50
ENTRIES = ("s11", "s12", "s21", "s22")

# Kit model lines and supply of each kit at tt
# The SG13G2 .spiceinit loads the OSDI models through $PDK, which this
# machine sets to sky130A, so the SG13G2 run sets PDK itself.
KITS = {
    "sky130": {
        "title": "SKY130",
        "models": [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"],
        "supply": 1.8,
        "environment": {},
        "spiceinit": None,
    },
    "ihp": {
        "title": "SG13G2",
        "models": [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"],
        "supply": 1.2,
        "environment": {"PDK": "ihp-sg13g2"},
        "spiceinit": "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    },
}


class MatchError(Exception):
    pass


def read_bench_inductance(path):
    # Read the degeneration inductor from the sizing file's bench entry
    if not path.is_file():
        raise MatchError(f"sizing file not found: {path}")
    for line in path.read_text().splitlines():
        found = re.match(r"^bench\s+\{l1\s+(\S+)\}\s*$", line)
        if found:
            try:
                value = float(found.group(1))
            except ValueError:
                raise MatchError(f"{path}: bench l1 is not a number: {found.group(1)}")
            if not value > 0:
                raise MatchError(f"{path}: bench l1 must be positive, not {value}")
            return value
    raise MatchError(f"{path}: no line 'bench {{l1 VALUE}}'")


def characterisation_deck(kit, netlist, degeneration, result):
    # Write the core with its degeneration, a choke load and blocked ports
    #
    # The choke carries the drain current from vload at DC and is open at
    # 2.44 GHz, and the 1 F blocks keep the ports' DC off the core's bias, so
    # that the two-port is the core with its degeneration inductor alone.
    settings = KITS[kit]
    lines = [f"Core two-port for the bench matching networks, {settings['title']}, tt"]
    lines += settings["models"]
    lines += [
        ".temp 27",
        f".include {netlist}",
        f"vsupply vdd 0 dc {settings['supply']}",
        "xdut rfin src rfout vload vdd 0 lna_core",
        "vport1 port_in 0 dc 0 ac 1 portnum 1 z0 50",
        "cblock_in port_in rfin 1",
        f"ls src 0 {degeneration:.6g}",
        "lchoke rfout vload 1m",
        "cblock_out rfout port_out 1",
        "vport2 port_out 0 dc 0 ac 0 portnum 2 z0 50",
        ".control",
        "set num_threads=1",
        "op",
        f"sp lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
    ]
    lines.append(f"echo \"frequency $&frequency\" > {result}")
    for name, vector in zip(ENTRIES, ("s_1_1", "s_1_2", "s_2_1", "s_2_2")):
        lines.append(f"let {name}_re = real({vector})")
        lines.append(f"let {name}_im = imag({vector})")
        lines.append(f"echo \"{name} $&{name}_re $&{name}_im\" >> {result}")
    lines.append(f"echo \"end\" >> {result}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_result(path):
    # Read the two-port, refusing a missing, short or garbled file
    if not Path(path).is_file():
        raise MatchError(f".sp result not found: {path}")
    values = {}
    ended = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise MatchError(f"{path} line {number} follows the end line: {line}")
        if words == ["end"]:
            ended = True
            continue
        name = words[0]
        expected = 2 if name == "frequency" else 3
        if name not in ENTRIES + ("frequency",) or len(words) != expected:
            raise MatchError(f"{path} line {number} is garbled: {line}")
        if name in values:
            raise MatchError(f"{path} line {number} gives {name} a second time")
        try:
            numbers = [float(word) for word in words[1:]]
        except ValueError:
            raise MatchError(f"{path} line {number} holds no number: {line}")
        if not all(math.isfinite(value) for value in numbers):
            raise MatchError(f"{path} line {number} holds a value that is not finite: {line}")
        values[name] = numbers[0] if name == "frequency" else complex(*numbers)
    if not ended:
        raise MatchError(f"{path} stops before its end line")
    for name in ENTRIES + ("frequency",):
        if name not in values:
            raise MatchError(f"{path} gives no {name}")
    if abs(values["frequency"] - FREQUENCY) > 1.0:
        raise MatchError(f"{path} is at {values['frequency']:.6g} Hz, not {FREQUENCY:.6g} Hz")
    return [[values["s11"], values["s12"]], [values["s21"], values["s22"]]]


def s_to_y(s):
    # Convert a two-port from S to Y in Z0
    (s11, s12), (s21, s22) = s
    denominator = (1 + s11) * (1 + s22) - s12 * s21
    if abs(denominator) < 1e-12:
        raise MatchError("the two-port has no Y matrix")
    y11 = ((1 - s11) * (1 + s22) + s12 * s21) / denominator / Z0
    y12 = -2 * s12 / denominator / Z0
    y21 = -2 * s21 / denominator / Z0
    y22 = ((1 + s11) * (1 - s22) + s12 * s21) / denominator / Z0
    return [[y11, y12], [y21, y22]]


def l_section(admittance, omega, side):
    # Match an admittance with a shunt inductor and a series capacitor
    #
    # The shunt inductor at the device leaves the conductance G with a
    # susceptance whose impedance has a real part of Z0, and the series
    # capacitor toward the port cancels what reactance is left.
    conductance = admittance.real
    susceptance = admittance.imag
    if not 0 < conductance < 1 / Z0:
        raise MatchError(
            f"the {side} conductance {conductance:.6g} S lies outside (0, {1 / Z0:g}) S, "
            "so a shunt inductor and a series capacitor cannot match it to 50 ohm"
        )
    target = -math.sqrt(conductance / Z0 - conductance ** 2)
    if susceptance - target <= 0:
        raise MatchError(f"the {side} match needs a negative inductor")
    inductor = 1 / (omega * (susceptance - target))
    reactance = -target / (conductance ** 2 + target ** 2)
    capacitor = 1 / (omega * reactance)
    return inductor, capacitor


def network_admittance(inductor, capacitor, omega):
    # Admittance of the shunt inductor beside the series capacitor and port
    return 1 / (1j * omega * inductor) + 1 / (Z0 + 1 / (1j * omega * capacitor))


def match(s, frequency=FREQUENCY):
    # Match both ports, each with the other's network in place
    omega = 2 * math.pi * frequency
    (y11, y12), (y21, y22) = s_to_y(s)
    source = 1 / Z0
    previous = None
    for _ in range(ITERATIONS):
        output = y22 - y12 * y21 / (y11 + source)
        load_inductor, output_capacitor = l_section(output, omega, "output")
        load = network_admittance(load_inductor, output_capacitor, omega)
        inner = y11 - y12 * y21 / (y22 + load)
        input_inductor, input_capacitor = l_section(inner, omega, "input")
        source = network_admittance(input_inductor, input_capacitor, omega)
        values = (input_inductor, input_capacitor, load_inductor, output_capacitor)
        if previous and all(abs(a - b) <= 1e-9 * abs(b) for a, b in zip(values, previous)):
            break
        previous = values
    else:
        raise MatchError(f"the two matches did not settle in {ITERATIONS} rounds")
    return {
        "lin": input_inductor,
        "cin": input_capacitor,
        "ld": load_inductor,
        "cout": output_capacitor,
    }


def include_text(kit, values, degeneration, origin):
    # Write the include with its generator named first
    if values["cout"] > COUT_MAX:
        raise MatchError(
            f"the output series capacitor comes out at {values['cout'] * 1e12:.3f} pF, "
            f"over the {COUT_MAX * 1e12:.1f} pF that the 100 MHz rejection allows"
        )
    lines = [
        f"* Bench matching networks, {KITS[kit]['title']}",
        f"* Generated by {GENERATOR} from ngspice .sp of the core's {origin} netlist at tt. Do not edit.",
        "* The shunt inductors face the core and the series capacitors the ports.",
        "* lin returns to ground through cblock, at least 100 times cin.",
        f".param ls = {degeneration:.6g}",
        f".param lin = {values['lin']:.6g}",
        f".param cin = {values['cin']:.6g}",
        f".param cblock = {BLOCK_RATIO * values['cin']:.6g}",
        f".param ld = {values['ld']:.6g}",
        f".param cout = {values['cout']:.6g}",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, work, kit):
    # Run one ngspice deck in its own folder, with the kit's environment
    settings = KITS[kit]
    environment = dict(os.environ)
    environment.update(settings["environment"])
    if settings["spiceinit"]:
        spiceinit = Path(os.path.expandvars(settings["spiceinit"]))
        if not spiceinit.is_file():
            raise MatchError(f"the kit's .spiceinit is missing: {spiceinit}")
        (work / ".spiceinit").write_text(spiceinit.read_text())
    command = ["ngspice", "-b", deck.name]
    print("match: running ngspice on", deck)
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, env=environment)
    (work / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MatchError(f"ngspice failed on {deck}, see {work / 'ngspice.log'}")


def main(argv):
    parser = argparse.ArgumentParser(prog="match")
    parser.add_argument("kit")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--work", type=Path, default=None)
    parser.add_argument("--origin", choices=("schematic", "extracted"), default="schematic",
                        help="what the netlist is, for the include's header")
    parser.add_argument("--result", type=Path, default=None,
                        help="read this .sp result instead of running ngspice")
    arguments = parser.parse_args(argv)
    try:
        if arguments.kit not in KITS:
            raise MatchError(f"unknown kit {arguments.kit} (known: {', '.join(sorted(KITS))})")
        degeneration = read_bench_inductance(ROOT / "sizing" / f"lna_{arguments.kit}.tcl")

        # Simulate the core, or read a given result
        result = arguments.result
        if result is None:
            if not arguments.netlist.is_file():
                raise MatchError(f"netlist not found: {arguments.netlist}")
            work = arguments.work or ROOT / "build" / arguments.kit / "match"
            work.mkdir(parents=True, exist_ok=True)
            deck = work / "core_sp.sp"
            deck.write_text(characterisation_deck(
                arguments.kit, arguments.netlist.resolve(), degeneration, "core_sp.txt"))
            run_ngspice(deck, work, arguments.kit)
            result = work / "core_sp.txt"

        # Match and write
        values = match(read_result(result))
        arguments.output.write_text(include_text(arguments.kit, values, degeneration, arguments.origin))
        for name in ("lin", "cin", "ld", "cout"):
            print(f"match: {name} = {values[name]:.6g}")
        print(f"match: wrote {arguments.output}")
        return 0
    except MatchError as error:
        print(f"match: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
