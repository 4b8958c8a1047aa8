#!/usr/bin/env python3
"""The channel model against the transistor chain at one corner."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "offset"))
import measure  # noqa: E402

MODEL = ROOT / "build" / "model" / "production" / "model_top"

# Levels of v = amp - vrgm in V, ascending. None sits at zero, where the two
# paths can lock to each other (a pull of about 0.66 kHz half-width at tt).
LEVELS = (-0.4, -0.28, -0.16, -0.04, 0.04, 0.16, 0.28, 0.4)
FULL_SCALE_LEVEL = 0.4

# chain schedule in s: a ramp to each level, its settling, then the window
# whose whole periods give the rates
EDGE = 0.5e-6
SETTLE = 6e-6
WINDOW = 14e-6
TAIL = 0.05e-6
MAX_STEP = "5n"

# The mean of amp - vrgm over a window must sit this close to its level in V,
# or the source is not where the schedule says.
LEVEL_TOLERANCE = 2e-3

# At ss_cold the comparator recovers from a firing about as late as the
# one-shot ends it, and with the 5 ns step the latch was seen to set itself
# again once in 250 firings (a second rising edge 56 ns after the first; none
# with a 1 ns step). A rising edge this soon after the last one is counted as
# a retrigger, not a firing.
RETRIGGER = 200e-9

# the model's transconductor table must reach past the chain's levels
GM_SPAN = 0.45

# plausible output capacitance of the sinks on one integrator, F
SINK_RANGE = (20e-15, 1e-12)

# Electrode sweep of the model in uV for the nonlinearity, each window in us.
# The sweep opens at 0 uV because the model's high-pass takes the electrode
# level it meets when init opens as its rest.
ELECTRODE_REST_UV = 0.0
ELECTRODE_LEVELS_UV = tuple(range(-4000, 4001, 500))
ELECTRODE_WINDOW_US = 100.0
HP_HELD = "1e-6"

# model_top releases reset 1 us into the calibration run
RESET_RELEASE_MS = 0.001

PLACEHOLDERS = ("@HEADER@", "@NETLIST@", "@ROOT@", "@LEVELS@", "@STEP@", "@STOP@")


class CompareError(Exception):
    pass


def number(text, what):
    try:
        return measure.number(text, what)
    except measure.MeasureError as error:
        raise CompareError(str(error)) from None


# chain deck

def schedule(levels=LEVELS):
    """Windows (level, start, stop) in s and the stop time of the transient."""
    windows = []
    start = 0.0
    for level in levels:
        window_start = start + SETTLE
        windows.append((level, window_start, window_start + WINDOW))
        start = window_start + WINDOW + EDGE
    return windows, windows[-1][2] + TAIL


def source_points(levels=LEVELS):
    """PWL pairs of the amp source, each value an expression on vref."""
    windows, _ = schedule(levels)
    points = [(0.0, levels[0])]
    for k, (level, _, stop) in enumerate(windows):
        points.append((stop, level))
        if k + 1 < len(levels):
            points.append((stop + EDGE, levels[k + 1]))
    return " ".join(f"{time:.9g} {{vref{level:+.6g}}}" for time, level in points)


def write_deck(template, target, header, netlist):
    _, stop = schedule()
    text = Path(template).read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", str(ROOT)),
                       ("@LEVELS@", source_points()), ("@STEP@", MAX_STEP), ("@STOP@", f"{stop:.9g}")):
        if key not in text:
            raise CompareError(f"{template}: no {key}")
        text = text.replace(key, value)
    Path(target).write_text(text)


def mean_over(times, values, start, stop):
    """Time average of a sampled signal between start and stop (trapezoids)."""
    total = 0.0
    for k in range(len(times) - 1):
        low, high = max(times[k], start), min(times[k + 1], stop)
        if high <= low:
            continue
        span = times[k + 1] - times[k]
        if span == 0:
            continue
        at_low = values[k] + (values[k + 1] - values[k]) * (low - times[k]) / span
        at_high = values[k] + (values[k + 1] - values[k]) * (high - times[k]) / span
        total += (at_low + at_high) / 2 * (high - low)
    if times[0] > start or times[-1] < stop:
        raise CompareError(f"the run covers {times[0]} to {times[-1]} s, not {start} to {stop} s")
    return total / (stop - start)


def firings(edges):
    """Rising edges less the retriggers, and the number of retriggers."""
    kept = []
    for edge in edges:
        if not kept or edge - kept[-1] >= RETRIGGER:
            kept.append(edge)
    return kept, len(edges) - len(kept)


def chain_rates(rows, vdd, windows):
    """Rates of pulse_p and pulse_n in each window, from columns of time,
    pulse_p, pulse_n, amp and vrgm (wrdata's layout, time before each), and
    the number of retriggers over the run."""
    times = [row[0] for row in rows]
    if any(b < a for a, b in zip(times, times[1:])):
        raise CompareError("the chain's time points do not ascend")
    edges = {}
    retriggers = 0
    for name, column in (("pulse_p", 1), ("pulse_n", 3)):
        edges[name], extra = firings(measure.rising_edges(times, [row[column] for row in rows], vdd / 2))
        retriggers += extra
    inputs = [row[5] - row[7] for row in rows]
    result = []
    for level, start, stop in windows:
        applied = mean_over(times, inputs, start, stop)
        if abs(applied - level) > LEVEL_TOLERANCE:
            raise CompareError(f"level {level} V: the input averages {applied} V")
        try:
            rate_p = measure.rate(edges["pulse_p"], start, stop, f"pulse_p at {level} V")
            rate_n = measure.rate(edges["pulse_n"], start, stop, f"pulse_n at {level} V")
        except measure.MeasureError as error:
            raise CompareError(str(error)) from None
        result.append((rate_p, rate_n))
    return result, retriggers


def chain_part(run_dir):
    log_name = "chain.log"
    try:
        lines = measure.tagged_lines((run_dir / log_name).read_text(), log_name, tag="model")
        if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != "chain":
            raise CompareError(f"{log_name}: expected one chain line, found {lines}")
        vdd = number(lines[0][2], log_name)
        rows = measure.read_columns(run_dir / "chain_pulses.txt", 8)
    except measure.MeasureError as error:
        raise CompareError(str(error)) from None
    windows, _ = schedule()
    rates, retriggers = chain_rates(rows, vdd, windows)
    return [rate_p - rate_n for rate_p, rate_n in rates], retriggers


# sink capacitance

def sink_capacitances(log_text, log_name="sinks.log"):
    """Output capacitance in F that the transconductor and the DAC hang on ia
    and ib, from the sinks deck's two lines."""
    try:
        lines = measure.tagged_lines(log_text, log_name, tag="model")
        measure.check_plots([line[2] for line in lines if len(line) == 4], log_name)
    except measure.MeasureError as error:
        raise CompareError(str(error)) from None
    found = {}
    for line in lines:
        if len(line) != 4 or line[0] != "sinks" or line[1] not in ("a", "b") or line[1] in found:
            raise CompareError(f"{log_name}: unexpected line {line}")
        found[line[1]] = number(line[3], log_name)
    if sorted(found) != ["a", "b"]:
        raise CompareError(f"{log_name}: sides found: {sorted(found)}")
    for side, capacitance in found.items():
        if not SINK_RANGE[0] <= capacitance <= SINK_RANGE[1]:
            raise CompareError(f"{log_name}: {capacitance} F on side {side}")
    return found["a"], found["b"]


# model runs

def model_lines(text, tag, levels, tolerance):
    """Rate differences from the model's lines 'tag level diff rate_p rate_n',
    one per level in order; rate_p - rate_n must be the printed difference."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != [tag]:
            continue
        if len(fields) != 5:
            raise CompareError(f"model: garbled line {line!r}")
        level, difference, rate_p, rate_n = (number(field, f"model line {line!r}") for field in fields[1:])
        if rate_p <= 0 or rate_n <= 0:
            raise CompareError(f"model: rates not positive in {line!r}")
        if abs(rate_p - rate_n - difference) > 1e-4 * (rate_p + rate_n):
            raise CompareError(f"model: the difference disagrees with the rates in {line!r}")
        found.append((level, difference))
    if len(found) != len(levels):
        raise CompareError(f"model: {len(found)} {tag} lines for {len(levels)} levels")
    for (level, _), wanted in zip(found, levels):
        if abs(level - wanted) > tolerance:
            raise CompareError(f"model: level {level} where {wanted} was asked for")
    return [difference for _, difference in found]


def calibration_time(text):
    """Time from reset release to done in ms, from the calibration run."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("done", "done_ms"):
            figures[fields[0]] = number(fields[2], f"model line {line!r}")
    if figures.get("done") != 1 or "done_ms" not in figures:
        raise CompareError("model: the calibration run never raised done")
    return figures["done_ms"] - RESET_RELEASE_MS


def run_model(log_path, *arguments):
    result = subprocess.run([str(MODEL), *arguments], capture_output=True, text=True)
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CompareError(f"model: {' '.join(arguments)} ended with status {result.returncode}, see {log_path}")
    return result.stdout


def quiet(parameter_text):
    """The parameter file without its noise samples (noise_step stays)."""
    return "".join(line for line in parameter_text.splitlines(True) if line.split()[:1] != ["noise"])


# figures

def full_scale(levels, differences):
    """Half the rate-difference span between -0.4 V and +0.4 V, in Hz. The
    difference falls as v rises, so a span that does not is a fault."""
    try:
        low = differences[levels.index(-FULL_SCALE_LEVEL)]
        high = differences[levels.index(FULL_SCALE_LEVEL)]
    except ValueError:
        raise CompareError(f"the levels do not reach +/-{FULL_SCALE_LEVEL} V") from None
    span = (low - high) / 2
    if span <= 0:
        raise CompareError(f"the rate difference rises with the input ({low} Hz to {high} Hz)")
    return span


def worst_error(model, chain, scale):
    """Largest |model - chain| as a percentage of the full scale, and its index."""
    if len(model) != len(chain) or not model:
        raise CompareError(f"{len(model)} model levels against {len(chain)} chain levels")
    errors = [abs(a - b) / scale * 100 for a, b in zip(model, chain)]
    worst = max(range(len(errors)), key=errors.__getitem__)
    return errors[worst], worst


def nonlinearity(levels, differences):
    """Largest deviation from the best straight line (least squares), as a
    percentage of the line's half span over the levels."""
    count = len(levels)
    if count < 3 or count != len(differences):
        raise CompareError(f"{count} levels and {len(differences)} differences for a line")
    mean_x = sum(levels) / count
    mean_y = sum(differences) / count
    spread = sum((x - mean_x) ** 2 for x in levels)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(levels, differences)) / spread
    scale = abs(slope) * (max(levels) - min(levels)) / 2
    if scale == 0:
        raise CompareError("the model's rate difference does not move with the electrode")
    worst = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in zip(levels, differences))
    return worst / scale * 100


