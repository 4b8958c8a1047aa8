#!/usr/bin/env python3
"""Copy the circuits with every res_xhigh_po in the named cells shortened by a factor."""
import argparse
import re
import shutil
import sys
from pathlib import Path

DEVICE = re.compile(r"^x\S*\s.*\bsky130_fd_pr__res_xhigh_po_\w+", re.IGNORECASE)
LENGTH = re.compile(r"(\bl\s*=\s*)([0-9.]+(?:[eE][-+]?[0-9]+)?)(?=\s|$)")


def scale_text(text, factor):
    """Return the text with each res_xhigh_po's l scaled, and the count scaled."""
    lines = []
    count = 0
    for line in text.splitlines(keepends=True):
        if DEVICE.match(line):
            # l on a continuation line would be missed, so refuse it
            found = LENGTH.findall(line)
            if len(found) != 1:
                raise ValueError(f"no single numeric l on: {line.strip()}")
            line = LENGTH.sub(lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", line)
            count += 1
        lines.append(line)
    return "".join(lines), count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("factor", type=float)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if not 0 < args.factor < 2:
        parser.error(f"factor {args.factor} out of range")

    args.target.mkdir(parents=True, exist_ok=True)
    for spice in sorted(args.source.glob("*.spice")):
        shutil.copy(spice, args.target / spice.name)
    for cell in args.cells:
        path = args.source / f"{cell}.spice"
        text, count = scale_text(path.read_text(), args.factor)
        if count == 0:
            raise SystemExit(f"{path}: no res_xhigh_po to scale")
        (args.target / path.name).write_text(text)
        print(f"{cell}: {count} res_xhigh_po scaled by {args.factor}")


if __name__ == "__main__":
    sys.exit(main())
