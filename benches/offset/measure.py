#!/usr/bin/env python3
"""Offset figures of one mismatch sample from the logs of the offset bench's three decks."""

import math
import sys
from pathlib import Path

CODES = 64
MID_CODE = 32

# plausible transconductance in A/V; far outside, a poly resistor sits at a false operating point
GM_RANGE = (0.3e-6, 1.5e-6)

# paths deck: settling after the operating point and after the sink step, in seconds
PATH_SETTLE = 2e-6
STEP_SETTLE = 1.5e-6
MIN_PERIODS = 3
# Periods of one path inside a segment must agree this well, or the path is not
# running freely (a stuck latch, or locking to the other path).
PERIOD_SPREAD = 0.03

# simulator messages that void a run
FAILURES = ("error", "abort", "iteration limit", "timestep too small", "singular matrix",
            "source stepping failed")


class MeasureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what}: not finite: {text!r}")
    return value


def tagged_lines(log_text, log_name, tag="offset"):
    """Fields of every line that starts with the tag, without the tag."""
    for line in log_text.splitlines():
        if any(word in line.lower() for word in FAILURES):
            raise MeasureError(f"{log_name}: {line.strip()}")
    return [line.split()[1:] for line in log_text.splitlines() if line.split()[:1] == [tag]]


def check_plots(plots, log_name):
    """Every analysis must have made its own plot; a repeated name means a failed one."""
    if len(set(plots)) != len(plots):
        raise MeasureError(f"{log_name}: an analysis left no plot of its own (plots {plots})")


def read_columns(path, columns):
    rows = []
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}: line {line_number} has {len(fields)} columns, not {columns}")
        rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


# transconductor

def interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise MeasureError(f"{x} lies outside the sweep {xs[0]} to {xs[-1]}")


def transconductance(volts, currents, centre, half_span=0.005):
    """Gm in A/V: d(I_outp - I_outn)/d(inp - inn), with inn swept and inp at centre."""
    upper = interpolate(volts, currents, centre + half_span)
    lower = interpolate(volts, currents, centre - half_span)
    gm = -(upper - lower) / (2 * half_span)
    if gm <= 0:
        raise MeasureError(f"transconductance {gm} A/V is not positive")
    return gm


def null_level(volts, currents):
    """inn at which the differential current crosses zero, by linear interpolation."""
    crossings = []
    for k in range(len(volts) - 1):
        a, b = currents[k], currents[k + 1]
        if a == 0:
            crossings.append(volts[k])
        elif a * b < 0:
            crossings.append(volts[k] + a / (a - b) * (volts[k + 1] - volts[k]))
    if currents[-1] == 0:
        crossings.append(volts[-1])
    if len(crossings) != 1:
        raise MeasureError(f"{len(crossings)} nulls of the transconductor's current in the sweep")
    return crossings[0]


# DAC

def dac_figures(currents, gm):
    """The DAC's share of the offset at code 32, and its widest and narrowest code step, in mV.

    A step is positive when the higher code sinks more at outp, which is the intended
    direction, so a non-monotonic step comes out negative."""
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} DAC codes, not {CODES}")
    steps = [1000 * (currents[k + 1] - currents[k]) / gm for k in range(CODES - 1)]
    return refer(currents[MID_CODE], gm), max(steps), min(steps)


def refer(current, gm):
    """A differential sink current (outp less outn) as an offset at the input, in mV.

    Positive acts as the preamplifier output above vref would: it speeds up pulse_n."""
    return -1000 * current / gm


# converter paths

def rising_edges(times, volts, level):
    edges = []
    for k in range(len(times) - 1):
        if volts[k] < level <= volts[k + 1]:
            share = (level - volts[k]) / (volts[k + 1] - volts[k])
            edges.append(times[k] + share * (times[k + 1] - times[k]))
    return edges


