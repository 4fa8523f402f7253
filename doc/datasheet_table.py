#!/usr/bin/env python3
# Electrical table of the datasheet
#
# python3 doc/datasheet_table.py ROOT [ROOT ...]
#   ROOT  a signoff run folder (build/signoff/NAME) holding spec/values.csv
# Prints one markdown row a specification row: the least, the tt and the largest value over
# every corner, condition and sample that the run read, and the netlist that it read.

import csv
import os
import sys
from collections import defaultdict


def read(root):
    path = os.path.join(root, "spec", "values.csv")
    if not os.path.isfile(path):
        sys.exit(f"datasheet_table: {path} is missing")
    rows = defaultdict(list)
    with open(path) as f:
        for r in csv.DictReader(f):
            try:
                rows[r["row"]].append((r["where"], float(r["value"]), r["unit"], r["netlist"]))
            except (KeyError, ValueError):
                sys.exit(f"datasheet_table: {path}: unparsed row {r}")
    if not rows:
        sys.exit(f"datasheet_table: {path} holds no values")
    return rows


def typical(values):
    """The tt value: nominal if the run read one, else the mean over the tt samples."""
    tt = [v for where, v, _, _ in values if where.split()[0] == "tt"]
    if not tt:
        return None
    return tt[0] if len(tt) == 1 else sum(tt) / len(tt)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: doc/datasheet_table.py ROOT [ROOT ...]")
    print("| row | min | typ (tt) | max | unit | netlist | values | run |")
    print("|---|---|---|---|---|---|---|---|")
    for root in sys.argv[1:]:
        name = os.path.basename(os.path.normpath(root))
        for row, values in sorted(read(root).items()):
            nums = [v for _, v, _, _ in values]
            lo = min(values, key=lambda x: x[1])
            hi = max(values, key=lambda x: x[1])
            typ = typical(values)
            typ_s = "-" if typ is None else f"{typ:.4g}"
            nets = ", ".join(sorted({n for _, _, _, n in values}))
            print(f"| {row} | {lo[1]:.4g} ({lo[0]}) | {typ_s} | {hi[1]:.4g} ({hi[0]}) | "
                  f"{values[0][2]} | {nets} | {len(nums)} | signoff/{name}.toml |")


if __name__ == "__main__":
    main()
