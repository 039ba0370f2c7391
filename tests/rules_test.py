import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rules.py")
SHAPES = os.path.join(ROOT, "tests", "cases", "rules", "shapes.py")
EXPECTED = os.path.join(ROOT, "tests", "cases", "rules", "expected.toml")
FOLDER = os.path.join(ROOT, "build", "rules_cases")

# Every readable file gets a verdict on each of these, in this order.
RULES = [
    "LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
    "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR", "ring",
]
RULE_LINE = re.compile(r"^  (\S+)\s+(pass|fail)  (.*)$")
BOX = re.compile(r"\((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\)")
BEYOND_TOLERANCE = 0.003


def problems(expected, result):
    found = []
    output = result.stdout
    lines = output.splitlines()
    verdicts = [RULE_LINE.match(line).groups() for line in lines if RULE_LINE.match(line)]
    failing = sorted(rule for rule, verdict, _ in verdicts if verdict == "fail")

    # VERDICT
    wanted_code = 0 if expected["verdict"] == "pass" else 1
    if result.returncode != wanted_code:
        found.append(f"exit {result.returncode}, wanted {wanted_code}")
    wanted_last = "RULES PASS" if expected["verdict"] == "pass" else "RULES FAIL"
    if not lines or not lines[-1].startswith(wanted_last):
        found.append(f"last line {lines[-1] if lines else '(none)'!r}, wanted {wanted_last}")
    if failing != sorted(expected["failing"]):
        found.append(f"failing {failing}, wanted {sorted(expected['failing'])}")
    if expected["failing"] != ["read"] and [rule for rule, _, _ in verdicts] != RULES:
        found.append(f"judged {[rule for rule, _, _ in verdicts]}, wanted every rule")

    # FIGURES
    if "space_um" in expected:
        text = f"space {expected['space_um']:.3f} um over a {expected['run_um']:.3f} um run"
        if text not in output:
            found.append(f"no '{text}' in the report")
    if "beyond_um" in expected:
        boxes = [tuple(float(v) for v in BOX.search(line).groups()) for line in lines if "beyond 20 um" in line and BOX.search(line)]
        near = [box for box in boxes if all(abs(a - b) <= BEYOND_TOLERANCE for a, b in zip(box, expected["beyond_um"]))]
        if len(boxes) != 1 or not near:
            found.append(f"beyond 20 um at {boxes}, wanted {expected['beyond_um']}")
    for text in expected.get("says", []):
        if text not in output:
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
        result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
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
