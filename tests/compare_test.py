import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "compare.sh")
SCHEMATIC = os.path.join(ROOT, "xschem", "ota_fd.sch")
NETLIST = os.path.join(ROOT, "build", "spice", "ota_fd.spice")
DECODE_SCHEMATIC = os.path.join(ROOT, "xschem", "tune_decode.sch")
DECODE_NETLIST = os.path.join(ROOT, "build", "spice", "tune_decode.spice")
FOLDER = os.path.join(ROOT, "build", "compare", "cases")
MATCH = "Final result: Circuits match uniquely."
NUMBER = re.compile(r"^([\d.]+)([a-z]*)$")


class Unplanted(Exception):
    pass


def device_line(lines, device):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise Unplanted(f"{len(found)} lines for {device}")
    return found[0]


def resized(lines, device, key, change):
    index = device_line(lines, device)
    tokens = lines[index].split()
    for position, token in enumerate(tokens):
        name, _, value = token.partition("=")
        if name == key and NUMBER.match(value):
            number, unit = NUMBER.match(value).groups()
            tokens[position] = f"{key}={change(float(number)):g}{unit}"
            lines[index] = " ".join(tokens)
            return lines
    raise Unplanted(f"{device} has no {key}")


def drains_swapped(lines, first, second):
    one, two = device_line(lines, first), device_line(lines, second)
    a, b = lines[one].split(), lines[two].split()
    a[1], b[1] = b[1], a[1]
    lines[one], lines[two] = " ".join(a), " ".join(b)
    return lines


def dropped(lines, device):
    del lines[device_line(lines, device)]
    return lines


def cut(lines, device):
    index = device_line(lines, device)
    return lines[:index] + [lines[index][: len(lines[index]) // 2]]


# Each case: the change to the schematic's netlist, the verdict and a text
# that shows the verdict was reached for the planted reason.
OTA_CASES = {
    "unchanged": (lambda lines: lines, "pass", MATCH),
    "wrong_w": (lambda lines: resized(lines, "XMA", "w", lambda w: 0.8 * w), "fail", " w circuit1:"),
    "wrong_ng": (lambda lines: resized(lines, "XMS3", "ng", lambda ng: ng / 2), "fail", " ng circuit1:"),
    "wrong_l_of_one_rdeg_unit": (lambda lines: resized(lines, "XRA[20]", "l", lambda l: 1.1 * l), "fail", " l circuit1:"),
    "wrong_b_of_one_rdeg_unit": (lambda lines: resized(lines, "XRB[1]", "b", lambda b: b + 1), "fail", " b circuit1:"),
    "two_nets_swapped": (lambda lines: drains_swapped(lines, "XMS2", "XMS3"), "fail", "failed pin matching"),
    "device_missing": (lambda lines: dropped(lines, "XMDB[0]"), "fail", "Netlists do not match."),
    "garbled": (lambda lines: cut(lines, "XMS3"), "fail", "netgen: "),
}

# The swap hangs the NMOS stack of SEL5's NAND on SEL2_BAR and the other way
# round, which no renaming of nets undoes.
DECODE_CASES = {
    "unchanged": (lambda lines: lines, "pass", MATCH),
    "wrong_w": (lambda lines: resized(lines, "XMNSEL[3]", "w", lambda w: 0.8 * w), "fail", " w circuit1:"),
    "two_nets_swapped": (lambda lines: drains_swapped(lines, "XMNNAND2[5]", "XMNNAND2[2]"), "fail", "Netlists do not match."),
    "device_missing": (lambda lines: dropped(lines, "XMPNAND0[6]"), "fail", "Netlists do not match."),
}


def problems(verdict, says, result):
    found = []
    lines = result.stdout.splitlines()
    wanted_code = 0 if verdict == "pass" else 1
    if result.returncode != wanted_code:
        found.append(f"exit {result.returncode}, wanted {wanted_code}")
    wanted_last = "COMPARE PASS" if verdict == "pass" else "COMPARE FAIL"
    if not lines or not lines[-1].startswith(wanted_last):
        found.append(f"last line {lines[-1] if lines else '(none)'!r}, wanted {wanted_last}")
    if says not in result.stdout:
        found.append(f"no '{says}' in the output")
    return found


def compare(schematic, netlist, folder, name):
    run = os.path.join(folder, "runs", name)
    return subprocess.run(["bash", SCRIPT, schematic, netlist, run], capture_output=True, text=True)


def report(name, found, result):
    if found:
        print(f"FAIL {name}: {'; '.join(found)}")
        print("\n".join(f"     {line}" for line in (result.stdout + result.stderr).splitlines()))
        return False
    print(f"ok   {name}")
    return True


def check(design, schematic, netlist, cases):
    folder = os.path.join(FOLDER, design)
    os.makedirs(folder)
    passed, failed = 0, 0

    # SCHEMATIC
    result = compare(schematic, netlist, folder, "schematic")
    if not report(f"{design}/schematic", problems("pass", MATCH, result), result):
        return 0, 1
    passed += 1
    with open(os.path.join(folder, "runs", "schematic", "schematic.spice")) as stream:
        original = stream.read().splitlines()

    # PLANTED CHANGES
    for name, (change, verdict, says) in cases.items():
        try:
            lines = change(list(original))
        except Unplanted as error:
            failed += 1
            print(f"FAIL {design}/{name}: not planted, {error}")
            continue
        path = os.path.join(folder, f"{name}.spice")
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        result = compare(path, netlist, folder, name)
        if report(f"{design}/{name}", problems(verdict, says, result), result):
            passed += 1
        else:
            failed += 1

    # MISSING FILES
    absent = os.path.join(folder, "absent.spice")
    for name, arguments in (("missing_schematic_netlist", (absent, netlist)), ("missing_block_netlist", (schematic, absent))):
        result = compare(*arguments, folder, name)
        if report(f"{design}/{name}", problems("fail", "no file", result), result):
            passed += 1
        else:
            failed += 1
    return passed, failed


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    decode_netlist = sys.argv[2] if len(sys.argv) > 2 else DECODE_NETLIST
    shutil.rmtree(FOLDER, ignore_errors=True)
    os.makedirs(FOLDER)
    passed, failed = 0, 0
    for design, schematic, block, cases in (
        ("ota_fd", SCHEMATIC, netlist, OTA_CASES),
        ("tune_decode", DECODE_SCHEMATIC, decode_netlist, DECODE_CASES),
    ):
        design_passed, design_failed = check(design, schematic, block, cases)
        passed += design_passed
        failed += design_failed
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
