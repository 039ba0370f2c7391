import math
import os
import sys

HELD = "v(idiff)"
SWING = "v(iswing)"
FILTER = "v(vout)"
LEAST_VDS = ("least_vds_a_v", "least_vds_b_v")
USAGE = "usage: fourier.py [--filter] [LOG]"


def fail(message):
    print(f"fourier: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        fail(f"unparsed line {line!r}")
    if not math.isfinite(value):
        fail(f"not a finite number in {line!r}")
    return value


# HARMONICS
# ngspice prints the table after "Fourier analysis for SIGNAL:", a header and
# a rule, then one row per harmonic: number, frequency, magnitude, phase and
# the two normalised columns.
def harmonics(lines, signal):
    starts = [index for index, line in enumerate(lines) if line.strip() == f"Fourier analysis for {signal}:"]
    if not starts:
        fail(f"no Fourier analysis for {signal}")
    rows = {}
    body = lines[starts[-1] + 1:]
    rule = next((index for index, line in enumerate(body) if line.startswith("--------")), None)
    if rule is None:
        fail(f"no table after the Fourier heading for {signal}")
    for line in body[rule + 1:]:
        if not line.strip():
            break
        fields = line.split()
        if len(fields) != 6:
            fail(f"unparsed line {line!r}")
        harmonic = number(fields[0], line)
        rows[int(harmonic)] = number(fields[2], line)
    for needed in (1, 3):
        if needed not in rows:
            fail(f"harmonic {needed} of {signal} is missing")
    return rows


def hd3(lines, signal):
    rows = harmonics(lines, signal)
    if rows[1] <= 0:
        fail(f"the fundamental of {signal} is {rows[1]}")
    if rows[3] <= 0:
        fail(f"the third harmonic of {signal} is {rows[3]}, no level in dB")
    return 20 * math.log10(rows[3] / rows[1])


# FIGURES OF THE DECK
def figure(lines, name):
    values = [line.partition(" = ")[2] for line in lines if line.partition(" = ")[0].strip() == name]
    if len(values) != 1:
        fail(f"{len(values)} lines give {name}, not one")
    return number(values[0].strip(), f"{name} = {values[0]}")


# MAIN
arguments = sys.argv[1:]
form = "transconductor"
if arguments and arguments[0] == "--filter":
    form = "filter"
    arguments = arguments[1:]
if len(arguments) > 1 or any(argument.startswith("-") for argument in arguments):
    fail(USAGE)
path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
try:
    with open(path, encoding="utf-8") as file:
        lines = file.read().splitlines()
except (OSError, UnicodeDecodeError) as error:
    fail(f"{path} cannot be read ({error})")

if form == "filter":
    print(f"hd3_dbc = {hd3(lines, FILTER):.3f}")
    sys.exit(0)

# The row takes the worse of the two forms, and the pair the least VDS of
# its two devices.
held = hd3(lines, HELD)
swing = hd3(lines, SWING)
least = min(figure(lines, name) for name in LEAST_VDS)
print(f"hd3_held_dbc = {held:.3f}")
print(f"hd3_swing_dbc = {swing:.3f}")
print(f"hd3_dbc = {max(held, swing):.3f}")
print(f"least_vds_v = {least:.4f}")