def compare(run_dir, corner):
    run_dir = Path(run_dir)

    # The model's kick and coupling stay at 0, as measure.py writes them; this
    # bench measures neither, and the chain's levels sit clear of the lock.
    try:
        printed, parameters = measure.figures(run_dir, GM_SPAN)
        measure.write_parameters(run_dir / "model.par", parameters, corner, "")
    except (measure.MeasureError, OSError) as error:
        raise CompareError(str(error)) from None
    sink_a, sink_b = sink_capacitances((run_dir / "sinks.log").read_text())
    chain, retriggers = chain_part(run_dir)

    # the model, noise off for the sweeps; the calibration keeps it
    (run_dir / "quiet.par").write_text(quiet((run_dir / "model.par").read_text()))
    (run_dir / "levels.txt").write_text("".join(f"{1000 * level:.6g}\n" for level in LEVELS))
    electrode = (ELECTRODE_REST_UV,) + ELECTRODE_LEVELS_UV
    (run_dir / "electrode.txt").write_text(
        "".join(f"{level:.6g} {ELECTRODE_WINDOW_US:g}\n" for level in electrode))
    text = run_model(run_dir / "model_levels.log", f"+params={run_dir / 'quiet.par'}",
                     f"+levels={run_dir / 'levels.txt'}")
    model = model_lines(text, "level", [1000 * level for level in LEVELS], 1e-3)
    text = run_model(run_dir / "model_electrode.log", f"+params={run_dir / 'quiet.par'}",
                     f"+electrode={run_dir / 'electrode.txt'}", f"+hp_scale={HP_HELD}")
    sweep = model_lines(text, "electrode", electrode, 1e-3)[1:]
    text = run_model(run_dir / "model_calibration.log", f"+params={run_dir / 'model.par'}")
    cal_time = calibration_time(text)

    # full scale from the transistor chain, half its span over +/-0.4 V
    scale = full_scale(LEVELS, chain)
    error, worst = worst_error(model, chain, scale)
    figures = {
        "error_pct": error,
        "error_level_mv": 1000 * LEVELS[worst],
        "inl_pct": nonlinearity(ELECTRODE_LEVELS_UV, sweep),
        "cal_time_ms": cal_time,
        "full_scale_khz": scale / 1000,
        "retriggers": retriggers,
        "gain_db": printed["gain_db"],
        "fhp_hz": printed["fhp_hz"],
        "tau_cl_us": printed["tau_cl_us"],
        "sink_a_ff": sink_a * 1e15,
        "sink_b_ff": sink_b * 1e15,
        "q_a_pc": printed["q_a_pc"],
        "t_a_ns": printed["t_a_ns"],
        "q_b_pc": printed["q_b_pc"],
        "t_b_ns": printed["t_b_ns"],
    }
    for k, level in enumerate(LEVELS, 1):
        figures[f"level_{k}_mv"] = 1000 * level
        figures[f"chain_{k}_khz"] = chain[k - 1] / 1000
        figures[f"model_{k}_khz"] = model[k - 1] / 1000
    return figures


def main(argv):
    try:
        if len(argv) == 6 and argv[1] == "deck":
            write_deck(*argv[2:])
            return 0
        if len(argv) == 3 and argv[1] == "sinks":
            print("%.6g %.6g" % sink_capacitances((Path(argv[2]) / "sinks.log").read_text()))
            return 0
    except (CompareError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if len(argv) != 3:
        print("usage: compare.py RUN_DIR CORNER | compare.py deck TEMPLATE TARGET HEADER NETLIST"
              " | compare.py sinks RUN_DIR", file=sys.stderr)
        return 2
    try:
        figures = compare(*argv[1:])
    except (CompareError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
