import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/piploom.toml"
RUNS = os.path.join(ROOT, "build", "signoff")
WORK = os.path.join(ROOT, "build", "biquad_gain_test")
TOLERANCE_DB = 0.1


# FORMULA
def filter_gain_db(a):
    """H(0) of the biquad with equal G and two output conductances a node."""
    return -20 * math.log10(1 + 2 / a + 4 / a ** 2)


def check_formula():
    # A of 23.9 dB gives -1.17 dB ("piploom plan review", Third round, R16),
    # and one output conductance a node would give about half of it.
    a = 10 ** (23.9 / 20)
    assert abs(filter_gain_db(a) + 1.17) < 0.01, filter_gain_db(a)
    assert abs(-20 * math.log10(1 + 1 / a + 1 / a ** 2) - filter_gain_db(a)) > 0.4


# FIGURES
def figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times, not once")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not a number")
    return value


def check_figure_reader():
    assert figure("gain_db = 26.8\n", "gain_db") == 26.8
    for text in ["", "gain_db = nan\n", "gain_db = x\n", "gain_db = 1\ngain_db = 2\n"]:
        try:
            figure(text, "gain_db")
        except ValueError:
            continue
        raise AssertionError(f"{text!r} was read")


# RUNS
def simulate(bench):
    """signoff sim of one bench at tt on the schematic; the run folder it leaves"""
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--schematic"], cwd=ROOT, capture_output=True, text=True)
    folder = os.path.join(RUNS, f"piploom.sim.{bench}", "spec", bench, "tt")
    if result.returncode != 0 or not os.path.isfile(os.path.join(folder, "run.sp")):
        raise RuntimeError(f"signoff sim {bench} failed:\n{result.stdout}{result.stderr}")
    copy = os.path.join(WORK, bench)
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(folder, copy)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), copy)
    return copy


def ngspice(folder, strip_cross):
    """Runs a bench's deck again, with the cross-coupled pair taken out of ota_fd if asked."""
    cells = os.path.join(folder, "cells.spice")
    with open(cells) as file:
        lines = file.readlines()
    if strip_cross:
        kept = [line for line in lines if not line.startswith("Xcross")]
        if len(lines) - len(kept) != 2:
            raise RuntimeError(f"{cells} holds {len(lines) - len(kept)} lines of the cross-coupled pair, not 2")
        lines = kept
    with open(cells, "w") as file:
        file.writelines(lines)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def compare(label, strip_cross):
    a_db = figure(ngspice(simulate("ota_ac"), strip_cross), "gain_db")
    gain = figure(ngspice(simulate("biquad"), strip_cross), "gain_dc_db")
    expected = filter_gain_db(10 ** (a_db / 20))
    print(f"{label}: A {a_db:.2f} dB, biquad DC gain {gain:.3f} dB, 1 / (1 + 2/A + 4/A^2) {expected:.3f} dB")
    assert abs(gain - expected) < TOLERANCE_DB, f"{label}: {gain:.3f} dB against {expected:.3f} dB"


# The drawn transconductor's A is near 56 dB at tt, where 2/A and 1/A differ
# by hundredths of a dB. The copy without the cross-coupled pair has A near
# 27 dB, where the two differ by 0.4 dB.
def main():
    check_formula()
    check_figure_reader()
    os.makedirs(WORK, exist_ok=True)
    compare("drawn", strip_cross=False)
    compare("without the cross-coupled pair", strip_cross=True)
    print("biquad gain test passed")


if __name__ == "__main__":
    try:
        main()
    except (AssertionError, RuntimeError, ValueError, KeyError) as error:
        print(f"biquad gain test FAILED: {error}")
        sys.exit(1)
