#!/usr/bin/env python3
"""Table of the overload recovery figures at each corner."""
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^overload_(?P<sign>pos|neg)_(?P<name>\w+) = (?P<value>\S+)$")
NEEDED = ["x_move_mv", "x_drift_mv", "out_after_v", "band_returned", "settle_returned", "end_mv", "slope_mv_per_s"]
CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_figures(text):
    """The figures printed by benches/overload.sp, by sign and name."""
    figures = {"pos": {}, "neg": {}}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match["sign"]][match["name"]] = float(match["value"])
    for sign, found in figures.items():
        names = NEEDED + [kind + "_ms" for kind in ("band", "settle") if found.get(kind + "_returned") == 1]
        missing = [name for name in names if name not in found]
        if missing:
            raise ValueError(f"{sign}: missing {', '.join(missing)}")
    return figures


def recovery(found, kind, run_s):
    if found[kind + "_returned"] == 1:
        return f"{found[kind + '_ms']:.4g}"
    return f"not within {run_s:g} s"


def table(folder, run_s=10):
    lines = ["| Corner | Pulse | x step (mV) | x drift in the pulse (mV) | Output 1 ms after, from rest (V) | Back within +/-0.4 V (ms) "
             "| Back within 1 mV (ms) | Distance at the end (mV) | Slope at the end (mV/s) | CPU s |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        log = Path(folder) / f"overload.{corner}" / "spec" / "overload" / corner / "run.log"
        if not log.exists():
            lines.append(f"| {corner} | | not run | | | | | | | |")
            continue
        figures = read_figures(log.read_text())
        cpu_path = Path(folder) / f"overload.{corner}.cpu"
        cpu = sum(float(field) for field in cpu_path.read_text().splitlines()[-1].split())
        for sign, label in (("pos", "+20 mV"), ("neg", "-20 mV")):
            found = figures[sign]
            lines.append(f"| {corner} | {label} | {found['x_move_mv']:.3g} | {found['x_drift_mv']:+.3g} | {found['out_after_v']:+.3f} "
                         f"| {recovery(found, 'band', run_s)} | {recovery(found, 'settle', run_s)} "
                         f"| {found['end_mv']:+.3g} | {found['slope_mv_per_s']:+.3g} | {cpu:.0f} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: overload_table.py FOLDER")
    sys.stdout.write(table(sys.argv[1]))
