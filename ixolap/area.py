# Cell area against the specification

import re
import sys
import tomllib
from pathlib import Path

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)


class AreaError(RuntimeError):
    pass


def lef_areas(text):
    """Area of each macro from its SIZE line."""
    found = {}
    for name, body in MACRO.findall(text):
        sizes = SIZE.findall(body)
        if len(sizes) != 1:
            raise AreaError(f"macro {name} has {len(sizes)} SIZE lines")
        try:
            width, height = (float(value) for value in sizes[0])
        except ValueError:
            raise AreaError(f"macro {name} has an unreadable SIZE {' BY '.join(sizes[0])}") from None
        if width <= 0 or height <= 0:
            raise AreaError(f"macro {name} has an empty SIZE")
        found[name] = width * height
    return found


def area_limits(limits):
    """The binding area rows of a limits file, by cell."""
    rows = {}
    for row in limits.get("spec", []):
        cell, _, figure = row.get("figure", "").partition(".")
        if figure == "area_um2" and not row.get("stretch") and "max" in row:
            rows[cell] = min(rows.get(cell, float("inf")), float(row["max"]))
    return rows


def judge(cells, areas, limits):
    """Lines that fail: a listed cell without a macro, or over its limit."""
    failures = []
    for cell in cells:
        if cell not in areas:
            failures.append(f"{cell}: no macro in the LEF")
        elif cell in limits and areas[cell] > limits[cell]:
            failures.append(f"{cell}: {areas[cell]:.2f} um2 is over the limit of {limits[cell]:.2f} um2")
    return failures


def main():
    config = tomllib.loads(Path("signoff/ixolap.toml").read_text())
    limits = area_limits(tomllib.loads(Path(config["include"]).read_text()))
    areas = {}
    for path in config["library"]["lef"]:
        areas |= lef_areas(Path(path).read_text())
    cells = config["library"]["cells"]
    for cell in cells:
        print(f"{cell}: {areas.get(cell, float('nan')):.2f} um2, limit {limits.get(cell, float('nan')):.2f} um2")
    failures = judge(cells, areas, limits)
    for line in failures:
        print(f"FAIL {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
