"""Known answers and bad inputs for the offset bench's measurement script."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "offset"))
import measure  # noqa: E402

VDD = 1.8
VREF = 0.9
GM = 0.6e-6
UNIT = 0.3e-9


def gm_sweep(null):
    """Differential sink current of an ideal transconductor over inn, nulled at inn = null."""
    volts = [VREF - 0.1 + 0.005 * k for k in range(41)]
    return volts, [GM * (null - volt) for volt in volts]


def ideal_dac():
    return [(2 * code - 63) * UNIT for code in range(64)]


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


class Transconductor(unittest.TestCase):
    def test_null_and_gm(self):
        volts, currents = gm_sweep(VREF - 0.003)
        self.assertAlmostEqual(measure.transconductance(volts, currents, VREF), GM, delta=1e-12)
        # null 3 mV below vref: outn sinks more at vref, which reads as +3 mV
        self.assertAlmostEqual(1000 * (VREF - measure.null_level(volts, currents)), 3.0, places=6)

    def test_null_of_either_sign(self):
        volts, currents = gm_sweep(VREF + 0.0071)
        self.assertAlmostEqual(1000 * (VREF - measure.null_level(volts, currents)), -7.1, places=6)

    def test_no_null_fails(self):
        volts, currents = gm_sweep(VREF + 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.null_level(volts, currents)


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


def write_run(folder, dac=None, ota_plots=("op1", "op2"), open_b_ota=-537.2):
    folder = Path(folder)
    closed, opened = ota_plots
    (folder / "ota.log").write_text(
        f"offset closed {closed} -0.9 -537.2\n"
        f"offset open {opened} -1.0 {open_b_ota}\n")
    currents = ideal_dac() if dac is None else dac
    lines = [f"offset bias op1 {VDD} {VREF} 0.46 0.34", "offset sweep dc1"]
    lines += [f"offset dac {code} op{code + 2} {current:.9e}" for code, current in enumerate(currents)]
    (folder / "gm_dac.log").write_text("\n".join(lines) + "\n")
    volts, sweep = gm_sweep(VREF - 0.002)
    (folder / "gm_sweep.txt").write_text(
        "".join(f" {volt:.8e}  {current:.8e} \n" for volt, current in zip(volts, sweep)))
    (folder / "paths.log").write_text(f"offset paths tran1 {VDD}\n")
    rows = pulse_rows((900e3, 990e3), (905e3, 995e3), 0.5e-6, 0.55e-6)
    (folder / "paths_pulses.txt").write_text(
        "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


class WholeRun(unittest.TestCase):
    def test_sum_of_parts(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            result = measure.figures(folder)
        self.assertAlmostEqual(result["ota_mv"], -0.9, places=9)
        self.assertAlmostEqual(result["gm_mv"], 2.0, places=5)
        self.assertAlmostEqual(result["dac32_mv"], -0.5, places=5)
        self.assertAlmostEqual(result["paths_mv"], 4.6296, places=3)
        self.assertAlmostEqual(result["init_diff_mv"], -0.1, places=9)
        self.assertAlmostEqual(result["untrimmed_mv"], -0.9 + 2.0 - 0.5 + 4.6296, places=3)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            (Path(folder) / "paths_pulses.txt").unlink()
            self.assertEqual(measure.main(["measure.py", folder]), 1)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            log = Path(folder) / "gm_dac.log"
            log.write_text(log.read_text().replace("offset dac 17 op19", "offset dac 17 op19 x"))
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
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, ota_plots=("op1", "op1"))
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)

    def test_implausible_gm_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            data = Path(folder) / "gm_sweep.txt"
            rows = [line.split() for line in data.read_text().splitlines()]
            data.write_text("".join(f" {volt}  {float(current) * 10:.8e} \n" for volt, current in rows))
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
            log.write_text("\n".join([lines[0], "Warning: source stepping failed", lines[1]]) + "\n")
            with self.assertRaises(measure.MeasureError):
                measure.figures(folder)


if __name__ == "__main__":
    unittest.main()
