import math
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOURIER = os.path.join(ROOT, "benches", "ota", "fourier.py")
SETTLE = os.path.join(ROOT, "benches", "ota", "settle.py")
HD3_ROW = -45.0


# FOURIER TABLES
def fourier_text(fundamental, third, row=None):
    rows = [
        " 0       0           1.2e-08     0           0           0          ",
        f" 1       1e+06       {fundamental:<11.6g} -0.3        1           0          ",
        " 2       2e+06       3.1e-09     -90         0.0001      -90        ",
        f" 3       3e+06       {third:<11.6g} 179.2       {third / fundamental:<11.6g} 179.5      ",
        " 4       4e+06       1e-10       12          3e-06       12         ",
    ]
    if row is not None:
        rows[3] = row
    return "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "Fourier analysis for v(idiff):",
        "  No. Harmonics: 10, THD: 0.5 %, Gridsize: 200, Interpolation Degree: 1",
        "",
        "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
        "-------- ---------   ---------   -----       ---------   -----------",
        *rows,
        "",
        "trim_code = 4",
    ]) + "\n"


def run(script, text, folder, name):
    path = os.path.join(folder, name)
    if text is not None:
        with open(path, "w", encoding="utf-8") as file:
            file.write(text)
    return subprocess.run([sys.executable, script, path], capture_output=True, text=True)


def figure(result, name):
    if result.returncode != 0:
        return None
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            return float(value)
    return None


def refused(case, result):
    if result.returncode == 0 or len(result.stderr.strip().splitlines()) != 1 or "Traceback" in result.stderr:
        return [f"{case}: not refused in one line (exit {result.returncode}, {result.stderr.strip()!r})"]
    return []


# FIRST-ORDER RESPONSE
# The common mode steps 10 mV away at the end of the pulse and returns with a
# time constant TAU, so it is within 1 mV after about TAU ln(10) from there.
START = 100e-9
PULSE = 50e-9


def first_order(tau, step=1e-9, end=1.1e-6, drift=0.0):
    lines = []
    for index in range(int(round(end / step)) + 1):
        time = index * step
        value = 0.65
        if START <= time < START + PULSE:
            value += 10e-3 * (time - START) / PULSE
        elif time >= START + PULSE:
            value += 10e-3 * math.exp(-(time - START - PULSE) / tau)
        lines.append(f" {time:.9e}  {value + drift * time:.12e}")
    return "\n".join(lines) + "\n"


def main():
    problems = []
    with tempfile.TemporaryDirectory() as folder:
        # HD3 just over and just under the row
        for level in (HD3_ROW + 0.1, HD3_ROW - 0.1):
            result = run(FOURIER, fourier_text(26.1e-6, 26.1e-6 * 10 ** (level / 20)), folder, "run.log")
            value = figure(result, "hd3_dbc")
            if value is None or abs(value - level) > 0.01:
                problems.append(f"hd3 at {level} dBc: read {value} ({result.stderr.strip()!r})")
            elif (value > HD3_ROW) != (level > HD3_ROW):
                problems.append(f"hd3 at {level} dBc: {value} lies on the other side of {HD3_ROW}")

        # A fundamental and a third of unequal size in both places
        result = run(FOURIER, fourier_text(1e-6, 1e-5), folder, "run.log")
        if figure(result, "hd3_dbc") is None or abs(figure(result, "hd3_dbc") - 20.0) > 0.01:
            problems.append(f"hd3 with the third ten times the fundamental: {result.stdout.strip()!r}")

        # Garbled or missing Fourier output
        problems += refused("garbled fourier line", run(FOURIER, fourier_text(1, 1e-3, row=" 3       3e+06       1.2.3e-6    179.2       0.1         179.5      "), folder, "run.log"))
        problems += refused("short fourier line", run(FOURIER, fourier_text(1, 1e-3, row=" 3       3e+06       1e-6"), folder, "run.log"))
        problems += refused("nan third", run(FOURIER, fourier_text(1, 1e-3, row=" 3       3e+06       nan         179.2       nan         179.5      "), folder, "run.log"))
        problems += refused("no fourier table", run(FOURIER, "Doing analysis at TEMP = 27\ntrim_code = 4\n", folder, "run.log"))
        problems += refused("no third harmonic", run(FOURIER, fourier_text(1, 1e-3).replace(" 3       3e+06", " 9       9e+06"), folder, "run.log"))
        problems += refused("missing log", run(FOURIER, None, folder, "absent.log"))

        # Settling of first-order responses against tau ln(10)
        for tau in (50e-9, 200e-9):
            # Within 1 mV of the last sample, which is still a little above 0.65 V
            tail = math.exp(-(1.1e-6 - START - PULSE) / tau)
            expected = PULSE - tau * math.log(0.1 + tail)
            result = run(SETTLE, first_order(tau), folder, "cm_pulse.txt")
            value = figure(result, "cm_settle_ns")
            if value is None or abs(value * 1e-9 / expected - 1) > 0.01:
                problems.append(f"settle, tau {tau * 1e9:g} ns: read {value} ns against {expected * 1e9:.2f} ns ({result.stderr.strip()!r})")

        # Never settled, garbled, too short or missing
        problems += refused("drifting common mode", run(SETTLE, first_order(50e-9, drift=2e4), folder, "cm_pulse.txt"))
        problems += refused("garbled sample", run(SETTLE, first_order(50e-9).replace("e-01", "e-0x", 1), folder, "cm_pulse.txt"))
        problems += refused("too few samples", run(SETTLE, " 0.0 0.65\n 1e-7 0.65\n", folder, "cm_pulse.txt"))
        problems += refused("missing waveform", run(SETTLE, None, folder, "absent.txt"))

    for problem in problems:
        print(problem)
    print(f"ota post-processing cases: {'FAIL' if problems else 'PASS'}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
