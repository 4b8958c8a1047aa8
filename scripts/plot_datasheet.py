#!/usr/bin/env python3
"""Datasheet plots from the data that the preamp_ac and channel benches write at tt."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path, columns):
    if not path.is_file():
        sys.exit(f"missing bench output: {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        sys.exit(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    return data


def preamp_response(spec, out):
    data = load(spec / "preamp_ac" / "tt" / "preamp_ac_response.txt", 1)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(data[:, 0], data[:, 1])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain, in to out (dB)")
    axis.set_title("Preamplifier at tt, extracted core (bench preamp_ac)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "preamp_ac.png")


def channel_trajectory(spec, out):
    data = load(spec / "channel" / "tt" / "channel_trajectory.txt", 5)
    time_us = data[:, 0] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(time_us, data[:, 1], drawstyle="steps-post")
    upper.set_ylabel("trim code")
    upper.set_title("Channel at tt with the logic acting, extracted preamplifier (bench channel)", fontsize=9)
    for column, name in ((5, "done"), (7, "init"), (9, "short")):
        upper.plot(time_us, data[:, column] / data[:, column].max() * 8, linewidth=0.6, label=name)
    upper.legend(fontsize=7, loc="upper right")
    lower.plot(time_us, data[:, 3])
    lower.set_ylabel("preamplifier output (V)")
    lower.set_xlabel("time (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "channel_calibration.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="the spec folder of a signoff run")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    # argparse rejects an empty list against choices, so the names are checked here
    parser.add_argument("plots", nargs="*", help="preamp, channel, or both (the default)")
    arguments = parser.parse_args()
    plots = arguments.plots or ["preamp", "channel"]
    unknown = sorted(set(plots) - {"preamp", "channel"})
    if unknown:
        parser.error(f"unknown plots: {', '.join(unknown)}")
    arguments.out.mkdir(parents=True, exist_ok=True)
    if "preamp" in plots:
        preamp_response(arguments.spec, arguments.out)
    if "channel" in plots:
        channel_trajectory(arguments.spec, arguments.out)


if __name__ == "__main__":
    main()
