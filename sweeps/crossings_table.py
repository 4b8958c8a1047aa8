#!/usr/bin/env python3
"""Gather the row lines of the crossing runs into a table per block."""
import re
import sys
from pathlib import Path

BLOCKS = {
    "preamp_ac": "Preamplifier",
    "stability": "Preamplifier",
    "preamp_swing": "Preamplifier",
    "gm_dc": "Transconductor",
    "trim": "Trim DAC",
    "ifc": "Converter",
    "startup": "Bias",
    "r8_trim": "Trim DAC, resistors at 0.90 (R8)",
}
CORNERS = ["ss_cold_rc_low", "ff_hot_1v65_rc_low", "ff_hot_1v65_rc_high", "ff_hot_rc_high", "ff_hot"]

# signoff's own verdict, for example
# row swing, met on the schematic: 0.486218 V (at least 0.4) at ss_cold_rc_low
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<value>\S+)(?: (?P<unit>[^\s(]+))? "
                 r"\((?P<limit>[^)]*)\) at (?P<corner>\S+)")
LOG = re.compile(r"^(?P<bench>\w+?)\.(?P<corner>\w+)\.log$")


def read_run(log_path):
    """Rows of one run, as (name, value, unit, limit, status), and its CPU seconds."""
    match = LOG.match(log_path.name)
    if not match or match["bench"] not in BLOCKS or match["corner"] not in CORNERS:
        raise ValueError(f"{log_path.name}: not BENCH.CORNER.log of a known bench and corner")
    rows = []
    for line in log_path.read_text().splitlines():
        row = ROW.match(line)
        if row:
            if row["corner"] != match["corner"]:
                raise ValueError(f"{log_path.name}: row at {row['corner']}")
            rows.append((row["name"], row["value"], row["unit"] or "", row["limit"], row["status"]))
        elif line.startswith("row "):
            raise ValueError(f"{log_path.name}: unread row line: {line}")
    cpu_path = log_path.with_suffix(".cpu")
    cpu = sum(float(field) for field in cpu_path.read_text().splitlines()[-1].split())
    return match["bench"], match["corner"], rows, cpu


def tables(folder):
    runs = [read_run(path) for path in sorted(Path(folder).glob("*.log")) if path.name != "sims.log"]
    if not runs:
        raise ValueError(f"{folder}: no runs")
    lines = []
    for block in dict.fromkeys(BLOCKS.values()):
        block_runs = [run for run in runs if BLOCKS[run[0]] == block]
        if not block_runs:
            continue
        lines += ["", f"### {block}", "", "| Corner | Row | Figure | Limit | Status |", "|---|---|---|---|---|"]
        for bench, corner, rows, cpu in sorted(block_runs, key=lambda run: CORNERS.index(run[1])):
            if not rows:
                lines.append(f"| {corner} | {bench}: no row printed | | | failed |")
            for name, value, unit, limit, status in rows:
                lines.append(f"| {corner} | {name} | {value} {unit} | {limit} | {status} |".replace("  |", " |"))
    corners = [corner for corner in CORNERS if any(run[1] == corner for run in runs)]
    seconds = {(run[0], run[1]): run[3] for run in runs}
    lines += ["", "### CPU time (s)", "", "| Bench | " + " | ".join(corners) + " |",
              "|---" * (len(corners) + 1) + "|"]
    for bench in [bench for bench in BLOCKS if any(run[0] == bench for run in runs)]:
        cells = [f"{seconds[bench, corner]:.1f}" if (bench, corner) in seconds else "" for corner in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines[1:]) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: crossings_table.py FOLDER")
    sys.stdout.write(tables(sys.argv[1]))
