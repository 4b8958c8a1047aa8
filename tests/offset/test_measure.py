"""Known answers and bad inputs for the offset bench's measurement and noise scripts."""

import cmath
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "offset"))
import measure  # noqa: E402
import noise  # noqa: E402

VDD = 1.8
VREF = 0.9
GM = 0.6e-6
SINK = 0.5e-6
UNIT = 0.3e-9
LEAK = 2e-12

# converter paths: 1/f = Q/I + T
CHARGE_A, DEAD_A = 0.50e-12, 100e-9
CHARGE_B, DEAD_B = 0.52e-12, 80e-9

# preamplifier: inverting, high-pass at 0.4 Hz, one pole at 15 kHz
GAIN, LOWER, UPPER = 100.0, 0.4, 15e3

SCALARS = ("gain", "fhp", "tau_cl", "vos_closed", "vos_final", "vos_open", "kick", "coupling",
           "path_a", "path_b", "noise_step")


def gm_sweep(null, step=0.005):
    """Sink currents of an ideal transconductor over inn, nulled at inn = null."""
    count = int(round(0.2 / step)) + 1
    volts = [VREF - 0.1 + step * k for k in range(count)]
    sinks = [(SINK + GM * (null - volt) / 2, SINK - GM * (null - volt) / 2) for volt in volts]
    return volts, sinks


def differential(sinks):
    return [i_p - i_n for i_p, i_n in sinks]


def ideal_dac():
    return [(2 * code - 63) * UNIT for code in range(64)]


def unit_weights():
    """Each bit's own current, off its binary weight by a few percent."""
    return [UNIT * weight for weight in (1.03, 1.98, 4.05, 7.9, 16.2, 31.7)]


def dac_at(code, weights=None):
    """Sink currents of a DAC whose bits steer their own currents to outp or outn."""
    weights = weights or unit_weights()
    i_p = LEAK + sum(w for bit, w in enumerate(weights) if code >> bit & 1)
    i_n = LEAK + sum(w for bit, w in enumerate(weights) if not code >> bit & 1)
    return i_p, i_n


def path_rate(charge, dead_time, sink):
    return sink / (charge + sink * dead_time)


def pulse_rows(rate_p, rate_n, sink_low, sink_high, step=8e-6, end=14e-6, dt=1e-9):
    """Rows of paths_pulses.txt: sawtooth pulses whose rising edges cross vdd/2 at known times."""
    rows = []
    for k in range(int(round(end / dt)) + 1):
        t = k * dt
        row = []
        for first, second in (rate_p, rate_n):
            cycles = t * first if t <= step else step * first + (t - step) * second
            row += [t, VDD * (cycles - math.floor(cycles))]
        sink = sink_low if t < step else sink_high
        row += [t, sink, t, sink]
        rows.append(row)
    return rows


def known_paths():
    return pulse_rows((path_rate(CHARGE_A, DEAD_A, 0.5e-6), path_rate(CHARGE_A, DEAD_A, 0.55e-6)),
                      (path_rate(CHARGE_B, DEAD_B, 0.5e-6), path_rate(CHARGE_B, DEAD_B, 0.55e-6)),
                      0.5e-6, 0.55e-6)


def preamp_rows(sign=-1.0, stop=1e6):
    rows = []
    exponent = -2.0
    while exponent <= math.log10(stop) + 1e-9:
        f = 10 ** exponent
        high_pass = (1j * f / LOWER) / (1 + 1j * f / LOWER)
        response = sign * GAIN * high_pass / (1 + 1j * f / UPPER)
        rows.append([f, response.real, response.imag])
        exponent += 0.05
    return rows


def flicker_spectrum(white, corner, low=0.05, high=5e3, per_decade=20):
    """Density in V/sqrt(Hz) of white noise with a 1/f part below corner."""
    frequencies = np.geomspace(low, high, int(round(per_decade * math.log10(high / low))) + 1)
    return frequencies, white * np.sqrt(1 + corner / frequencies)


def write_spectrum(path, frequencies, densities):
    Path(path).write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequencies, densities)))


class Preamplifier(unittest.TestCase):
    def test_gain_and_corners(self):
        gain, lower, upper = measure.preamp_response(preamp_rows())
        self.assertAlmostEqual(gain, GAIN, delta=0.002 * GAIN)
        # 3 dB below the 10 Hz gain, not 3.01 dB: the corners sit 0.2% outside the poles
        self.assertAlmostEqual(lower, LOWER, delta=0.01 * LOWER)
        self.assertAlmostEqual(upper, UPPER, delta=0.01 * UPPER)

    def test_non_inverting_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.preamp_response(preamp_rows(sign=1.0))

    def test_sweep_short_of_the_upper_corner_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.preamp_response(preamp_rows(stop=1e4))


