import os
import re
import shutil
import subprocess
import sys

import klayout.db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "peer.py")
FOLDER = os.path.join(ROOT, "build", "peer")
HOME = os.path.join(FOLDER, "home")
NOKIT = os.path.join(FOLDER, "nokit_path")
NOKIT_OUT = os.path.join(FOLDER, "nokit_run")
PEERS = ["peer_small", "peer_middle", "peer_large"]
LAST_LINE = re.compile(r"^PEER: 3 peers, (\d+) read back, (\d+) not measured$")
MISS_ROW = "    the read-back cannot measure the kit's octagonal inductor2: "


def kit():
    given = os.environ.get("KLAYOUT_PATH")
    if given:
        return given
    return os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout")


def run(path, out):
    environment = dict(os.environ, KLAYOUT_PATH=path, KLAYOUT_HOME=HOME, PYTHON_EXE=sys.executable)
    return subprocess.run(["klayout", "-zz", "-r", SCRIPT, "-rd", f"out={out}"], capture_output=True, text=True, env=environment, cwd=ROOT)


def top_cells(path):
    layout = klayout.db.Layout()
    layout.read(path)
    return [cell.name for cell in layout.top_cells()]


# WITHOUT THE KIT
def without_kit():
    shutil.rmtree(NOKIT, ignore_errors=True)
    shutil.rmtree(NOKIT_OUT, ignore_errors=True)
    os.makedirs(NOKIT)
    result = run(NOKIT, NOKIT_OUT)
    output = result.stdout + result.stderr
    lines = result.stdout.splitlines()
    found = []
    if result.returncode == 0:
        found.append("exit 0")
    if "Traceback" in output:
        found.append("a traceback")
    if not lines or "KLAYOUT_PATH" not in lines[-1] or NOKIT not in lines[-1]:
        found.append(f"last line {lines[-1] if lines else '(none)'!r} names no KLAYOUT_PATH={NOKIT}")
    if any(LAST_LINE.match(line) for line in lines):
        found.append("a PEER summary as if the peers were made")
    if os.path.isdir(NOKIT_OUT) and any(name.endswith(".gds") for name in os.listdir(NOKIT_OUT)):
        found.append(f"GDS written to {NOKIT_OUT}")
    return found, output


# WITH THE KIT
def with_kit():
    for name in PEERS:
        for path in (os.path.join(FOLDER, f"{name}.gds"), os.path.join(FOLDER, "cells", f"{name}.toml")):
            if os.path.exists(path):
                os.remove(path)
    result = run(kit(), FOLDER)
    output = result.stdout + result.stderr
    lines = result.stdout.splitlines()
    found = []
    if result.returncode != 0:
        found.append(f"exit {result.returncode}")
    if "Traceback" in output:
        found.append("a traceback")

    for name in PEERS:
        gds = os.path.join(FOLDER, f"{name}.gds")
        if not os.path.isfile(gds):
            found.append(f"no {gds}")
        elif top_cells(gds) != [name]:
            found.append(f"{gds} has top cells {top_cells(gds)}, wanted [{name!r}]")
        if not os.path.isfile(os.path.join(FOLDER, "cells", f"{name}.toml")):
            found.append(f"no description of {name}")
        if not any(line.startswith(f"{name}  ") for line in lines):
            found.append(f"no report of {name}")

    last = LAST_LINE.match(lines[-1]) if lines else None
    if not last:
        found.append(f"last line {lines[-1] if lines else '(none)'!r}, wanted 'PEER: 3 peers, N read back, M not measured'")
    else:
        read, missed = int(last.group(1)), int(last.group(2))
        rows = [line for line in lines if line.startswith("miss:")]
        if read + missed != 3:
            found.append(f"{read} read back and {missed} not measured, not 3 in all")
        if len(rows) != missed:
            found.append(f"{len(rows)} miss rows for {missed} not measured")
        for row in rows:
            name = row[len("miss:"):].split(" ")[0]
            if name not in PEERS or not row.startswith(f"miss:{name}{MISS_ROW}") or row.endswith(": "):
                found.append(f"row out of form: {row!r}")
    return found, output


def main():
    passed, failed = 0, 0
    for label, case in (("without the kit", without_kit), ("with the kit", with_kit)):
        found, output = case()
        if found:
            failed += 1
            print(f"FAIL {label}: {'; '.join(found)}")
            print("\n".join(f"     {line}" for line in output.splitlines()))
        else:
            passed += 1
            print(f"ok   {label}")

    print(f"{passed} passed, {failed} failed")
    print(f"peer cases: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
