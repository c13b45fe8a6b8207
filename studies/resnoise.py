# Resistor noise study of the SKY130 core

import argparse
import json
import math
import sys
from pathlib import Path

import decks
from decks import CONDITIONS, Run, StudyError


PROGRAM = "resnoise"
COST_BOUND_DB = 0.1
BENCH_FIGURES = {
    "op": ("idd_ma",),
    "sp": ("ga_db", "s11_db"),
    "noise": ("nf_db",),
}
MODELS = ("kit", "restored")
R2_KIT = "restored_r2_kit"


def plan_runs(core, r2):
    # List the op, sp and noise runs of each condition and model
    texts = {
        "kit": "\n".join(core.text) + "\n",
        "restored": decks.restored_text(core),
    }
    runs = []
    for condition in CONDITIONS.values():
        for model in MODELS:
            for bench, figures in BENCH_FIGURES.items():
                runs.append(Run(f"{condition.name}_{model}_{bench}", bench, condition,
                                texts[model], model == "restored", figures))

    # Put R2 alone back on the kit model at ss
    runs.append(Run(f"ss_{R2_KIT}_noise", "noise", CONDITIONS["ss"],
                    decks.restored_text(core, keep=r2), True, BENCH_FIGURES["noise"]))
    return runs


def gather(results):
    # Collect the figures of each condition and model
    values = {}
    for condition in CONDITIONS:
        values[condition] = {}
        for model in MODELS:
            figures = {}
            for bench in BENCH_FIGURES:
                figures.update(results[f"{condition}_{model}_{bench}"])
            values[condition][model] = figures
    values["ss"][R2_KIT] = dict(results[f"ss_{R2_KIT}_noise"])
    return values


def r2_cost(restored_db, r2_kit_db):
    # Check the NF that R2's restored noise costs at ss
    cost = restored_db - r2_kit_db
    if not math.isfinite(cost):
        raise StudyError(f"R2's cost at ss is not a number ({restored_db} - {r2_kit_db})")
    return cost


def check_cost(cost):
    if cost >= COST_BOUND_DB:
        raise StudyError(f"R2's restored noise costs {cost:.4f} dB of NF at ss, "
                         f"at or over the study's bound of {COST_BOUND_DB:g} dB")


def table(values, r2, netlist):
    # Lay out one row per condition
    lines = [
        "# Resistor noise study of the SKY130 core",
        "",
        f"Netlist `{netlist}`. The kit column runs the kit's res_xhigh_po, whose body ngspice "
        "simulates without thermal noise or temperature coefficient. The restored column runs "
        "the linear copy in its place.",
        "",
        "| Condition | IDD kit (mA) | IDD restored (mA) | Change (%) | NF kit (dB) | NF restored (dB) "
        "| Change (dB) | GA kit (dB) | GA restored (dB) | S11 kit (dB) | S11 restored (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for condition in CONDITIONS:
        kit = values[condition]["kit"]
        restored = values[condition]["restored"]
        idd_change = 100 * (restored["idd_ma"] / kit["idd_ma"] - 1)
        nf_change = restored["nf_db"] - kit["nf_db"]
        lines.append(
            f"| {condition} | {kit['idd_ma']:.4f} | {restored['idd_ma']:.4f} | {idd_change:+.2f} "
            f"| {kit['nf_db']:.4f} | {restored['nf_db']:.4f} | {nf_change:+.4f} "
            f"| {kit['ga_db']:.3f} | {restored['ga_db']:.3f} "
            f"| {kit['s11_db']:.3f} | {restored['s11_db']:.3f} |")
    ss = values["ss"]
    cost = values["r2_cost_db"]
    lines += [
        "",
        f"R2 ({' + '.join(name.upper() for name in r2)}) costs {cost:.4f} dB of NF at ss. "
        f"The restored deck reads {ss['restored']['nf_db']:.4f} dB, and the same deck with R2 "
        f"alone on the kit model reads {ss[R2_KIT]['nf_db']:.4f} dB. "
        f"The study's bound is {COST_BOUND_DB:g} dB.",
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog=PROGRAM)
    parser.add_argument("kit")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--work", type=Path, default=decks.ROOT / "build" / "sky130" / "resnoise")
    arguments = parser.parse_args(argv)
    try:
        decks.check_kit(arguments.kit, PROGRAM)
        core = decks.read_core(arguments.netlist)
        r2 = decks.find_r2(core)
        print(f"{PROGRAM}: R2 is {' + '.join(name.upper() for name in r2)} in {arguments.netlist}")

        # Run and tabulate
        results = decks.run_all(plan_runs(core, r2), arguments.work, PROGRAM)
        values = gather(results)
        cost = r2_cost(values["ss"]["restored"]["nf_db"], values["ss"][R2_KIT]["nf_db"])
        values["r2_cost_db"] = cost
        text = table(values, r2, arguments.netlist)
        print(text, end="")
        (arguments.work / "table.md").write_text(text)
        record = {
            "netlist": str(arguments.netlist),
            "r2": [name.upper() for name in r2],
            "conditions": {name: values[name] for name in CONDITIONS},
            "r2_cost_db": cost,
            "r2_cost_bound_db": COST_BOUND_DB,
            "matching": decks.matching_values(),
        }
        (arguments.work / "values.json").write_text(json.dumps(record, indent=2) + "\n")
        print(f"{PROGRAM}: wrote {arguments.work / 'table.md'} and {arguments.work / 'values.json'}")

        # Hold R2's cost to the bound
        check_cost(cost)
        print(f"{PROGRAM}: R2's cost at ss is under {COST_BOUND_DB:g} dB")
        return 0
    except StudyError as error:
        print(f"{PROGRAM}: ERROR {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