class Transconductor(unittest.TestCase):
    def test_null_and_gm(self):
        volts, sinks = gm_sweep(VREF - 0.003)
        currents = differential(sinks)
        self.assertAlmostEqual(measure.transconductance(volts, currents, VREF), GM, delta=1e-12)
        # null 3 mV below vref: outn sinks more at vref, which reads as +3 mV
        self.assertAlmostEqual(1000 * (VREF - measure.null_level(volts, currents)), 3.0, places=6)

    def test_null_of_either_sign(self):
        volts, sinks = gm_sweep(VREF + 0.0071, step=0.01)
        currents = differential(sinks)
        self.assertAlmostEqual(1000 * (VREF - measure.null_level(volts, currents)), -7.1, places=6)
        self.assertAlmostEqual(measure.transconductance(volts, currents, VREF), GM, delta=1e-12)

    def test_no_null_fails(self):
        volts, sinks = gm_sweep(VREF + 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.null_level(volts, differential(sinks))

    def test_table_about_vref(self):
        volts, sinks = gm_sweep(VREF, step=0.01)
        table = measure.gm_table(volts, sinks, VREF)
        self.assertEqual(len(table), 21)
        self.assertAlmostEqual(table[0][0], -0.1, places=9)
        self.assertAlmostEqual(table[-1][0], 0.1, places=9)
        # amp above vrgm: outn sinks more, which speeds pulse_n
        self.assertAlmostEqual(table[-1][2] - table[-1][1], 0.1 * GM, delta=1e-15)

    def test_narrow_table_fails(self):
        volts, sinks = gm_sweep(VREF, step=0.01)
        with self.assertRaises(measure.MeasureError):
            measure.gm_table(volts[2:], sinks[2:], VREF)


class Dac(unittest.TestCase):
    def test_ideal(self):
        mid, worst, narrowest = measure.dac_figures(ideal_dac(), GM)
        # code 32 sinks one unit more at outp, half a step below zero
        self.assertAlmostEqual(mid, -0.5, places=9)
        self.assertAlmostEqual(worst, 1.0, places=9)
        self.assertAlmostEqual(narrowest, 1.0, places=9)

    def test_worst_and_narrowest_in_both_orders(self):
        for wide, narrow in ((31, 40), (40, 31)):
            currents = ideal_dac()
            for code in range(wide + 1, 64):
                currents[code] += 0.3 * UNIT
            for code in range(narrow + 1, 64):
                currents[code] -= 2.5 * UNIT
            _, worst, narrowest = measure.dac_figures(currents, GM)
            self.assertAlmostEqual(worst, 1.15, places=9)
            self.assertAlmostEqual(narrowest, -0.25, places=9)

    def test_missing_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.dac_figures(ideal_dac()[:63], GM)

    def test_superposition_gives_every_code(self):
        table = measure.superpose({code: dac_at(code) for code in measure.BIT_CODES})
        self.assertEqual(len(table), 64)
        for code in range(64):
            for built, direct in zip(table[code], dac_at(code)):
                self.assertAlmostEqual(built, direct, delta=1e-18)

    def test_superposed_middle_step(self):
        # bit 5 short of 31 lower units by 0.7 units: the 31 to 32 step is the narrowest
        weights = [UNIT * 2 ** bit for bit in range(5)] + [UNIT * 31.3]
        table = measure.superpose({code: dac_at(code, weights) for code in measure.BIT_CODES})
        _, worst, narrowest = measure.dac_figures(differential(table), GM)
        self.assertAlmostEqual(narrowest, 1000 * 2 * 0.3 * UNIT / GM, places=9)
        self.assertAlmostEqual(worst, 1000 * 2 * UNIT / GM, places=9)

    def test_missing_bit_fails(self):
        bits = {code: dac_at(code) for code in measure.BIT_CODES if code != 8}
        with self.assertRaises(measure.MeasureError):
            measure.superpose(bits)


class Paths(unittest.TestCase):
    def test_rates_and_slope(self):
        rows = pulse_rows((900e3, 990e3), (905e3, 995e3), 0.5e-6, 0.55e-6)
        difference, slope = measure.paths_result(rows, VDD)
        self.assertAlmostEqual(difference, -5e3, delta=1.0)
        self.assertAlmostEqual(slope, 1.8e12, delta=1e8)
        # pulse_n faster reads as a positive offset
        self.assertAlmostEqual(measure.refer(difference / slope, GM), 4.6296, places=3)

    def test_stopped_path_fails(self):
        rows = pulse_rows((900e3, 990e3), (905e3, 995e3), 0.5e-6, 0.55e-6)
        for row in rows:
            if row[0] > 10e-6:
                row[3] = 0.0
        with self.assertRaises(measure.MeasureError):
            measure.paths_result(rows, VDD)

    def test_charge_and_dead_time(self):
        rates, low, high = measure.path_rates(known_paths(), VDD)
        charge, dead = measure.charge_and_dead_time(rates["pulse_p"], low, high, "pulse_p")
        self.assertAlmostEqual(charge, CHARGE_A, delta=0.002 * CHARGE_A)
        self.assertAlmostEqual(dead, DEAD_A, delta=0.01 * DEAD_A)
        charge, dead = measure.charge_and_dead_time(rates["pulse_n"], low, high, "pulse_n")
        self.assertAlmostEqual(charge, CHARGE_B, delta=0.002 * CHARGE_B)
        self.assertAlmostEqual(dead, DEAD_B, delta=0.01 * DEAD_B)

    def test_rate_falling_with_current_fails(self):
        rates = (path_rate(CHARGE_A, DEAD_A, 0.55e-6), path_rate(CHARGE_A, DEAD_A, 0.5e-6))
        with self.assertRaises(measure.MeasureError):
            measure.charge_and_dead_time(rates, 0.5e-6, 0.55e-6, "pulse_p")


class Noise(unittest.TestCase):
    def test_band_rms_of_flicker_and_white(self):
        white, corner = 3e-6, 50.0
        frequencies, densities = flicker_spectrum(white, corner)
        series = noise.synthesise(frequencies, densities, noise.seed_of("tt", "1"))
        expected = white * math.sqrt(199 + corner * math.log(200))
        self.assertAlmostEqual(noise.band_rms(series, noise.STEP, 1, 200), expected, delta=0.02 * expected)
        self.assertAlmostEqual(noise.spectrum_rms(frequencies, densities, 1, 200), expected,
                               delta=0.002 * expected)

    def test_time_domain_rms_of_a_band(self):
        # density only between 1 and 200 Hz, so the series' plain rms is the band's
        frequencies = np.array([0.05, 0.99, 1.0, 200.0, 202.0, 5e3])
        densities = np.array([1e-12, 1e-12, 2e-6, 2e-6, 1e-12, 1e-12])
        series = noise.synthesise(frequencies, densities, noise.seed_of("ss_cold", "4"))
        expected = 2e-6 * math.sqrt(199)
        self.assertAlmostEqual(float(np.std(series)), expected, delta=0.03 * expected)

    def test_seed_fixes_the_series(self):
        frequencies, densities = flicker_spectrum(1e-6, 10.0)
        first = noise.synthesise(frequencies, densities, noise.seed_of("tt", "2"), points=4096)
        again = noise.synthesise(frequencies, densities, noise.seed_of("tt", "2"), points=4096)
        other = noise.synthesise(frequencies, densities, noise.seed_of("ff_hot", "2"), points=4096)
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.allclose(first, other))

    def test_garbled_spectrum_fails(self):
        frequencies, densities = flicker_spectrum(1e-6, 10.0)
        cases = {
            "word": lambda text: text.replace("e-06", "e-0x", 1),
            "columns": lambda text: text.replace(" \n", " 1.0 \n", 1),
            "order": lambda text: "".join(reversed(text.splitlines(keepends=True))),
            "negative": lambda text: text.replace("  ", "  -", 1),
            "empty": lambda text: "",
        }
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ota_noise.txt"
            for name, garble in cases.items():
                with self.subTest(name):
                    write_spectrum(path, frequencies, densities)
                    path.write_text(garble(path.read_text()))
                    with self.assertRaises(noise.SpectrumError):
                        noise.read_spectrum(path)

    def test_spectrum_short_of_the_band_fails(self):
        frequencies, densities = flicker_spectrum(1e-6, 10.0, low=2.0)
        with self.assertRaises(noise.SpectrumError):
            noise.synthesise(frequencies, densities, 1)
        frequencies, densities = flicker_spectrum(1e-6, 10.0, high=1e3)
        with self.assertRaises(noise.SpectrumError):
            noise.synthesise(frequencies, densities, 1)


