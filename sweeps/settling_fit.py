#!/usr/bin/env python3
"""Preamplifier settling in the channel bench, from its saved trajectory."""
import argparse
import bisect
import math
import sys
from pathlib import Path

# level sequence of the channel bench, in seconds
PLUS_START = 91e-6
MINUS_START = 121e-6
LEVEL_END = 151e-6
RAMP = 1e-6
WINDOW = 8e-6
LEVEL_MV = 4.0
BIN = 0.25e-6


def read_trajectory(path):
    """Time and preamplifier output from wrdata's columns: time, code, amp, done, init, short.

    wrdata writes the time before every vector unless wr_singlescale is set, so
    both ten and six columns are taken, and the repeated times must agree.
    """
    times, amps = [], []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number")
            if len(values) == 10:
                if any(abs(values[column] - values[0]) > 1e-15 for column in (2, 4, 6, 8)):
                    raise ValueError(f"{path}:{number}: the repeated times differ")
                amp = values[3]
            elif len(values) == 6:
                amp = values[2]
            else:
                raise ValueError(f"{path}:{number}: {len(values)} columns, expected 10 or 6")
            if times and values[0] <= times[-1]:
                raise ValueError(f"{path}:{number}: time does not increase")
            times.append(values[0])
            amps.append(amp)
    if not times:
        raise ValueError(f"{path}: no data")
    return times, amps


def window_mean(times, values, start, stop):
    """Time-weighted mean of the piecewise-linear trace between start and stop."""
    if start < times[0] or stop > times[-1]:
        raise ValueError(f"trajectory does not cover {start:.4g} s to {stop:.4g} s")
    first = max(bisect.bisect_right(times, start) - 1, 0)
    total = 0.0
    index = first
    while index < len(times) - 1 and times[index] < stop:
        left, right = max(times[index], start), min(times[index + 1], stop)
        if right > left:
            slope = (values[index + 1] - values[index]) / (times[index + 1] - times[index])
            total += (values[index] + slope * (0.5 * (left + right) - times[index])) * (right - left)
        index += 1
    return total / (stop - start)


def bin_means(times, values, start, stop, width):
    """Means over bins of equal width, so the dense steps around each reset weigh no more."""
    count = int(round((stop - start) / width))
    centres = [start + (position + 0.5) * width for position in range(count)]
    means = [window_mean(times, values, start + position * width, start + (position + 1) * width)
             for position in range(count)]
    return centres, means


def fit_line(basis, values):
    """Least-squares level and amplitude of values = level + amplitude * basis."""
    count = len(values)
    mean_basis = sum(basis) / count
    mean_value = sum(values) / count
    spread = sum((b - mean_basis) ** 2 for b in basis)
    amplitude = sum((b - mean_basis) * (v - mean_value) for b, v in zip(basis, values)) / spread
    level = mean_value - amplitude * mean_basis
    error = sum((level + amplitude * b - v) ** 2 for b, v in zip(basis, values))
    return level, amplitude, error


def fit_exponential(times, values, origin):
    """level + amplitude * exp(-(t - origin) / tau), tau by golden-section search."""
    def error(tau):
        basis = [math.exp(-(t - origin) / tau) for t in times]
        return fit_line(basis, values)[2]

    span = times[-1] - origin
    low, high = span / 1000, span * 10
    ratio = (math.sqrt(5) - 1) / 2
    # search in log tau
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    error_c, error_d = error(math.exp(c)), error(math.exp(d))
    for _ in range(100):
        if error_c < error_d:
            b, d, error_d = d, c, error_c
            c = b - ratio * (b - a)
            error_c = error(math.exp(c))
        else:
            a, c, error_c = c, d, error_d
            d = a + ratio * (b - a)
            error_d = error(math.exp(d))
    tau = math.exp(0.5 * (a + b))
    if tau < 1.01 * low or tau > 0.99 * high:
        raise ValueError("no exponential settling found in the level")
    basis = [math.exp(-(t - origin) / tau) for t in times]
    level, amplitude, residual = fit_line(basis, values)
    residual = math.sqrt(residual / len(values))
    if abs(amplitude) < 5 * residual:
        raise ValueError("the level's settling is lost in the ripple")
    return tau, level, amplitude, residual


def window_share(tau, level_length):
    """Share of a ramped step still missing, averaged over the level's last window."""
    ramp_left = tau / RAMP * (1 - math.exp(-RAMP / tau))
    start, stop = level_length - WINDOW - RAMP, level_length - RAMP
    return ramp_left * tau / WINDOW * (math.exp(-start / tau) - math.exp(-stop / tau))


def gain_shortfall(tau_plus, tau_minus):
    """Share by which the +/-4 mV pair reads the gain low, from first-order settling.

    The +4 mV level steps from a settled 0 mV. The -4 mV level steps by 8 mV from
    a settled +4 mV, and what the +4 mV step still misses at its end keeps decaying.
    """
    level_length = MINUS_START - PLUS_START
    plus_missing = LEVEL_MV * window_share(tau_plus, level_length)
    minus_missing = 2 * LEVEL_MV * window_share(tau_minus, LEVEL_END - MINUS_START)
    minus_missing -= LEVEL_MV * window_share(tau_plus, level_length + LEVEL_END - MINUS_START)
    read = (LEVEL_MV - plus_missing) - (-LEVEL_MV + minus_missing)
    return 1 - read / (2 * LEVEL_MV)


def analyse(path, skip):
    times, amps = read_trajectory(path)
    if times[0] > PLUS_START or times[-1] < LEVEL_END:
        raise ValueError(f"{path}: covers {times[0]:.4g} s to {times[-1]:.4g} s, not both levels")
    figures = {}
    fits = {}
    for name, start, end in (("plus", PLUS_START, MINUS_START), ("minus", MINUS_START, LEVEL_END)):
        origin = start + RAMP
        centres, means = bin_means(times, amps, origin + skip, end, BIN)
        tau, level, _, residual = fit_exponential(centres, means, origin)
        fits[name] = (tau, level)
        figures[f"tau_{name}_us"] = tau * 1e6
        figures[f"level_{name}_v"] = level
        figures[f"residual_{name}_mv"] = 1000 * residual
        figures[f"missing_{name}_pct"] = 100 * window_share(tau, end - start)
    figures["gain_low_pct"] = 100 * gain_shortfall(fits["plus"][0], fits["minus"][0])

    # the same from the fitted end levels against the output's own window means
    read_plus = window_mean(times, amps, MINUS_START - WINDOW, MINUS_START)
    read_minus = window_mean(times, amps, LEVEL_END - WINDOW, LEVEL_END)
    settled = fits["plus"][1] - fits["minus"][1]
    figures["gain_low_fit_pct"] = 100 * (1 - (read_plus - read_minus) / settled)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trajectory", type=Path)
    parser.add_argument("--skip-us", type=float, default=1.0,
                        help="time left out after each level's ramp, in us")
    options = parser.parse_args(arguments)
    try:
        figures = analyse(options.trajectory, options.skip_us * 1e-6)
    except (OSError, ValueError) as error:
        print(f"settling_fit: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
