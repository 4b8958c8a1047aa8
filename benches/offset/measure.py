#!/usr/bin/env python3
"""Offset figures and model parameters of one mismatch sample from the offset bench's decks."""

import math
import sys
from pathlib import Path

import noise

CODES = 64
MID_CODE = 32
BIT_CODES = (0, 1, 2, 4, 8, 16, 32)

# plausible transconductance in A/V; far outside, a poly resistor sits at a false operating point
GM_RANGE = (0.3e-6, 1.5e-6)

# the model's transconductor table must reach this far each side of vrgm, in V
GM_TABLE_SPAN = 0.1
GM_TABLE_POINTS = 5

# paths deck: settling after the operating point and after the sink step, in seconds
PATH_SETTLE = 2e-6
STEP_SETTLE = 1.5e-6
MIN_PERIODS = 3
# Periods of one path inside a segment must agree this well, or the path is not
# running freely (a stuck latch, or locking to the other path).
PERIOD_SPREAD = 0.03

# preamplifier response: the gain is read at 10 Hz and the corners 3 dB below it
GAIN_FREQUENCY = 10.0
CORNER_DB = 3.0
NOISE_BAND = (1.0, 200.0)

# simulator messages that void a run
FAILURES = ("error", "abort", "iteration limit", "timestep too small", "singular matrix",
            "source stepping failed")

# terms of the model that this bench does not measure
KICK = 0.0
COUPLING = 0.0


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


