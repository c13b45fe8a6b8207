# Cascade cross-check against scikit-rf

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASCADE = ROOT / "sizing" / "cascade.tcl"

# Limits of the cross-check
MAGNITUDE_LIMIT_DB = 0.01
PHASE_LIMIT_DEGREES = 0.1
ENTRIES = ("s11", "s12", "s21", "s22")

# Relative tolerance for finding the frequency in a file, as in touchstone::at
FREQUENCY_TOLERANCE = 1e-9


class CheckError(Exception):
    """The check cannot run."""


def phase_error(value, reference):
    # Wrap the difference into -180..180 degrees
    difference = math.degrees(math.atan2(value.imag, value.real) - math.atan2(reference.imag, reference.real))
    return (difference + 180.0) % 360.0 - 180.0


def compare(tcl, scikit):
    """Compare two matrices given as dicts of s11, s12, s21, s22 to complex.

    Returns the rows (entry, magnitude error in dB, phase error in degrees,
    within limits) and whether every entry is within the limits. The errors
    are the Tcl value less the scikit-rf value.
    """
    rows = []
    for name in ENTRIES:
        if name not in tcl or name not in scikit:
            raise CheckError(f"entry {name} is missing")
        value = complex(tcl[name])
        reference = complex(scikit[name])

        # Refuse values without a dB value or phase
        if not all(math.isfinite(part) for part in (value.real, value.imag, reference.real, reference.imag)):
            raise CheckError(f"{name} is not finite (Tcl {value}, scikit-rf {reference})")
        if abs(value) == 0.0 or abs(reference) == 0.0:
            raise CheckError(f"{name} has a zero magnitude (Tcl {value}, scikit-rf {reference})")

        # Take the errors
        magnitude_error = 20.0 * math.log10(abs(value)) - 20.0 * math.log10(abs(reference))
        angle_error = phase_error(value, reference)
        within = abs(magnitude_error) <= MAGNITUDE_LIMIT_DB and abs(angle_error) <= PHASE_LIMIT_DEGREES
        rows.append((name, magnitude_error, angle_error, within))
    return rows, all(row[3] for row in rows)


def scikit_cascade(first, second, frequency):
    # Load scikit-rf
    try:
        import skrf
    except ImportError as error:
        raise CheckError(f"scikit-rf is not installed ({error}); python3 -m pip install scikit-rf")

    # Read both stages
    networks = []
    for path in (first, second):
        if not Path(path).is_file():
            raise CheckError(f"{path}: no such file")
        try:
            networks.append(skrf.Network(str(path)))
        except Exception as error:
            raise CheckError(f"{path}: scikit-rf cannot read it: {error}")
        if networks[-1].nports != 2:
            raise CheckError(f"{path}: {networks[-1].nports} ports where a stage has 2")

    # Cascade the first stage into the second
    try:
        cascode = networks[0] ** networks[1]
    except Exception as error:
        raise CheckError(f"scikit-rf cannot cascade {first} and {second}: {error}")

    # Pick the sweep point
    points = [index for index, point in enumerate(cascode.f)
              if abs(point - frequency) <= FREQUENCY_TOLERANCE * abs(frequency)]
    if not points:
        raise CheckError(f"no point at {frequency:g} Hz in the cascade of {first} and {second}")
    matrix = cascode.s[points[0]]
    return {"s11": matrix[0, 0], "s12": matrix[0, 1], "s21": matrix[1, 0], "s22": matrix[1, 1]}


def parse_tcl(text):
    # Read the four lines of sizing/cascade.tcl
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ENTRIES or fields[0] in values:
            raise CheckError(f"cannot parse the Tcl cascade line \"{line}\"")
        try:
            values[fields[0]] = complex(float(fields[1]), float(fields[2]))
        except ValueError:
            raise CheckError(f"cannot parse the Tcl cascade line \"{line}\"")
        if not all(math.isfinite(part) for part in (values[fields[0]].real, values[fields[0]].imag)):
            raise CheckError(f"the Tcl cascade line \"{line}\" is not finite")
    missing = [name for name in ENTRIES if name not in values]
    if missing:
        raise CheckError(f"the Tcl cascade printed no line for {', '.join(missing)}")
    return values


def tcl_cascade(first, second, frequency, tclsh="tclsh"):
    # Run the Tcl cascade
    command = [tclsh, str(CASCADE), str(first), str(second), repr(float(frequency))]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise CheckError(f"cannot run {tclsh}: {error}")
    if result.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed with status {result.returncode}: {result.stderr.strip()}")
    return parse_tcl(result.stdout)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Compare the Tcl cascade of two stages with scikit-rf.")
    parser.add_argument("first", help="Touchstone file of the first stage")
    parser.add_argument("second", help="Touchstone file of the second stage")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency in Hz")
    parser.add_argument("--tclsh", default="tclsh", help="Tcl shell that runs sizing/cascade.tcl")
    options = parser.parse_args(arguments)

    # Cascade both ways and compare
    try:
        print(f"cascade_xcheck: {options.first} then {options.second} at {options.freq:g} Hz", flush=True)
        for path in (options.first, options.second):
            if not Path(path).is_file():
                raise CheckError(f"{path}: no such file")

        print("cascade_xcheck: scikit-rf cascade", flush=True)
        scikit = scikit_cascade(options.first, options.second, options.freq)
        print("cascade_xcheck: Tcl cascade", flush=True)
        tcl = tcl_cascade(options.first, options.second, options.freq, options.tclsh)
        rows, passed = compare(tcl, scikit)
    except CheckError as error:
        print(f"cascade_xcheck: cannot run: {error}", file=sys.stderr)
        print("cascade_xcheck: FAIL")
        return 2

    # Report each entry
    for name, magnitude_error, angle_error, within in rows:
        verdict = "ok" if within else "PAST LIMIT"
        print(f"cascade_xcheck: {name} magnitude error {magnitude_error:+.3e} dB (limit {MAGNITUDE_LIMIT_DB} dB), "
              f"phase error {angle_error:+.3e} degrees (limit {PHASE_LIMIT_DEGREES} degrees) {verdict}")
    print(f"cascade_xcheck: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
