import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "spiral_table.py")
PIPLOOM = os.path.join(ROOT, "target", "release", "piploom")
RUNS = [("at_1g", "l_100m_nh", "0.94"), ("at_1g", "srf_hz", "7.6E+10"), ("peak", "q_peak", "10.8"),
        ("peak", "f_peak_hz", "3.5E+10"), ("at_2g4", "q_at", "3.1"), ("at_5g8", "q_at", "5.6")]
GOOD = "".join(f"{mode} {run} {name} {value}\n" for mode in ("single", "differential") for run, name, value in RUNS)


def run(folder, figures):
    # The file is named after a cell of cells/, whose report the script reads
    path = os.path.join(folder, "spiral_g03.txt")
    if figures is not None:
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(figures)
    template = os.path.join(folder, "template.md")
    with open(template, "w", encoding="utf-8") as stream:
        stream.write("# Figures\n\n{table}\n")
    output = os.path.join(folder, "out.md")
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run([sys.executable, SCRIPT, template, output, PIPLOOM, path], capture_output=True, text=True, cwd=ROOT)
    return result, output


def main():
    problems = []
    cases = {
        "missing": (None, "cannot be read"),
        "garbled": ("single at_1g l_100m_nh\n", "is not a figure line"),
        "short": (GOOD.replace("single at_5g8 q_at 5.6\n", ""), "lacks single at_5g8 q_at"),
        "twice": (GOOD + "single peak q_peak 11\n", "given twice"),
        "nan": (GOOD.replace("single peak q_peak 10.8", "single peak q_peak nan"), "not a finite number"),
    }
    with tempfile.TemporaryDirectory() as folder:
        result, output = run(folder, GOOD)
        if result.returncode != 0 or "| `spiral_g03` |" not in open(output, encoding="utf-8").read():
            problems.append(f"good: {result.stderr.strip()!r}")
        for name, (figures, fragment) in cases.items():
            path = os.path.join(folder, "spiral_g03.txt")
            if os.path.exists(path):
                os.remove(path)
            result, output = run(folder, figures)
            if result.returncode == 0 or fragment not in result.stderr or "Traceback" in result.stderr or os.path.exists(output):
                problems.append(f"{name}: exit {result.returncode}, {result.stderr.strip()!r}")
    for problem in problems:
        print(problem)
    print(f"spiral table cases: {'FAIL' if problems else 'PASS'}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
