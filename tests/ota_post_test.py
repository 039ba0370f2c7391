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
def fourier_text(fundamental, third, row=None, signal="v(idiff)"):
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
        f"Fourier analysis for {signal}:",
        "  No. Harmonics: 10, THD: 0.5 %, Gridsize: 200, Interpolation Degree: 1",
        "",
        "Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase",
        "-------- ---------   ---------   -----       ---------   -----------",
        *rows,
        "",
    ]) + "\n"


# The swinging form as ngspice prints it: the third is 1 % of the
# fundamental, -40 dBc.
SWING_TABLE = """Fourier analysis for v(iswing):
  No. Harmonics: 10, THD: 1.00012 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency       Magnitude       Phase           Norm. Mag       Norm. Phase    
-------- ---------       ---------       -----           ---------       -----------    
 0       0               8.399569698e-09 0               0               0              
 1       1000000         2.4e-05         -0.261900424    1               0              
 2       2000000         1.61300093e-08  -150.5865       0.0006720837208 -150.324599    
 3       3000000         2.4e-07         -1.14655713     0.01            -0.884656707   
 4       4000000         2.826035795e-10 -68.5111264     1.177514915e-05 -68.249226     
 5       5000000         3.101132695e-09 176.5739996     0.0001292138623 176.8359001    
 6       6000000         1.132979266e-11 26.42716481     4.720746942e-07 26.68906523    
 7       7000000         2.943736099e-11 -9.30122684     1.226556708e-06 -9.03932642    
 8       8000000         5.912008648e-13 142.8181217     2.463336937e-08 143.0800222    
 9       9000000         3.036320156e-13 12.76243508     1.265133398e-08 13.02433551    

"""


def level(dbc, fundamental=26.1e-6):
    return fundamental, fundamental * 10 ** (dbc / 20)


# A transconductor log: the held and the swinging table, and the least VDS
# of each pair device.
def held_and_swing(held, swing, vds=(0.18, 0.18)):
    lines = [
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "trim_code = 3",
        held if isinstance(held, str) else fourier_text(*level(held)),
        swing if isinstance(swing, str) else fourier_text(*level(swing), signal="v(iswing)"),
    ]
    if vds[0] is not None:
        lines.append(f"least_vds_a_v = {vds[0]}")
    if vds[1] is not None:
        lines.append(f"least_vds_b_v = {vds[1]}")
    return "\n".join(lines) + "\n"


