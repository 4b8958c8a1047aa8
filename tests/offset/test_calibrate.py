"""Known answers and bad inputs for the offset bench's calibration step."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "offset"))
import calibrate  # noqa: E402

OUTPUT = """done = 1
kept = 36
done_ms = 209.065625
init_ms = 8.1
use_diff 0 -1.2e4
residual_mv = -0.621272
residual_closed_mv = 0.257293
code_closed = 35
"""


def figures_of(lines):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


class Calibration(unittest.TestCase):
    def test_known_output(self):
        figures = figures_of(calibrate.report(calibrate.parse(OUTPUT)))
        self.assertEqual(figures["kept_code"], 36)
        self.assertEqual(figures["closed_code"], 35)
        self.assertAlmostEqual(figures["residual_signed_mv"], -0.621272)
        self.assertAlmostEqual(figures["residual_closed_mv"], 0.257293)
        self.assertAlmostEqual(figures["model_done_ms"], 209.065625, places=3)

    def test_row_takes_the_size_of_either_sign(self):
        negative = figures_of(calibrate.report(calibrate.parse(OUTPUT)))
        positive = figures_of(calibrate.report(calibrate.parse(OUTPUT.replace("-0.621272", "0.621272"))))
        self.assertAlmostEqual(negative["residual_mv"], 0.621272)
        self.assertAlmostEqual(positive["residual_mv"], 0.621272)
        self.assertAlmostEqual(positive["residual_signed_mv"], -negative["residual_signed_mv"])

    def test_missing_figure_fails(self):
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.parse(OUTPUT.replace("residual_mv = -0.621272\n", ""))

    def test_garbled_figure_fails(self):
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.parse(OUTPUT.replace("-0.621272", "-0.62x"))
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.parse(OUTPUT.replace("-0.621272", "nan"))

    def test_no_done_fails(self):
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.parse(OUTPUT.replace("done = 1", "done = 0"))

    def test_null_outside_table_fails(self):
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.parse(OUTPUT + "residual_outside_table = 1\n")


PULL = ".param pull_khz_tt=1.6 pull_khz_ss_cold=2.4 pull_khz_ff_hot=1.75\n"


class PhasePull(unittest.TestCase):
    def test_each_corner_takes_its_own(self):
        self.assertAlmostEqual(calibrate.phase_pull_hz(PULL, "tt"), 1600.0)
        self.assertAlmostEqual(calibrate.phase_pull_hz(PULL, "ss_cold"), 2400.0)
        self.assertAlmostEqual(calibrate.phase_pull_hz(PULL, "ff_hot"), 1750.0)

    def test_unknown_or_garbled_corner_fails(self):
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.phase_pull_hz(PULL, "nokit_corner")
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.phase_pull_hz(PULL.replace("1.6", "-1.6"), "tt")

    def test_coupling_line_is_replaced_once(self):
        text = calibrate.with_coupling("gain 100\ncoupling 0\nkick 0\n", 1600.0)
        self.assertIn("coupling 1600\n", text)
        self.assertNotIn("coupling 0\n", text)
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.with_coupling("gain 100\n", 1600.0)
        with self.assertRaises(calibrate.CalibrationError):
            calibrate.with_coupling("coupling 0\ncoupling 0\n", 1600.0)


if __name__ == "__main__":
    unittest.main()
