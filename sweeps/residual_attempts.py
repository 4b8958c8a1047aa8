#!/usr/bin/env python3
"""Calibrates every offset sample of a signoff run again with each attempt's build of the logic."""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import calibrate  # noqa: E402

LIMIT_MV = 1.0
CORNERS = ("tt", "ss_cold", "ff_hot")
# build folder under build/model, share of the corner's phase pull, and what
# the run changes against the design
ATTEMPTS = (
    ("shortwait", 1.0, "the design: final pair in use, 100 ms windows, up to two more steps"),
    ("attempt-nostep", 1.0, "no further step after the neighbour (EXTRA_STEPS = 0)"),
    ("attempt-long", 1.0, "final windows of 300 ms (FINAL_WINDOW = 1200000)"),
    ("shortwait", 0.5, "the design with half the phase pull, not a design change"),
    ("shortwait", 0.0, "the design without the phase pull, not a design change"),
)


def samples(offset_dir):
    """(corner, sample folder) of every model.par below a run's offset folder."""
    found = []
    for parameters in sorted(Path(offset_dir).glob("*/model.par")):
        name = parameters.parent.name
        corner = next((c for c in CORNERS if name.startswith(c + "_sample_")), None)
        if corner is None:
            raise ValueError(f"{parameters.parent}: not a sample folder of a known corner")
        found.append((corner, parameters.parent))
    if not found:
        raise ValueError(f"no model.par below {offset_dir}")
    return found


def summary(residuals):
    """Worst residual, its sample and the count over the limit, at each corner."""
    table = {}
    for corner, name, value in residuals:
        worst = table.get(corner)
        over = (worst[2] if worst else 0) + (value > LIMIT_MV)
        if worst is None or value > worst[0]:
            table[corner] = (value, name, over)
        else:
            table[corner] = (worst[0], worst[1], over)
    return table


def main(argv):
    if len(argv) != 2:
        print("usage: residual_attempts.py OFFSET_RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        runs = samples(argv[1])
    except ValueError as error:
        print(f"residual: {error}", file=sys.stderr)
        return 1
    print("| Attempt | Corner | Worst residual (mV) | Sample | Samples over 1 mV |")
    print("|---|---|---|---|---|")
    for build, pull_share, meaning in ATTEMPTS:
        residuals = []
        for corner, folder in runs:
            with tempfile.TemporaryDirectory() as work:
                figures = calibrate.calibrate(folder, corner, ROOT / "build" / "model" / build / "model_top",
                                              work, pull_share)
            residuals.append((corner, folder.name, abs(figures["residual_mv"])))
        for corner, (worst, name, over) in summary(residuals).items():
            print(f"| {meaning} | {corner} | {worst:.3f} | {name} | {over} of {sum(r[0] == corner for r in residuals)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
