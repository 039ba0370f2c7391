import math
import os
import sys

SIGNAL = "v(idiff)"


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
def harmonics(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == f"Fourier analysis for {SIGNAL}:"]
    if not starts:
        fail(f"no Fourier analysis for {SIGNAL}")
    rows = {}
    body = lines[starts[-1] + 1:]
    rule = next((index for index, line in enumerate(body) if line.startswith("--------")), None)
    if rule is None:
        fail("no table after the Fourier heading")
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
            fail(f"harmonic {needed} is missing")
    return rows


# MAIN
path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
try:
    with open(path, encoding="utf-8") as file:
        text = file.read()
except (OSError, UnicodeDecodeError) as error:
    fail(f"{path} cannot be read ({error})")
rows = harmonics(text)
if rows[1] <= 0:
    fail(f"the fundamental is {rows[1]}")
if rows[3] <= 0:
    fail(f"the third harmonic is {rows[3]}, no level in dB")
print(f"hd3_dbc = {20 * math.log10(rows[3] / rows[1]):.3f}")