def write_run(folder, ota_plots=("op1", "op2", "op3", "ac1", "noise1"), open_b_ota=-537.2, white=1e-6):
    folder = Path(folder)
    closed, final, opened, ac, spectrum = ota_plots
    (folder / "ota.log").write_text(
        f"offset closed {closed} -0.9 -537.2\n"
        f"offset final {final} -0.95 -537.2\n"
        f"offset open {opened} -1.0 {open_b_ota}\n"
        f"offset ac {ac}\n"
        f"offset noise {spectrum}\n")
    (folder / "ota_ac.txt").write_text("".join(f" {f:.8e} {re:.8e} {im:.8e}\n" for f, re, im in preamp_rows()))
    write_spectrum(folder / "ota_noise.txt", *flicker_spectrum(white, 0.0))

    lines = [f"offset bias op1 {VDD} {VREF} 0.46 0.34", "offset sweep dc1"]
    lines += [f"offset dac {code} op{k + 2}" for k, code in enumerate(measure.BIT_CODES)]
    (folder / "gm_dac.log").write_text("\n".join(lines) + "\n")
    volts, sinks = gm_sweep(VREF - 0.002, step=0.01)
    (folder / "gm_sweep.txt").write_text(
        "".join(f" {volt:.8e}  {i_p:.8e}  {volt:.8e}  {i_n:.8e} \n" for volt, (i_p, i_n) in zip(volts, sinks)))
    (folder / "dac_bits.txt").write_text("".join(
        f" 1.8 {code:.8e} 1.8 {dac_at(code)[0]:.10e} 1.8 {dac_at(code)[1]:.10e}\n" for code in measure.BIT_CODES))

    (folder / "paths.log").write_text(f"offset paths tran1 {VDD}\n")
    (folder / "paths_pulses.txt").write_text(
        "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in known_paths()))


def read_parameters(path):
    scalars = {}
    tables = {"gm": [], "dac": [], "noise": []}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        key, *values = line.split()
        values = [float(value) for value in values]
        if key in tables:
            tables[key].append(values)
        else:
            if key in scalars:
                raise AssertionError(f"{key} appears twice")
            scalars[key] = values
    return scalars, tables


class WholeRun(unittest.TestCase):
    def test_sum_of_parts(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            result, _ = measure.figures(folder)
        self.assertAlmostEqual(result["ota_mv"], -0.9, places=9)
        self.assertAlmostEqual(result["gm_mv"], 2.0, places=5)
        self.assertAlmostEqual(result["init_diff_mv"], -0.1, places=9)
        dac32 = measure.refer(dac_at(32)[0] - dac_at(32)[1], GM)
        self.assertAlmostEqual(result["dac32_mv"], dac32, places=5)
        rate_p = path_rate(CHARGE_A, DEAD_A, 0.5e-6)
        rate_n = path_rate(CHARGE_B, DEAD_B, 0.5e-6)
        self.assertAlmostEqual(result["paths_diff_khz"], (rate_p - rate_n) / 1e3, delta=0.01)
        parts = result["ota_mv"] + result["gm_mv"] + result["paths_mv"] + result["dac32_mv"]
        self.assertAlmostEqual(result["untrimmed_mv"], parts, places=9)
        self.assertAlmostEqual(result["gain_db"], 40.0, delta=0.02)
        self.assertAlmostEqual(result["tau_cl_us"], 1e6 / (2 * math.pi * UPPER), delta=0.1)
        self.assertAlmostEqual(result["vn_amp_uvrms"], math.sqrt(199), delta=0.01)

    def test_parameter_file_has_every_key(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            self.assertEqual(measure.main(["measure.py", folder, "tt", "3"]), 0)
            scalars, tables = read_parameters(Path(folder) / "model.par")
        self.assertEqual(set(scalars), set(SCALARS))
        self.assertEqual(len(scalars["path_a"]), 2)
        self.assertEqual(len(scalars["path_b"]), 2)
        for key in set(SCALARS) - {"path_a", "path_b"}:
            self.assertEqual(len(scalars[key]), 1, key)

        self.assertAlmostEqual(scalars["gain"][0], GAIN, delta=0.002 * GAIN)
        self.assertAlmostEqual(scalars["fhp"][0], LOWER, delta=0.01 * LOWER)
        self.assertAlmostEqual(scalars["tau_cl"][0], 1 / (2 * math.pi * UPPER), delta=0.01 / (2 * math.pi * UPPER))
        self.assertEqual(scalars["kick"], [0.0])
        self.assertEqual(scalars["coupling"], [0.0])
        self.assertAlmostEqual(scalars["vos_closed"][0], -0.9e-3, delta=1e-12)
        self.assertAlmostEqual(scalars["vos_final"][0], -0.95e-3, delta=1e-12)
        self.assertAlmostEqual(scalars["vos_open"][0], -1.0e-3, delta=1e-12)
        self.assertAlmostEqual(scalars["path_a"][0], CHARGE_A, delta=0.002 * CHARGE_A)
        self.assertAlmostEqual(scalars["path_b"][1], DEAD_B, delta=0.01 * DEAD_B)
        self.assertEqual(scalars["noise_step"], [noise.STEP])

        volts = [row[0] for row in tables["gm"]]
        self.assertGreaterEqual(len(volts), 5)
        self.assertEqual(volts, sorted(volts))
        self.assertLessEqual(volts[0], -0.1 + 1e-9)
        self.assertGreaterEqual(volts[-1], 0.1 - 1e-9)
        # higher amp speeds pulse_n, a higher code speeds pulse_p
        self.assertGreater(tables["gm"][-1][2] - tables["gm"][-1][1], tables["gm"][0][2] - tables["gm"][0][1])
        self.assertEqual([row[0] for row in tables["dac"]], list(range(64)))
        self.assertGreater(tables["dac"][63][1], tables["dac"][0][1])
        self.assertAlmostEqual(tables["dac"][45][1], dac_at(45)[0], delta=1e-18)

        # 1 uV/rtHz up to 5 kHz is 71 uV rms
        samples = np.array([row[0] for row in tables["noise"]])
        self.assertEqual(samples.size, noise.WRITTEN)
        self.assertAlmostEqual(float(np.std(samples)), 1e-6 * math.sqrt(5e3), delta=0.1 * 1e-6 * math.sqrt(5e3))

    def test_missing_file_fails(self):
        for name in ("paths_pulses.txt", "ota_noise.txt", "ota_ac.txt", "dac_bits.txt"):
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                write_run(folder)
                (Path(folder) / name).unlink()
                self.assertEqual(measure.main(["measure.py", folder, "tt", "1"]), 1)
                self.assertFalse((Path(folder) / "model.par").exists())

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "ota_noise.txt"
            data.write_text(data.read_text().replace("e-06", "e-0x", 1))
            self.assertEqual(measure.main(["measure.py", folder, "tt", "1"]), 1)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "gm_dac.log"
            text = log.read_text()
            self.assertIn("offset dac 16 op7\n", text)
            log.write_text(text.replace("offset dac 16 op7", "offset dac 16 op7 x"))
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_garbled_dac_current_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "dac_bits.txt"
            lines = data.read_text().splitlines()
            fields = lines[4].split()
            fields[3] = "nan"
            lines[4] = " ".join(fields)
            data.write_text("\n".join(lines) + "\n")
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_dac_codes_out_of_order_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "dac_bits.txt"
            lines = data.read_text().splitlines()
            lines[2], lines[3] = lines[3], lines[2]
            data.write_text("\n".join(lines) + "\n")
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_truncated_data_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "gm_sweep.txt"
            data.write_text(data.read_text() + " 1.0e+00\n")
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_reused_plot_fails(self):
        for plots in (("op1", "op1", "op3", "ac1", "noise1"), ("op1", "op2", "op3", "ac1", "ac1")):
            with self.subTest(plots), tempfile.TemporaryDirectory() as folder:
                write_run(folder, ota_plots=plots)
                with self.assertRaises(measure.MeasureError):
                    measure.figures(folder)

    def test_missing_final_state_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "ota.log"
            log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "final" not in line))
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_missing_analysis_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "ota.log"
            log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "noise" not in line))
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_implausible_gm_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "gm_sweep.txt"
            rows = [line.split() for line in data.read_text().splitlines()]
            data.write_text("".join(
                f" {v}  {float(i_p) * 10:.8e}  {v}  {float(i_n) * 10 - 4.5e-6:.8e} \n" for v, i_p, _, i_n in rows))
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_moved_bias_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, open_b_ota=-537.0)
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_simulator_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "paths.log"
            log.write_text("doAnalyses: TRAN:  Timestep too small\n" + log.read_text())
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_unconverged_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "ota.log"
            lines = log.read_text().splitlines()
            log.write_text("\n".join([lines[0], "Warning: source stepping failed"] + lines[1:]) + "\n")
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_usage(self):
        self.assertEqual(measure.main(["measure.py", "somewhere"]), 2)


if __name__ == "__main__":
    unittest.main()
