import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cut_tables.py")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
CAPTIONS = {"inductor_table1.csv": "Tabla 1. Sizes.", "inductor_table2.csv": "Tabla 2. Results."}


def reference(change=None):
    # The tables laid out as the paper's text copy holds them, rebuilt from our fixtures
    lines = []
    for file_name, caption in CAPTIONS.items():
        with open(os.path.join(FIXTURES, file_name), encoding="utf-8") as fixture:
            rows = [line.strip().split(",") for line in fixture if not line.startswith("#")]
        lines += ["", caption, "", "\t".join(rows[0])]
        lines += ["\t".join(row) for row in rows[1:]]
    text = "\n".join(lines) + "\n"
    if change:
        text = text.replace(*change)
    return text


def run(reference_path, folder):
    return subprocess.run([sys.executable, SCRIPT, reference_path, folder], capture_output=True, text=True)


def refused(name, result, folder, fragment):
    problems = []
    if result.returncode == 0:
        problems.append("exit 0")
    if "Traceback" in result.stderr or len(result.stderr.strip().splitlines()) != 1:
        problems.append(f"not one line: {result.stderr!r}")
    if fragment not in result.stderr:
        problems.append(f"{result.stderr.strip()!r} does not name {fragment!r}")
    if os.path.exists(folder) and os.listdir(folder):
        problems.append(f"{folder} holds {os.listdir(folder)}")
    return [f"{name}: {problem}" for problem in problems]


def main():
    problems = []
    with tempfile.TemporaryDirectory() as scratch:
        def case(name, text):
            path = os.path.join(scratch, f"{name}.txt")
            if text is not None:
                with open(path, "wb") as file:
                    file.write(text)
            return path, os.path.join(scratch, f"{name}_out")

        # GOOD
        path, folder = case("good", reference().encode())
        result = run(path, folder)
        for file_name in CAPTIONS:
            with open(os.path.join(FIXTURES, file_name), encoding="utf-8") as fixture:
                wanted = "".join(line for line in fixture if not line.startswith("#"))
            written = os.path.join(folder, file_name)
            got = "".join(line for line in open(written, encoding="utf-8") if not line.startswith("#")) if os.path.exists(written) else None
            if result.returncode != 0 or got != wanted:
                problems.append(f"good: {file_name} not cut back to the fixture ({result.stderr.strip()!r})")

        # REFUSED
        path, folder = case("missing", None)
        problems += refused("missing", run(path, folder), folder, "cannot be read")
        path, folder = case("garbled", b"\xff\xfe\x00Tabla 1.\n")
        problems += refused("garbled", run(path, folder), folder, "not UTF-8")
        path, folder = case("nan", reference(("\t145\t", "\tnan\t")).encode())
        problems += refused("nan", run(path, folder), folder, "'nan', which is not a finite number")
        path, folder = case("inf", reference(("\t21.91\t", "\tinf\t")).encode())
        problems += refused("inf", run(path, folder), folder, "'inf', which is not a finite number")
        path, folder = case("short_row", reference(("\t1.95\t", "\t")).encode())
        problems += refused("short_row", run(path, folder), folder, "fields, not 6")

    for problem in problems:
        print(problem)
    print(f"cut_tables cases: {'FAIL' if problems else 'PASS'}")
    sys.exit(1 if problems else 0)


if __name__ == "__main__":
    main()
