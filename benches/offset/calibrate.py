#!/usr/bin/env python3
"""Calibrates one offset sample on the channel model and prints its residual in use."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# The short-wait build waits 4096 clocks after init opens instead of 4e6, and
# the model's high-pass settles at that moment as far as the production wait
# would take it. The final windows keep their production length of 100 ms, so
# the noise keeps its production spectrum.
BUILD = ROOT / "build" / "model" / "shortwait" / "model_top"
HP_SKIP_S = (4000000 - 4096) * 250e-9
PULL = ROOT / "benches" / "phase_pull.inc"
FIGURES = ("done", "kept", "done_ms", "residual_mv", "residual_closed_mv", "code_closed")


class CalibrationError(Exception):
    pass


def parse(text):
    """The calibration's figures from the model's output."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in FIGURES + ("residual_outside_table",):
            try:
                value = float(fields[2])
            except ValueError:
                raise CalibrationError(f"unreadable line {line!r}") from None
            if not math.isfinite(value):
                raise CalibrationError(f"not finite: {line!r}")
            figures[fields[0]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CalibrationError(f"no {', '.join(missing)} in the model's output")
    if figures["done"] != 1:
        raise CalibrationError("the logic never raised done")
    if figures.get("residual_outside_table"):
        raise CalibrationError("the kept code's null lies outside the transconductor table")
    return figures


def phase_pull_hz(text, corner):
    """The corner's phase pull in Hz from the .param line of benches/phase_pull.inc."""
    found = re.findall(rf"\bpull_khz_{re.escape(corner)}=([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise CalibrationError(f"{len(found)} phase pulls for corner {corner!r}")
    value = float(found[0]) * 1e3
    if not math.isfinite(value) or value < 0:
        raise CalibrationError(f"phase pull {found[0]} kHz at {corner}")
    return value


def with_coupling(parameters, coupling_hz):
    """The parameter file with its coupling line set, which must stand exactly once."""
    lines = parameters.splitlines()
    places = [k for k, line in enumerate(lines) if line.split()[:1] == ["coupling"]]
    if len(places) != 1:
        raise CalibrationError(f"{len(places)} coupling lines in the parameter file")
    lines[places[0]] = f"coupling {coupling_hz:.6g}"
    return "\n".join(lines) + "\n"


def report(figures):
    """The lines that signoff reads. The row judges the residual's size."""
    return [
        f"residual_mv = {abs(figures['residual_mv']):.6g}",
        f"residual_signed_mv = {figures['residual_mv']:.6g}",
        f"residual_closed_mv = {figures['residual_closed_mv']:.6g}",
        f"kept_code = {figures['kept']:.0f}",
        f"closed_code = {figures['code_closed']:.0f}",
        f"model_done_ms = {figures['done_ms']:.6g}",
    ]


def calibrate(run_dir, corner, build=BUILD, work_dir=None, pull_share=1.0):
    """Calibrates the sample whose model.par lies in run_dir, with the corner's
    phase pull (times pull_share, for what-if runs outside CI), in work_dir
    (run_dir by default); returns the model's figures."""
    work_dir = Path(work_dir or run_dir)
    coupling_hz = pull_share * phase_pull_hz(PULL.read_text(), corner)
    parameters = work_dir / "model_pull.par"
    parameters.write_text(with_coupling((Path(run_dir) / "model.par").read_text(), coupling_hz))
    result = subprocess.run([str(build), f"+params={parameters}", f"+hp_skip_s={HP_SKIP_S}"],
                            cwd=work_dir, capture_output=True, text=True)
    (work_dir / "calibrate.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CalibrationError(f"the model exited with {result.returncode}")
    return dict(parse(result.stdout), coupling_hz=coupling_hz)


def main(argv):
    if len(argv) != 2:
        print("usage: calibrate.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        figures = calibrate(Path(argv[1]), os.environ.get("SIGNOFF_CORNER", ""))
        lines = report(figures) + [f"coupling_hz = {figures['coupling_hz']:.6g}"]
    except (CalibrationError, OSError) as error:
        print(f"offset: calibration: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
