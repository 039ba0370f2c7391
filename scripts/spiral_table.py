import math
import os
import subprocess
import sys

MODES = ("single", "differential")
FIGURES = {
    ("at_1g", "l_100m_nh"),
    ("at_1g", "srf_hz"),
    ("peak", "q_peak"),
    ("peak", "f_peak_hz"),
    ("at_2g4", "q_at"),
    ("at_5g8", "q_at"),
}
REPORT = ("turns", "w_um", "s_um", "dout_um", "ls_nh", "ls_mohan_wheeler_nh", "ls_mohan_sheet_nh", "ls_jenei_nh", "ls_asgaran_nh")


class Refused(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Refused(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise Refused(f"{where}: {text!r} is not a finite number")
    return value


def read_figures(path):
    """Every figure of both modes, each given once."""
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Refused(f"{path} cannot be read ({error})") from None
    figures = {}
    for count, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 4 or words[0] not in MODES or (words[1], words[2]) not in FIGURES:
            raise Refused(f"{path} line {count}: {line!r} is not a figure line")
        key = (words[0], words[1], words[2])
        if key in figures:
            raise Refused(f"{path} line {count}: {' '.join(key)} is given twice")
        figures[key] = number(words[3], f"{path} line {count}")
    missing = [f"{mode} {run} {name}" for mode in MODES for run, name in sorted(FIGURES) if (mode, run, name) not in figures]
    if missing:
        raise Refused(f"{path} lacks {', '.join(missing)}")
    return figures


def read_report(piploom, description):
    result = subprocess.run([piploom, "report", description], capture_output=True, text=True)
    if result.returncode != 0:
        raise Refused(f"piploom report {description} failed: {result.stderr.strip()}")
    report = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        report[name] = value
    missing = [name for name in REPORT if name not in report]
    if missing:
        raise Refused(f"piploom report {description} lacks {', '.join(missing)}")
    return {name: number(report[name], f"{description} {name}") for name in REPORT}


def row(cell, report, figures):
    both = lambda run, name, scale, digits: " / ".join(f"{figures[(mode, run, name)] * scale:.{digits}f}" for mode in MODES)
    geometry = f"{report['turns']:g} x {report['w_um']:g} / {report['s_um']:g} / {report['dout_um']:g}"
    closed = " / ".join(f"{report[name]:.3f}" for name in REPORT[5:])
    return (
        f"| `{cell}` | {geometry} | {report['ls_nh']:.3f} | {closed} | {both('at_1g', 'l_100m_nh', 1, 3)} "
        f"| {both('peak', 'q_peak', 1, 2)} at {both('peak', 'f_peak_hz', 1e-9, 2)} | {both('at_2g4', 'q_at', 1, 2)} "
        f"| {both('at_5g8', 'q_at', 1, 2)} | {both('at_1g', 'srf_hz', 1e-9, 2)} |"
    )


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: spiral_table.py TEMPLATE OUTPUT PIPLOOM FIGURES...")
    template, output, piploom, paths = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    try:
        text = open(template, encoding="utf-8").read()
        if text.count("{table}") != 1:
            raise Refused(f"{template} holds {text.count('{table}')} {{table}} marks, not one")
        rows = []
        for path in paths:
            cell = os.path.basename(path).removesuffix(".txt")
            rows.append(row(cell, read_report(piploom, f"cells/{cell}.toml"), read_figures(path)))
    except (Refused, OSError) as error:
        sys.exit(f"spiral_table: {error}")
    header = (
        "| cell | n x w / s / dout (um) | L Greenhouse (nH) | Mohan Wheeler / Mohan sheet / Jenei / Asgaran (nH) "
        "| L at 100 MHz (nH) | peak Q at (GHz) | Q at 2.4 GHz | Q at 5.8 GHz | self-resonance (GHz) |\n"
        "|---|---|---|---|---|---|---|---|---|\n"
    )
    partial = f"{output}.{os.getpid()}.partial"
    with open(partial, "w", encoding="utf-8") as stream:
        stream.write(text.replace("{table}", header + "\n".join(rows)))
    os.replace(partial, output)


if __name__ == "__main__":
    main()
