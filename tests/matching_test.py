import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "matching.py")
CASES = os.path.join(ROOT, "tests", "cases", "matching")
SHAPES = os.path.join(CASES, "shapes.py")
EXPECTED = os.path.join(CASES, "expected.toml")
CELLS = os.path.join(CASES, "cells")
FOLDER = os.path.join(ROOT, "build", "matching_cases")

# The report prints offsets to 0.1 nm, areas to 0.001 um2 and shares to
# 0.01 %, so a figure is held to half its last digit.
OFFSET_TOLERANCE = 0.00005
AREA_TOLERANCE = 0.0005
PERCENT_TOLERANCE = 0.005

VERDICT_LINE = re.compile(r"^  (.{9})(.{24})(pass|fail)  (.*)$")
WORST_OFFSET = re.compile(r"^  worst    offset +([\d.]+) um \((.*)\)$")
WORST_METAL = re.compile(r"^  worst    metal +([\d.]+) % \((.*)\)$")
OFFSET = re.compile(r"x (-?[\d.]+)  y (-?[\d.]+) um")
AREAS = re.compile(r"([\d.]+) and ([\d.]+) um2")


def verdicts(lines):
    found = []
    for line in lines:
        match = VERDICT_LINE.match(line)
        if match:
            check, subject, verdict, text = match.groups()
            found.append((f"{check.strip()} {subject.strip()}".strip(), verdict, text))
    return found


def near(value, wanted, tolerance):
    return abs(value - wanted) <= tolerance


def problems(expected, result):
    found = []
    lines = result.stdout.splitlines()
    judged = verdicts(lines)
    failing = sorted(subject for subject, verdict, _ in judged if verdict == "fail")

    # VERDICT
    wanted_code = 0 if expected["verdict"] == "pass" else 1
    if result.returncode != wanted_code:
        found.append(f"exit {result.returncode}, wanted {wanted_code}")
    wanted_last = "MATCHING PASS" if expected["verdict"] == "pass" else "MATCHING FAIL"
    if not lines or not lines[-1].startswith(wanted_last):
        found.append(f"last line {lines[-1] if lines else '(none)'!r}, wanted {wanted_last}")
    if failing != sorted(expected["failing"]):
        found.append(f"failing {failing}, wanted {sorted(expected['failing'])}")
    if result.stderr.strip():
        found.append(f"wrote to stderr: {result.stderr.strip().splitlines()[-1]}")

    # SOMETHING JUDGED
    # A pass must rest on a measured offset, but for the kinds without groups.
    if expected.get("nothing_judged"):
        if judged:
            found.append(f"judged {[subject for subject, _, _ in judged]}, wanted nothing")
    elif expected["verdict"] == "pass" and not any(subject.startswith("offset") for subject, _, _ in judged):
        found.append("passed without an offset judged")

    # FIGURES
    if "offset" in expected:
        wanted = expected["offset"]
        texts = [text for subject, _, text in judged if subject == f"offset {wanted['group']}"]
        figures = [tuple(float(v) for v in OFFSET.search(text).groups()) for text in texts if OFFSET.search(text)]
        if len(figures) != 1 or not (near(figures[0][0], wanted["x_um"], OFFSET_TOLERANCE) and near(figures[0][1], wanted["y_um"], OFFSET_TOLERANCE)):
            found.append(f"offset of {wanted['group']} {figures}, wanted x {wanted['x_um']} y {wanted['y_um']} um")
    if "metal" in expected:
        wanted = expected["metal"]
        texts = [text for subject, _, text in judged if subject == f"metal {wanted['subject']}"]
        figures = [tuple(float(v) for v in AREAS.search(text).groups()) for text in texts if AREAS.search(text)]
        if len(figures) != 1 or not (near(figures[0][0], wanted["first_um2"], AREA_TOLERANCE) and near(figures[0][1], wanted["second_um2"], AREA_TOLERANCE)):
            found.append(f"metal of {wanted['subject']} {figures}, wanted {wanted['first_um2']} and {wanted['second_um2']} um2")
    for key, pattern, tolerance, unit in (("worst_offset", WORST_OFFSET, OFFSET_TOLERANCE, "um"), ("worst_metal", WORST_METAL, PERCENT_TOLERANCE, "percent")):
        if key not in expected:
            continue
        wanted = expected[key]
        worst = [pattern.match(line).groups() for line in lines if pattern.match(line)]
        if len(worst) != 1 or not near(float(worst[0][0]), wanted[unit], tolerance) or worst[0][1] != wanted["at"]:
            found.append(f"{key.replace('_', ' ')} {worst}, wanted {wanted[unit]} at {wanted['at']}")
    for text in expected.get("says", []):
        if text not in result.stdout:
            found.append(f"no '{text}' in the report")
    return found


def main():
    with open(EXPECTED, "rb") as stream:
        cases = tomllib.load(stream)

    # SHAPES
    shutil.rmtree(FOLDER, ignore_errors=True)
    made = subprocess.run([sys.executable, SHAPES, FOLDER], capture_output=True, text=True)
    if made.returncode != 0:
        print(f"FAIL shapes.py exited {made.returncode}: {made.stderr.strip()}")
        print("0 passed, 1 failed")
        return 1
    written = sorted(name[:-4] for name in os.listdir(FOLDER) if name.endswith(".gds"))
    wanted = sorted(name for name, case in cases.items() if not case.get("absent"))
    passed, failed = 0, 0
    if written != wanted:
        print(f"FAIL shapes.py wrote {sorted(set(written) ^ set(wanted))} apart from the table")
        failed += 1

    # CASES
    for name, expected in cases.items():
        path = os.path.join(FOLDER, f"{name}.gds")
        result = subprocess.run([sys.executable, SCRIPT, "--cells", CELLS, path], capture_output=True, text=True)
        found = problems(expected, result)
        if found:
            failed += 1
            print(f"FAIL {name}: {'; '.join(found)}")
            print("\n".join(f"     {line}" for line in (result.stdout + result.stderr).splitlines()))
        else:
            passed += 1
            print(f"ok   {name}")

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
