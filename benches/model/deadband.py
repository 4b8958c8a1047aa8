#!/usr/bin/env python3
"""Dead band of the channel model near zero input at trim 32, with the two paths' phase pull."""

import sys
from pathlib import Path

import compare

CODE = 32
STEP_UV = 1.0
HALF_SPAN_UV = 20.0

# Each window spans several beat periods next to the band. Just outside a band
# of half-width K the paths beat at sqrt(d^2 - K^2) for a static difference d,
# about 0.13 kHz at 0.1 uV past the edge for K = 0.66 kHz at tt, so 50 ms
# holds six beats there and hundreds one step further out.
WINDOW_US = 50000.0

# In lock the two streams run at one rate, but the model's 1 ps time step
# rounds each period, so the difference reads up to about 1.5 Hz there. A beat
# of one count in the window is 20 Hz, so zero is taken below a quarter count.
ZERO_HZ = 5.0


class DeadbandError(Exception):
    pass


def read_parameters(text):
    """Scalars, paths and tables of a model parameter file."""
    scalars = {}
    gm = []
    dac = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "noise":
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise DeadbandError(f"parameter line {line_number} is not numeric: {line!r}") from None
        if fields[0] == "gm" and len(values) == 3:
            gm.append(tuple(values))
        elif fields[0] == "dac" and len(values) == 3:
            dac[int(values[0])] = (values[1], values[2])
        elif fields[0] in ("path_a", "path_b") and len(values) == 2:
            scalars[fields[0]] = tuple(values)
        elif len(values) == 1:
            scalars[fields[0]] = values[0]
        else:
            raise DeadbandError(f"parameter line {line_number} is garbled: {line!r}")
    for key in ("gain", "vos_closed", "coupling", "path_a", "path_b"):
        if key not in scalars:
            raise DeadbandError(f"no {key} in the parameter file")
    if len(gm) < 5 or any(b[0] <= a[0] for a, b in zip(gm, gm[1:])):
        raise DeadbandError("the transconductor table is short or does not ascend")
    if sorted(dac) != list(range(64)):
        raise DeadbandError("the DAC table lacks codes")
    return scalars, gm, dac


def with_coupling(text, coupling_hz):
    """The parameter file with its coupling line replaced."""
    lines = text.splitlines(True)
    found = [k for k, line in enumerate(lines) if line.split()[:1] == ["coupling"]]
    if len(found) != 1:
        raise DeadbandError(f"{len(found)} coupling lines in the parameter file")
    lines[found[0]] = f"coupling {coupling_hz:.9g}\n"
    return "".join(lines)


def static_difference(parameters, v, code=CODE):
    """Rate of path a less that of path b at v = amp - vrgm, without the pull."""
    scalars, gm, dac = parameters
    volts = [row[0] for row in gm]
    try:
        sink_p = compare.measure.interpolate(volts, [row[1] for row in gm], v)
        sink_n = compare.measure.interpolate(volts, [row[2] for row in gm], v)
    except compare.measure.MeasureError as error:
        raise DeadbandError(str(error)) from None
    current_a = sink_p + dac[code][0]
    current_b = sink_n + dac[code][1]
    charge_a, dead_a = scalars["path_a"]
    charge_b, dead_b = scalars["path_b"]
    return current_a / (charge_a + current_a * dead_a) - current_b / (charge_b + current_b * dead_b)


def null_input(parameters, code=CODE):
    """v at which the static difference crosses zero, by bisection; it falls as v rises."""
    gm = parameters[1]
    low, high = gm[0][0], gm[-1][0]
    if not static_difference(parameters, low, code) > 0 > static_difference(parameters, high, code):
        raise DeadbandError(f"no null of code {code} inside the transconductor table")
    for _ in range(60):
        middle = (low + high) / 2
        if static_difference(parameters, middle, code) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def electrode_null(parameters):
    """Electrode level in uV that nulls code 32, and the conversion gain there in Hz/uV.

    With the high-pass held, the model keeps amp - vref = vos_closed - gain * electrode."""
    scalars = parameters[0]
    v_null = null_input(parameters)
    level_uv = (scalars["vos_closed"] - v_null) / scalars["gain"] * 1e6
    delta = 1e-3
    slope = (static_difference(parameters, v_null - delta) - static_difference(parameters, v_null + delta)) / (2 * delta)
    return level_uv, slope * scalars["gain"] * 1e-6


def sweep_levels(centre_uv):
    count = int(round(HALF_SPAN_UV / STEP_UV))
    return [round(centre_uv, 1) + STEP_UV * k for k in range(-count, count + 1)]


def dead_band(levels, differences):
    """Width in uV of the run of zero readings nearest the sweep's middle, and
    its two ends. A band that reaches an end of the sweep is not measured."""
    zero = [abs(difference) < ZERO_HZ for difference in differences]
    middle = len(levels) // 2
    zeros = [k for k, is_zero in enumerate(zero) if is_zero]
    if not zeros:
        return 0.0, None, None
    nearest = min(zeros, key=lambda k: abs(k - middle))
    first = last = nearest
    while first > 0 and zero[first - 1]:
        first -= 1
    while last < len(levels) - 1 and zero[last + 1]:
        last += 1
    if first == 0 or last == len(levels) - 1:
        raise DeadbandError("the dead band reaches an end of the sweep")
    return (last - first + 1) * STEP_UV, levels[first], levels[last]


def main(argv):
    if len(argv) != 4:
        print("usage: deadband.py MODEL_PAR COUPLING_KHZ OUT_DIR", file=sys.stderr)
        return 2
    try:
        parameter_text = Path(argv[1]).read_text()
        coupling_hz = 1000 * compare.number(argv[2], "coupling")
        out = Path(argv[3])
        parameters = read_parameters(parameter_text)
        centre_uv, gain_hz_per_uv = electrode_null(parameters)
        levels = sweep_levels(centre_uv)

        # noise off, so the band is the pull's alone
        par = out / "deadband.par"
        par.write_text(compare.quiet(with_coupling(parameter_text, coupling_hz)))
        electrode = [compare.ELECTRODE_REST_UV] + levels
        sweep = out / "deadband_levels.txt"
        sweep.write_text("".join(f"{level:.6g} {WINDOW_US:g}\n" for level in electrode))
        text = compare.run_model(out / "deadband_model.log", f"+params={par}", f"+electrode={sweep}",
                                 f"+hp_scale={compare.HP_HELD}")
        differences = compare.model_lines(text, "electrode", electrode, 1e-3)[1:]
        width_uv, low_uv, high_uv = dead_band(levels, differences)
    except (DeadbandError, compare.CompareError, OSError) as error:
        print(f"deadband: {error}", file=sys.stderr)
        return 1

    for level, difference in zip(levels, differences):
        print(f"electrode {level:8.1f} uV  difference {difference:12.3f} Hz")
    figures = {
        "coupling_khz": coupling_hz / 1000,
        "window_ms": WINDOW_US / 1000,
        "null_uv": centre_uv,
        "gain_hz_per_uv": gain_hz_per_uv,
        "deadband_uv": width_uv,
        "deadband_khz": width_uv * gain_hz_per_uv / 1000,
    }
    if low_uv is not None:
        figures["deadband_low_uv"] = low_uv
        figures["deadband_high_uv"] = high_uv
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
