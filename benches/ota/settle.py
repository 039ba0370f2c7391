import math
import os
import sys

# The pulse of ota_cm.cir starts at 100 ns, and the common mode must come
# back within 1 mV of where the run ends.
START = 100e-9
BAND = 1e-3
LEAST_SAMPLES = 100


def fail(message):
    print(f"settle: {message}", file=sys.stderr)
    sys.exit(1)


# WAVEFORM
def samples(path):
    try:
        with open(path, encoding="utf-8") as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path} cannot be read ({error})")
    points = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            fail(f"unparsed line {line!r} in {path}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            fail(f"unparsed line {line!r} in {path}")
        if not (math.isfinite(time) and math.isfinite(value)):
            fail(f"not a finite number in {line!r} in {path}")
        if points and time <= points[-1][0]:
            fail(f"time does not rise at {line!r} in {path}")
        points.append((time, value))
    if len(points) < LEAST_SAMPLES:
        fail(f"{path} holds {len(points)} samples, fewer than {LEAST_SAMPLES}")
    return points


# SETTLING
# The last sample outside the band around the final value ends the settling.
# A waveform still outside it in its last tenth has not settled.
def settling(points):
    if points[0][0] > START or points[-1][0] <= START:
        fail(f"the record from {points[0][0]:g} s to {points[-1][0]:g} s does not hold the pulse at {START:g} s")
    final = points[-1][1]
    outside = [time for time, value in points if time >= START and abs(value - final) > BAND]
    if not outside:
        return 0.0
    end = points[-1][0]
    if outside[-1] > end - 0.1 * (end - START):
        fail(f"still {BAND * 1e3:g} mV off at {outside[-1]:g} s, in the last tenth of the run")
    return outside[-1] - START


# MAIN
path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cm_pulse.txt")
print(f"cm_settle_ns = {settling(samples(path)) * 1e9:.2f}")
