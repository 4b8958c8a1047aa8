"""Noise time series of the preamplifier output from its .noise spectrum."""

import hashlib

import numpy as np

# 2^20 points at 100 us span 105 s, so the flicker well below 1 Hz gets its own bins
POINTS = 2 ** 20
STEP = 100e-6
# 0.5 s of samples cover the short-wait build's wait and up to four 100 ms windows
WRITTEN = 5000

# the spectrum must reach this low; bins below its first point take that point's density
LOWEST = 0.1


class SpectrumError(Exception):
    pass


def read_spectrum(path):
    """Frequencies in Hz and one-sided noise density in V/sqrt(Hz) from wrdata's two columns."""
    frequencies = []
    densities = []
    with open(path) as text:
        for line_number, line in enumerate(text, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise SpectrumError(f"{path}: line {line_number} has {len(fields)} columns, not 2")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError:
                raise SpectrumError(f"{path}: line {line_number} is not numeric") from None
            if not (np.isfinite(frequency) and np.isfinite(density)) or frequency <= 0 or density <= 0:
                raise SpectrumError(f"{path}: line {line_number} holds {frequency} Hz, {density} V/rtHz")
            frequencies.append(frequency)
            densities.append(density)
    if len(frequencies) < 2:
        raise SpectrumError(f"{path}: {len(frequencies)} points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise SpectrumError(f"{path}: frequencies do not ascend")
    return np.array(frequencies), np.array(densities)


def seed_of(corner, sample):
    """A fixed seed for one corner and sample, the same on every machine and Python."""
    digest = hashlib.sha256(f"lade noise {corner} {sample}".encode()).digest()
    return int.from_bytes(digest[:8], "little")


def power_density(frequencies, densities, at):
    """V^2/Hz at the given frequencies, interpolated in log-log.

    Below the spectrum's first point the density is held at that point's value, which
    is what the pseudo-resistor's Lorentzian does under the high-pass corner."""
    log_density = np.interp(np.log(at), np.log(frequencies), np.log(densities))
    return np.exp(2 * log_density)


def synthesise(frequencies, densities, seed, points=POINTS, step=STEP):
    """A real series whose periodogram is the spectrum, each bin at a random phase."""
    if frequencies[0] > LOWEST or frequencies[-1] < 0.5 / step * 0.99:
        raise SpectrumError(
            f"spectrum spans {frequencies[0]} to {frequencies[-1]} Hz, not {LOWEST} to {0.5 / step} Hz")
    bins = np.fft.rfftfreq(points, step)
    resolution = bins[1]
    amplitude = np.zeros(bins.size)
    amplitude[1:-1] = points * np.sqrt(power_density(frequencies, densities, bins[1:-1]) * resolution / 2)
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, bins.size)
    return np.fft.irfft(amplitude * np.exp(1j * phase), points)


def band_rms(series, step, low, high):
    """rms of the series' content between low and high in Hz, from its periodogram."""
    spectrum = np.fft.rfft(series)
    bins = np.fft.rfftfreq(series.size, step)
    inside = (bins >= low) & (bins <= high)
    return float(np.sqrt(2 * np.sum(np.abs(spectrum[inside]) ** 2)) / series.size)


def spectrum_rms(frequencies, densities, low, high, points=4000):
    """rms of the spectrum between low and high in Hz, integrated on a fine log grid."""
    grid = np.geomspace(low, high, points)
    power = power_density(frequencies, densities, grid)
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(grid))))
