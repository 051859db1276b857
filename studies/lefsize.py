#!/usr/bin/env python3
"""Placement area of a cell from its LEF SIZE, judged against a limit.

Stands in for signoff's spec area row, which measures the bounding box of
every shape instead of the cell's footprint.
"""
import argparse
import re
import sys

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72


class LefError(Exception):
    pass


def macro_size(text, cell):
    blocks = {m.group(1): m.group(2) for m in
              re.finditer(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)}
    if cell not in blocks:
        raise LefError(f"no MACRO {cell} with its END in the LEF")
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", blocks[cell], re.M)
    if len(sizes) != 1:
        raise LefError(f"MACRO {cell} has {len(sizes)} SIZE lines, expected one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise LefError(f"MACRO {cell} has an unreadable SIZE {sizes[0]}") from None
    return width, height


def judge(width, height, limit):
    problems = []
    sites = width / SITE_WIDTH
    if abs(sites - round(sites)) > 1e-6:
        problems.append(f"width {width} um is not a whole number of {SITE_WIDTH} um sites")
    if abs(height - ROW_HEIGHT) > 1e-6:
        problems.append(f"height {height} um is not the row's {ROW_HEIGHT} um")
    area = width * height
    if area > limit + 1e-9:
        problems.append(f"area {area:.3f} um2 is over {limit} um2")
    return area, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lef")
    parser.add_argument("cell")
    parser.add_argument("--max-area", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.lef) as handle:
            width, height = macro_size(handle.read(), args.cell)
    except (OSError, LefError) as error:
        print(f"lefsize: {error}", file=sys.stderr)
        return 2
    area, problems = judge(width, height, args.max_area)
    print(f"{args.cell}: {width} x {height} um, {area:.3f} um2, {round(width / SITE_WIDTH)} sites")
    for problem in problems:
        print(f"lefsize: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