def interpolate(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return ys[k] + share * (ys[k + 1] - ys[k])
    raise MeasureError(f"{x} lies outside the sweep {xs[0]} to {xs[-1]}")


# preamplifier

def preamp_response(rows):
    """Gain magnitude at 10 Hz and the lower and upper 3 dB corners in Hz, from rows of
    frequency and the real and imaginary parts of amp over the electrode.

    The preamplifier inverts, so a positive real part at 10 Hz is a wiring or sign fault."""
    frequencies = [row[0] for row in rows]
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("the .ac frequencies do not ascend")
    magnitudes = [math.hypot(row[1], row[2]) for row in rows]
    if min(magnitudes) <= 0:
        raise MeasureError("the .ac response is zero at some frequency")
    log_f = [math.log(f) for f in frequencies]
    gains_db = [20 * math.log10(magnitude) for magnitude in magnitudes]
    reals = [row[1] for row in rows]

    gain_db = interpolate(log_f, gains_db, math.log(GAIN_FREQUENCY))
    if interpolate(log_f, reals, math.log(GAIN_FREQUENCY)) >= 0:
        raise MeasureError("the preamplifier does not invert at 10 Hz")
    corner_db = gain_db - CORNER_DB

    centre = next(k for k, f in enumerate(frequencies) if f >= GAIN_FREQUENCY)
    lower = upper = None
    for k in range(centre, 0, -1):
        if gains_db[k - 1] < corner_db <= gains_db[k]:
            lower = crossing(log_f[k - 1], log_f[k], gains_db[k - 1], gains_db[k], corner_db)
            break
    for k in range(centre, len(rows) - 1):
        if gains_db[k] >= corner_db > gains_db[k + 1]:
            upper = crossing(log_f[k], log_f[k + 1], gains_db[k], gains_db[k + 1], corner_db)
            break
    if lower is None or upper is None:
        raise MeasureError("the .ac sweep does not reach both 3 dB corners")
    return 10 ** (gain_db / 20), math.exp(lower), math.exp(upper)


def crossing(x0, x1, y0, y1, level):
    return x0 + (level - y0) / (y1 - y0) * (x1 - x0)


# transconductor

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


def gm_table(volts, sinks, centre, span=GM_TABLE_SPAN):
    """Rows of v = inn - inp, i_p, i_n for the model, checked for span and sign."""
    if len(volts) < GM_TABLE_POINTS:
        raise MeasureError(f"{len(volts)} transconductor points, not at least {GM_TABLE_POINTS}")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise MeasureError("the transconductor sweep does not ascend")
    if volts[0] > centre - span + 1e-6 or volts[-1] < centre + span - 1e-6:
        raise MeasureError(f"the transconductor sweep covers {volts[0]} to {volts[-1]} V only")
    for i_p, i_n in sinks:
        if i_p <= 0 or i_n <= 0:
            raise MeasureError(f"transconductor sink currents {i_p}, {i_n} A are not both positive")
    return [(volt - centre, i_p, i_n) for volt, (i_p, i_n) in zip(volts, sinks)]


# DAC

def superpose(bits):
    """Sink currents at all 64 codes from code 0 and each bit alone.

    Every unit is its own instance and the outputs are held by ammeters, so each bit
    adds its own share to whichever output it steers to, whatever the other bits do."""
    if sorted(bits) != list(BIT_CODES):
        raise MeasureError(f"DAC codes {sorted(bits)}, not {list(BIT_CODES)}")
    zero_p, zero_n = bits[0]
    table = []
    for code in range(CODES):
        i_p, i_n = zero_p, zero_n
        for bit in range(6):
            if code >> bit & 1:
                i_p += bits[1 << bit][0] - zero_p
                i_n += bits[1 << bit][1] - zero_n
        table.append((i_p, i_n))
    return table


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


def path_rates(rows, vdd):
    """Each path's rates at the two sink levels, and the two levels in A."""
    times = [row[0] for row in rows]
    step_time, low, high = sink_step(times, [row[5] for row in rows])
    _, low_n, high_n = sink_step(times, [row[7] for row in rows])
    if abs(low_n - low) > 1e-6 * low or abs(high_n - high) > 1e-6 * high:
        raise MeasureError("the two sinks are not equal")
    end = times[-1]
    rates = {}
    for name, column in (("pulse_p", 1), ("pulse_n", 3)):
        edges = rising_edges(times, [row[column] for row in rows], vdd / 2)
        rates[name] = (rate(edges, PATH_SETTLE, step_time, name),
                       rate(edges, step_time + STEP_SETTLE, end, name))
    return rates, low, high


def paths_result(rows, vdd):
    """Rate difference (p less n) at the first sink level and the mean rate slope in Hz/A."""
    rates, low, high = path_rates(rows, vdd)
    slopes = [(second - first) / (high - low) for first, second in rates.values()]
    slope = sum(slopes) / len(slopes)
    if slope <= 0:
        raise MeasureError(f"rate slope {slope} Hz/A is not positive")
    return rates["pulse_p"][0] - rates["pulse_n"][0], slope


def charge_and_dead_time(rates, low, high, name):
    """Q in C and T in s of a path with 1/f = Q/I + T, from its rates at two sinks."""
    first, second = rates
    charge = (1 / first - 1 / second) / (1 / low - 1 / high)
    dead_time = 1 / first - charge / low
    if charge <= 0 or dead_time <= 0:
        raise MeasureError(f"{name}: charge {charge} C and dead time {dead_time} s are not both positive")
    return charge, dead_time


# the three decks

def ota_part(run_dir):
    log_name = "ota.log"
    fields = tagged_lines((run_dir / log_name).read_text(), log_name)
    states = {}
    plots = []
    for line in fields:
        if len(line) == 4 and line[0] in ("closed", "final", "open"):
            states[line[0]] = (number(line[2], log_name), number(line[3], log_name))
        elif len(line) == 2 and line[0] in ("ac", "noise"):
            states[line[0]] = None
        else:
            raise MeasureError(f"{log_name}: unexpected line {line}")
        plots.append(line[1])
    if set(states) != {"closed", "final", "open", "ac", "noise"} or len(fields) != 5:
        raise MeasureError(f"{log_name}: analyses found: {[line[0] for line in fields]}")
    check_plots(plots, log_name)
    # The bias tree does not see init, so a moved bias level means a false operating point.
    for state in ("final", "open"):
        if abs(states[state][1] - states["closed"][1]) > 0.05:
            raise MeasureError(f"{log_name}: b_ota moved between the operating points")

    gain, lower, upper = preamp_response(read_columns(run_dir / "ota_ac.txt", 3))
    try:
        spectrum = noise.read_spectrum(run_dir / "ota_noise.txt")
    except noise.SpectrumError as error:
        raise MeasureError(str(error)) from None
    return {
        "closed_mv": states["closed"][0],
        "final_mv": states["final"][0],
        "open_mv": states["open"][0],
        "gain": gain,
        "fhp": lower,
        "fcl": upper,
        "spectrum": spectrum,
    }


def gm_dac_part(run_dir, gm_span=GM_TABLE_SPAN):
    log_name = "gm_dac.log"
    plots = []
    bias = None
    sweep = False
    dac_codes = []
    for line in tagged_lines((run_dir / log_name).read_text(), log_name):
        if line[:1] == ["bias"] and len(line) == 6:
            plots.append(line[1])
            bias = tuple(number(text, log_name) for text in line[2:])
        elif line[:1] == ["sweep"] and len(line) == 2:
            plots.append(line[1])
            sweep = True
        elif line[:1] == ["dac"] and len(line) == 3:
            plots.append(line[2])
            dac_codes.append(int(number(line[1], log_name)))
        else:
            raise MeasureError(f"{log_name}: unexpected line {line}")
    if bias is None or not sweep:
        raise MeasureError(f"{log_name}: the operating point or the sweep is missing")
    if dac_codes != list(BIT_CODES):
        raise MeasureError(f"{log_name}: DAC codes {dac_codes}, not {list(BIT_CODES)}")
    check_plots(plots, log_name)

    # res_xhigh_po can settle into a false operating point, which shows on the bias ports
    vdd, vref, b_gm, b_dac = bias
    for name, level in (("b_gm", b_gm), ("b_dac", b_dac)):
        if not 0.2 <= level <= 0.8:
            raise MeasureError(f"{log_name}: {name} at {level} V")

    rows = read_columns(run_dir / "gm_sweep.txt", 4)
    if any(row[0] != row[2] for row in rows):
        raise MeasureError("gm_sweep.txt: the two outputs' sweeps differ")
    volts = [row[0] for row in rows]
    currents = [row[1] - row[3] for row in rows]
    gm = transconductance(volts, currents, vref)
    if not GM_RANGE[0] <= gm <= GM_RANGE[1]:
        raise MeasureError(f"{log_name}: Gm of {gm * 1e6:.3f} uS")
    gm_mv = 1000 * (vref - null_level(volts, currents))
    table = gm_table(volts, [(row[1], row[3]) for row in rows], vref, gm_span)

    bit_rows = read_columns(run_dir / "dac_bits.txt", 6)
    if [int(row[1]) for row in bit_rows] != dac_codes:
        raise MeasureError(f"dac_bits.txt: codes {[row[1] for row in bit_rows]} against the log's {dac_codes}")
    dac = superpose({int(row[1]): (row[3], row[5]) for row in bit_rows})
    return gm, gm_mv, table, dac


def paths_part(run_dir):
    log_name = "paths.log"
    lines = tagged_lines((run_dir / log_name).read_text(), log_name)
    if len(lines) != 1 or len(lines[0]) != 3 or lines[0][0] != "paths":
        raise MeasureError(f"{log_name}: expected one paths line, found {lines}")
    vdd = number(lines[0][2], log_name)
    return read_columns(run_dir / "paths_pulses.txt", 8), vdd


def figures(run_dir, gm_span=GM_TABLE_SPAN):
    """Printed figures and the model's parameters, the transconductor's table
    reaching gm_span each side of vref."""
    run_dir = Path(run_dir)
    preamp = ota_part(run_dir)
    gm, gm_mv, gm_rows, dac = gm_dac_part(run_dir, gm_span)
    pulse_rows, vdd = paths_part(run_dir)
    rate_diff, slope = paths_result(pulse_rows, vdd)
    rates, low, high = path_rates(pulse_rows, vdd)
    path_a = charge_and_dead_time(rates["pulse_p"], low, high, "pulse_p")
    path_b = charge_and_dead_time(rates["pulse_n"], low, high, "pulse_n")

    ota_mv = preamp["closed_mv"]
    paths_mv = refer(rate_diff / slope, gm)
    dac32_mv, step_worst_mv, step_min_mv = dac_figures([i_p - i_n for i_p, i_n in dac], gm)
    frequencies, densities = preamp["spectrum"]
    noise_amp = noise.spectrum_rms(frequencies, densities, *NOISE_BAND)
    printed = {
        "untrimmed_mv": ota_mv + gm_mv + paths_mv + dac32_mv,
        "ota_mv": ota_mv,
        "gm_mv": gm_mv,
        "paths_mv": paths_mv,
        "dac32_mv": dac32_mv,
        "dac_step_worst_mv": step_worst_mv,
        "dac_step_min_mv": step_min_mv,
        "init_diff_mv": preamp["open_mv"] - preamp["closed_mv"],
        "gm_us": gm * 1e6,
        "paths_diff_khz": rate_diff / 1e3,
        "paths_slope_khz_per_na": slope * 1e-12,
        "gain_db": 20 * math.log10(preamp["gain"]),
        "fhp_hz": preamp["fhp"],
        "tau_cl_us": 1e6 / (2 * math.pi * preamp["fcl"]),
        "vn_amp_uvrms": noise_amp * 1e6,
        "vn_in_uvrms": noise_amp / preamp["gain"] * 1e6,
        "q_a_pc": path_a[0] * 1e12,
        "t_a_ns": path_a[1] * 1e9,
        "q_b_pc": path_b[0] * 1e12,
        "t_b_ns": path_b[1] * 1e9,
    }
    parameters = {
        "gain": preamp["gain"],
        "fhp": preamp["fhp"],
        "tau_cl": 1 / (2 * math.pi * preamp["fcl"]),
        "vos_closed": preamp["closed_mv"] / 1000,
        "vos_final": preamp["final_mv"] / 1000,
        "vos_open": preamp["open_mv"] / 1000,
        "kick": KICK,
        "coupling": COUPLING,
        "path_a": path_a,
        "path_b": path_b,
        "gm": gm_rows,
        "dac": dac,
        "spectrum": preamp["spectrum"],
    }
    return printed, parameters


def write_parameters(path, parameters, corner, sample):
    """The model's parameter file: one scalar a line, then the gm, dac and noise tables."""
    frequencies, densities = parameters["spectrum"]
    try:
        series = noise.synthesise(frequencies, densities, noise.seed_of(corner, sample))
    except noise.SpectrumError as error:
        raise MeasureError(str(error)) from None

    lines = [f"# lade_chan parameters, {corner}, sample {sample or 'nominal'}"]
    for key in ("gain", "fhp", "tau_cl", "vos_closed", "vos_final", "vos_open", "kick", "coupling"):
        lines.append(f"{key} {parameters[key]:.9g}")
    for key in ("path_a", "path_b"):
        charge, dead_time = parameters[key]
        lines.append(f"{key} {charge:.9g} {dead_time:.9g}")
    for volt, i_p, i_n in parameters["gm"]:
        lines.append(f"gm {volt:.6g} {i_p:.10g} {i_n:.10g}")
    for code, (i_p, i_n) in enumerate(parameters["dac"]):
        lines.append(f"dac {code} {i_p:.10g} {i_n:.10g}")
    lines.append(f"noise_step {noise.STEP:g}")
    lines += [f"noise {value:.6g}" for value in series[:noise.WRITTEN]]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print("usage: measure.py RUN_DIR CORNER SAMPLE", file=sys.stderr)
        return 2
    run_dir, corner, sample = argv[1:]
    try:
        printed, parameters = figures(run_dir)
        write_parameters(Path(run_dir) / "model.par", parameters, corner, sample)
    except (MeasureError, OSError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
