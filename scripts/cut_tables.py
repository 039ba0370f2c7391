import math
import os
import sys
from pathlib import Path

TITLE = '"Comparison of Models for Integrated Inductors in CMOS Technology"'
TABLES = [
    ("Tabla 1.", "Table 1", "inductor_table1.csv", "inductor,s_um,w_um,dout_um,n"),
    ("Tabla 2.", "Table 2", "inductor_table2.csv", "inductor,mohan_wheeler_nh,mohan_sheet_nh,jenei_nh,asgaran_nh,simulator_nh"),
]
INDUCTORS = 15


def cut(lines, caption, columns):
    starts = [index for index, line in enumerate(lines) if line.startswith(caption)]
    if len(starts) != 1:
        sys.exit(f"cut_tables: {len(starts)} lines begin with {caption!r}, not one")

    # Rows follow the caption and its column titles, one inductor a line
    rows = []
    for line in lines[starts[0] + 1:]:
        fields = line.split()
        if not fields:
            if rows:
                break
            continue
        if not fields[0].isdigit():
            if rows:
                break
            continue
        if len(fields) != columns:
            sys.exit(f"cut_tables: {caption} row {line!r} has {len(fields)} fields, not {columns}")
        for field in fields[1:]:
            try:
                value = float(field)
            except ValueError:
                sys.exit(f"cut_tables: {caption} row {line!r} holds {field!r}, which is not a number")
            if not math.isfinite(value):
                sys.exit(f"cut_tables: {caption} row {line!r} holds {field!r}, which is not a finite number")
        rows.append(fields)

    numbers = [int(row[0]) for row in rows]
    if numbers != list(range(1, INDUCTORS + 1)):
        sys.exit(f"cut_tables: {caption} holds inductors {numbers}, not 1 to {INDUCTORS}")
    return rows


def read(path):
    try:
        return Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        sys.exit(f"cut_tables: {path} cannot be read ({error.strerror.lower()})")
    except UnicodeDecodeError:
        sys.exit(f"cut_tables: {path} is not UTF-8 text")


def write(path, text):
    # Written whole or not at all, as the views are
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    try:
        partial.write_text(text, encoding="utf-8")
        partial.replace(path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        sys.exit(f"cut_tables: {path} cannot be written ({error.strerror.lower()})")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: cut_tables.py REFERENCE_TEXT FIXTURE_FOLDER")
    lines = read(sys.argv[1])
    folder = Path(sys.argv[2])

    # Both tables are cut before either is written
    texts = []
    for caption, name, file_name, header in TABLES:
        rows = cut(lines, caption, len(header.split(",")))
        text = f"# Made by scripts/cut_tables.py from {TITLE}, {name}\n{header}\n"
        text += "".join(",".join(row) + "\n" for row in rows)
        texts.append((folder / file_name, text))

    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        sys.exit(f"cut_tables: {folder} cannot be made ({error.strerror.lower()})")
    for path, text in texts:
        write(path, text)


if __name__ == "__main__":
    main()
