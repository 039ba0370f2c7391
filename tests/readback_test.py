import os
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "readback.py")
CASES = os.path.join(ROOT, "tests", "cases", "readback")
SHAPES = os.path.join(CASES, "shapes.py")
EXPECTED = os.path.join(CASES, "expected.toml")
FOLDER = os.path.join(ROOT, "build", "readback_cases")

# A pass must rest on every one of these.
CHECKS = ["turns n", "width w", "spacing s", "outer dout", "short TopMetal2", "path LA LB"]
VERDICT_LINE = re.compile(r"^  (.{9})(.{10})(pass|fail)  (.*)$")


def run(paths):
    return subprocess.run([sys.executable, SCRIPT, "--cells", FOLDER, *paths], capture_output=True, text=True)


def problems(expected, result):
    found = []
    lines = result.stdout.splitlines()
    judged = [VERDICT_LINE.match(line).groups() for line in lines if VERDICT_LINE.match(line)]
    subjects = [f"{check.strip()} {subject.strip()}".strip() for check, subject, _, _ in judged]
    failing = sorted(subject for subject, (_, _, verdict, _) in zip(subjects, judged) if verdict == "fail")

    # VERDICT
    wanted_code = 0 if expected["verdict"] == "pass" else 1
    if result.returncode != wanted_code:
        found.append(f"exit {result.returncode}, wanted {wanted_code}")
    wanted_last = "READBACK PASS: 1 file" if expected["verdict"] == "pass" else "READBACK FAIL: 1 file, 1 failed"
    if not lines or lines[-1] != wanted_last:
        found.append(f"last line {lines[-1] if lines else '(none)'!r}, wanted {wanted_last!r}")
    if failing != sorted(expected["failing"]):
        found.append(f"failing {failing}, wanted {sorted(expected['failing'])}")
    if expected["verdict"] == "pass" and subjects != CHECKS:
        found.append(f"judged {subjects}, wanted {CHECKS}")
    if result.stderr.strip():
        found.append(f"wrote to stderr: {result.stderr.strip().splitlines()[-1]}")

    # FIGURES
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
        print("readback cases: FAIL")
        return 1
    written = sorted(name[:-4] for name in os.listdir(FOLDER) if name.endswith(".gds"))
    wanted = sorted(name for name, case in cases.items() if not case.get("absent"))
    passed, failed = 0, 0
    if written != wanted:
        print(f"FAIL shapes.py wrote {sorted(set(written) ^ set(wanted))} apart from the table")
        failed += 1

    # CASES
    paths = {name: os.path.join(FOLDER, f"{name}.gds") for name in cases}
    for name, expected in cases.items():
        result = run([paths[name]])
        found = problems(expected, result)
        if found:
            failed += 1
            print(f"FAIL {name}: {'; '.join(found)}")
            print("\n".join(f"     {line}" for line in (result.stdout + result.stderr).splitlines()))
        else:
            passed += 1
            print(f"ok   {name}")

    # ALL AT ONCE
    # The last line counts the files and the failed ones over a whole library.
    bad = sum(1 for case in cases.values() if case["verdict"] == "fail")
    good = [paths[name] for name, case in cases.items() if case["verdict"] == "pass"]
    for label, chosen, code, last in (
        ("all cases", list(paths.values()), 1, f"READBACK FAIL: {len(paths)} files, {bad} failed"),
        ("good cases", good, 0, f"READBACK PASS: {len(good)} files"),
    ):
        result = run(chosen)
        lines = result.stdout.splitlines()
        if result.returncode != code or not lines or lines[-1] != last:
            failed += 1
            print(f"FAIL {label}: exit {result.returncode}, last line {lines[-1] if lines else '(none)'!r}, wanted {code} and {last!r}")
        else:
            passed += 1
            print(f"ok   {label}")

    print(f"{passed} passed, {failed} failed")
    print(f"readback cases: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