def run(script, text, folder, name, options=()):
    path = os.path.join(folder, name)
    if text is not None:
        with open(path, "w", encoding="utf-8") as file:
            file.write(text)
    return subprocess.run([sys.executable, script, *options, path], capture_output=True, text=True)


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
        # HD3 just over and just under the row, in either form
        for held_level in (HD3_ROW + 0.1, HD3_ROW - 0.1):
            for form, held, swing in (("held", held_level, -70.0), ("swinging", -70.0, held_level)):
                result = run(FOURIER, held_and_swing(held, swing), folder, "run.log")
                value = figure(result, "hd3_dbc")
                if value is None or abs(value - held_level) > 0.01:
                    problems.append(f"hd3 {form} at {held_level} dBc: read {value} ({result.stderr.strip()!r})")
                elif (value > HD3_ROW) != (held_level > HD3_ROW):
                    problems.append(f"hd3 {form} at {held_level} dBc: {value} lies on the other side of {HD3_ROW}")

        # A fundamental and a third of unequal size in both places
        result = run(FOURIER, held_and_swing(fourier_text(1e-6, 1e-5), -70.0), folder, "run.log")
        if figure(result, "hd3_dbc") is None or abs(figure(result, "hd3_dbc") - 20.0) > 0.01:
            problems.append(f"hd3 with the third ten times the fundamental: {result.stdout.strip()!r}")

        # The swinging form from ngspice's own layout of the table
        result = run(FOURIER, held_and_swing(-50.0, SWING_TABLE), folder, "run.log")
        for name, expected in (("hd3_swing_dbc", -40.0), ("hd3_held_dbc", -50.0), ("hd3_dbc", -40.0)):
            value = figure(result, name)
            if value is None or abs(value - expected) > 0.001:
                problems.append(f"swinging table: {name} read {value} against {expected} ({result.stderr.strip()!r})")

        # The worse form and the least VDS, unequal in both orders
        for held, swing, vds in ((-40.0, -50.0, (0.12, 0.15)), (-50.0, -40.0, (0.15, 0.12))):
            result = run(FOURIER, held_and_swing(held, swing, vds), folder, "run.log")
            if figure(result, "hd3_dbc") is None or abs(figure(result, "hd3_dbc") + 40.0) > 0.01:
                problems.append(f"held {held}, swinging {swing} dBc: hd3_dbc read {figure(result, 'hd3_dbc')} against -40 ({result.stderr.strip()!r})")
            if figure(result, "least_vds_v") != 0.12:
                problems.append(f"VDS {vds}: least_vds_v read {figure(result, 'least_vds_v')} against 0.12 ({result.stderr.strip()!r})")

        # The filter's one table
        result = run(FOURIER, fourier_text(*level(-43.2), signal="v(vout)"), folder, "run.log", ["--filter"])
        if figure(result, "hd3_dbc") is None or abs(figure(result, "hd3_dbc") + 43.2) > 0.01:
            problems.append(f"filter at -43.2 dBc: read {figure(result, 'hd3_dbc')} ({result.stderr.strip()!r})")

        # Garbled or missing Fourier output
        problems += refused("garbled fourier line", run(FOURIER, held_and_swing(fourier_text(1, 1e-3, row=" 3       3e+06       1.2.3e-6    179.2       0.1         179.5      "), -50.0), folder, "run.log"))
        problems += refused("short fourier line", run(FOURIER, held_and_swing(fourier_text(1, 1e-3, row=" 3       3e+06       1e-6"), -50.0), folder, "run.log"))
        problems += refused("nan third", run(FOURIER, held_and_swing(fourier_text(1, 1e-3, row=" 3       3e+06       nan         179.2       nan         179.5      "), -50.0), folder, "run.log"))
        problems += refused("garbled swinging line", run(FOURIER, held_and_swing(-50.0, SWING_TABLE.replace("2.4e-07 ", "2.4e-0x ")), folder, "run.log"))
        problems += refused("no fourier table", run(FOURIER, "Doing analysis at TEMP = 27\ntrim_code = 4\n", folder, "run.log"))
        problems += refused("no swinging table", run(FOURIER, held_and_swing(-50.0, ""), folder, "run.log"))
        problems += refused("no third harmonic", run(FOURIER, held_and_swing(fourier_text(1, 1e-3).replace(" 3       3e+06", " 9       9e+06"), -50.0), folder, "run.log"))
        problems += refused("no third harmonic, swinging", run(FOURIER, held_and_swing(-50.0, SWING_TABLE.replace(" 3       3000000", " 9       9000000")), folder, "run.log"))
        problems += refused("no filter table", run(FOURIER, held_and_swing(-50.0, -50.0), folder, "run.log", ["--filter"]))
        problems += refused("missing log", run(FOURIER, None, folder, "absent.log"))
        problems += refused("unknown option", run(FOURIER, held_and_swing(-50.0, -50.0), folder, "run.log", ["--held"]))

        # Missing, garbled or repeated VDS
        problems += refused("no VDS of device b", run(FOURIER, held_and_swing(-50.0, -50.0, (0.15, None)), folder, "run.log"))
        problems += refused("garbled VDS", run(FOURIER, held_and_swing(-50.0, -50.0, (0.15, "0.1x")), folder, "run.log"))
        problems += refused("VDS given twice", run(FOURIER, held_and_swing(-50.0, -50.0) + "least_vds_a_v = 0.2\n", folder, "run.log"))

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