def rate(edges, start, stop, name):
    """Firing rate from the whole periods between start and stop."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < MIN_PERIODS + 1:
        raise MeasureError(f"{name}: {len(inside) - 1} whole periods between {start} and {stop} s")
    periods = [b - a for a, b in zip(inside, inside[1:])]
    mean = sum(periods) / len(periods)
    if max(abs(period - mean) for period in periods) > PERIOD_SPREAD * mean:
        raise MeasureError(f"{name}: periods spread more than {PERIOD_SPREAD:.0%}: {periods}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def sink_step(times, currents):
    """Time of the sink current step and the levels before and after it."""
    before, after = currents[0], currents[-1]
    if after <= before:
        raise MeasureError("the sink current does not step up")
    middle = (before + after) / 2
    for t, current in zip(times, currents):
        if current > middle:
            return t, before, after
    raise MeasureError("no sink current step")


def paths_result(rows, vdd):
    """Rate difference (p less n) at the first sink level and the mean rate slope in Hz/A."""
    times = [row[0] for row in rows]
    pulse_p = [row[1] for row in rows]
    pulse_n = [row[3] for row in rows]
    step_time, low, high = sink_step(times, [row[5] for row in rows])
    _, low_n, high_n = sink_step(times, [row[7] for row in rows])
    if abs(low_n - low) > 1e-6 * low or abs(high_n - high) > 1e-6 * high:
        raise MeasureError("the two sinks are not equal")
    end = times[-1]
    rates = {}
    for name, volts in (("pulse_p", pulse_p), ("pulse_n", pulse_n)):
        edges = rising_edges(times, volts, vdd / 2)
        rates[name] = (rate(edges, PATH_SETTLE, step_time, name),
                       rate(edges, step_time + STEP_SETTLE, end, name))
    slopes = [(second - first) / (high - low) for first, second in rates.values()]
    slope = sum(slopes) / len(slopes)
    if slope <= 0:
        raise MeasureError(f"rate slope {slope} Hz/A is not positive")
    return rates["pulse_p"][0] - rates["pulse_n"][0], slope


# the three decks

def ota_part(run_dir):
    log_name = "ota.log"
    fields = tagged_lines((run_dir / log_name).read_text(), log_name)
    states = {}
    for line in fields:
        if len(line) != 4 or line[0] not in ("closed", "open"):
            raise MeasureError(f"{log_name}: unexpected line {line}")
        states[line[0]] = (line[1], number(line[2], log_name), number(line[3], log_name))
    if set(states) != {"closed", "open"}:
        raise MeasureError(f"{log_name}: states found: {sorted(states)}")
    check_plots([state[0] for state in states.values()], log_name)
    # The bias tree does not see init, so a moved bias level means a false operating point.
    if abs(states["open"][2] - states["closed"][2]) > 0.05:
        raise MeasureError(f"{log_name}: b_ota moved between the two operating points")
    return states["closed"][1], states["open"][1] - states["closed"][1]


def gm_dac_part(run_dir):
    log_name = "gm_dac.log"
    plots = []
    bias = None
    sweep = False
    dac = {}
    for line in tagged_lines((run_dir / log_name).read_text(), log_name):
        if line[:1] == ["bias"] and len(line) == 6:
            plots.append(line[1])
            vdd, vref, b_gm, b_dac = (number(text, log_name) for text in line[2:])
            bias = (vdd, vref, b_gm, b_dac)
        elif line[:1] == ["sweep"] and len(line) == 2:
            plots.append(line[1])
            sweep = True
        elif line[:1] == ["dac"] and len(line) == 4:
            plots.append(line[2])
            dac[int(number(line[1], log_name))] = number(line[3], log_name)
        else:
            raise MeasureError(f"{log_name}: unexpected line {line}")
    if bias is None or not sweep:
        raise MeasureError(f"{log_name}: the operating point or the sweep is missing")
    if sorted(dac) != list(range(CODES)):
        raise MeasureError(f"{log_name}: {len(dac)} of {CODES} DAC codes")
    check_plots(plots, log_name)

    # res_xhigh_po can settle into a false operating point, which shows on the bias ports
    vdd, vref, b_gm, b_dac = bias
    for name, level in (("b_gm", b_gm), ("b_dac", b_dac)):
        if not 0.2 <= level <= 0.8:
            raise MeasureError(f"{log_name}: {name} at {level} V")

    rows = read_columns(run_dir / "gm_sweep.txt", 2)
    volts = [row[0] for row in rows]
    currents = [row[1] for row in rows]
    gm = transconductance(volts, currents, vref)
    if not GM_RANGE[0] <= gm <= GM_RANGE[1]:
        raise MeasureError(f"{log_name}: Gm of {gm * 1e6:.3f} uS")
    gm_mv = 1000 * (vref - null_level(volts, currents))
    return gm, gm_mv, [dac[code] for code in range(CODES)]


def paths_part(run_dir):
    log_name = "paths.log"
    lines = tagged_lines((run_dir / log_name).read_text(), log_name)
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != "paths":
        raise MeasureError(f"{log_name}: expected one paths line, found {lines}")
    vdd = number(lines[0][2], log_name)
    return paths_result(read_columns(run_dir / "paths_pulses.txt", 8), vdd)


def figures(run_dir):
    run_dir = Path(run_dir)
    ota_mv, init_diff_mv = ota_part(run_dir)
    gm, gm_mv, dac_currents = gm_dac_part(run_dir)
    rate_diff, slope = paths_part(run_dir)

    paths_mv = refer(rate_diff / slope, gm)
    dac32_mv, step_worst_mv, step_min_mv = dac_figures(dac_currents, gm)
    return {
        "untrimmed_mv": ota_mv + gm_mv + paths_mv + dac32_mv,
        "ota_mv": ota_mv,
        "gm_mv": gm_mv,
        "paths_mv": paths_mv,
        "dac32_mv": dac32_mv,
        "dac_step_worst_mv": step_worst_mv,
        "dac_step_min_mv": step_min_mv,
        "init_diff_mv": init_diff_mv,
        "gm_us": gm * 1e6,
        "paths_diff_khz": rate_diff / 1e3,
        "paths_slope_khz_per_na": slope * 1e-12,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: measure.py RUN_DIR", file=sys.stderr)
        return 2
    try:
        results = figures(argv[1])
    except (MeasureError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
