import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TRIM = os.path.join(ROOT, "benches", "ota", "trim.inc")
RDEG = os.path.join(ROOT, "cells", "ota_rdeg.toml")
TARGET = 9.8e6
UNIT_FARAD = 187.5e-15
VDD = 1.2


# DRAWN TAPS
# Units from A to each tap, rounded half away from zero as the res_array kind does
def tap_units(path):
    with open(path, "rb") as file:
        keys = tomllib.load(file)
    series, low, high, taps = keys["series"], keys["tap_low"], keys["tap_high"], keys["taps"]
    first = series * low / high
    step = (high / low) ** (1 / (taps - 1))
    return [math.floor(first * step ** k + 0.5) for k in range(taps)], series / high


def include_ratios(path):
    with open(path, encoding="utf-8") as file:
        lines = [line.split() for line in file if line.startswith("compose ratios values")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} ratio lines in {path}, not one")
    return [float(value) for value in lines[0][3:]]


# DECK
# Four strings of ideal unit resistors at the drawn taps, wired as the tuning
# include wires the replica's, and an ideal capacitor as cap_cmim.
def deck(units, unit_ohm, unit_farad, replica=True):
    steps = [units[0]] + [units[k] - units[k - 1] for k in range(1, len(units))]
    nodes = ["a"] + [f"t{k}" for k in range(len(units))]
    resistors = [f"R{k} {nodes[k]} {nodes[k + 1]} {{{count} * unit_ohm}}" for k, count in enumerate(steps)]
    strings = [
        "IBIAS 0 ra0 10u",
        *[f"XRA{k} ra{k - 1} ra{k} sense{k} ra_string" for k in range(1, 5)],
        "VRA4 ra4 0 0",
        "BDRIVE drive 0 V = v(sense1) + v(sense2) + v(sense3) + v(sense4)",
    ]
    return "\n".join([
        "* trim selection at a fixed Ra and unit capacitor",
        f".param vdd = {VDD}",
        f".param unit_ohm = {unit_ohm:.12g}",
        f".param unit_farad = {unit_farad:.12g}",
        ".subckt ota_rdeg a t0 t1 t2 t3 t4 t5 t6 t7 b",
        *resistors,
        ".ends",
        ".subckt cap_cmim plus minus w=1 l=1",
        "C1 plus minus {unit_farad}",
        ".ends",
        *(strings if replica else []),
        f".include {TRIM}",
        ".control",
        "op",
        "let ra_after_ohm = v(drive) / (4 * i(VRA4))",
        "echo \"ra_after_ohm = $&ra_after_ohm\"",
        *[f"let select{k} = v(sel{k})\necho \"select{k} = $&select{k}\"" for k in range(8)],
        ".endc",
        ".end",
    ]) + "\n"


def run(text, folder):
    path = os.path.join(folder, "trim.sp")
    with open(path, "w", encoding="utf-8") as file:
        file.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return result, figures


def chosen(result, figures):
    if result.returncode != 0 or len(figures.get("trim_code", [])) != 1:
        return None
    return int(float(figures["trim_code"][0]))


# The unit resistance that puts fc at Ra times UNIT_FARAD on the boundary
# between codes below and below + 1, where their fc lie equally far from
# 9.8 MHz.
def boundary_ohm(units, below):
    lower, upper = units[7 - below], units[7 - below - 1]
    return (1 / lower + 1 / upper) / (2 * TARGET * 2 * math.pi * math.sqrt(2) * 16 * UNIT_FARAD)


def main():
    problems = []
    try:
        units, nominal = tap_units(RDEG)
        ratios = include_ratios(TRIM)
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"the drawn taps or the include's ratios cannot be read ({error!r})")
        print("ota trim cases: FAIL")
        sys.exit(1)

    # The include's ratios are the drawn taps'
    drawn = [nominal / units[7 - code] for code in range(8)]
    if len(ratios) != 8 or any(abs(given - expected) > 1e-6 for given, expected in zip(ratios, drawn)):
        problems.append(f"ratios {ratios} against the drawn taps' {[round(value, 6) for value in drawn]}")

    with tempfile.TemporaryDirectory() as folder:
        # Just past three boundaries in both directions, and beyond both ends
        cases = []
        for below in (0, 3, 6):
            ohm = boundary_ohm(units, below)
            cases.append((f"fc just over the boundary of codes {below} and {below + 1}", ohm * (1 - 1e-4), below))
            cases.append((f"fc just under the boundary of codes {below} and {below + 1}", ohm * (1 + 1e-4), below + 1))
        cases.append(("fc far over every code", boundary_ohm(units, 0) * 0.7, 0))
        cases.append(("fc far under every code", boundary_ohm(units, 6) * 1.3, 7))
        for case, ohm, expected in cases:
            result, figures = run(deck(units, ohm, UNIT_FARAD), folder)
            code = chosen(result, figures)
            if code != expected:
                problems.append(f"{case}: code {code} against {expected} ({result.stderr.strip()[-200:]!r})")
                continue

            # The SEL nets and the replica's strings follow the code
            tap = 7 - code
            selects = [float(figures.get(f"select{k}", ["nan"])[-1]) for k in range(8)]
            if any(abs(value - (VDD if k == tap else 0.0)) > 1e-6 for k, value in enumerate(selects)):
                problems.append(f"{case}: SEL nets {selects} for tap T{tap}")
            after = float(figures.get("ra_after_ohm", ["nan"])[-1])
            if not abs(after / (units[tap] * ohm) - 1) < 1e-5:
                problems.append(f"{case}: Ra after the trim {after} ohm against {units[tap] * ohm} ohm at tap T{tap}")

        # Missing or garbled inputs
        boundary = boundary_ohm(units, 3)
        for case, text in (
            ("no replica strings", deck(units, boundary, UNIT_FARAD, replica=False)),
            ("negative Ra", deck(units, -boundary, UNIT_FARAD)),
            ("no unit capacitance", deck(units, boundary, 0.0)),
        ):
            result, figures = run(text, folder)
            if result.returncode == 0 or "trim_code" in figures:
                problems.append(f"{case}: not refused (exit {result.returncode}, trim_code {figures.get('trim_code')})")

    for problem in problems:
        print(problem)
    print(f"ota trim cases: {'FAIL' if problems else 'PASS'}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
