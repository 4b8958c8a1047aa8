"""Known answers and bad inputs for the model's dead-band sweep."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import deadband  # noqa: E402

SINK = 0.5e-6
GM = 0.6e-6
UNIT = 0.3e-9
CHARGE, DEAD = 0.55e-12, 135e-9
GAIN = 100.0
VOS = -1e-3


def parameter_text(coupling=0.0, skip=None):
    lines = ["# test parameters", f"gain {GAIN}", "fhp 0.5", "tau_cl 9e-6", f"vos_closed {VOS}",
             "vos_open -1.1e-3", "kick 0", f"coupling {coupling}",
             f"path_a {CHARGE} {DEAD}", f"path_b {CHARGE} {DEAD}", "noise_step 1e-4"]
    for k in range(-9, 10):
        v = 0.05 * k
        lines.append(f"gm {v:.3f} {SINK - GM * v / 2:.10g} {SINK + GM * v / 2:.10g}")
    for code in range(64):
        lines.append(f"dac {code} {code * UNIT:.10g} {(63 - code) * UNIT:.10g}")
    lines += ["noise 1e-5", "noise -2e-5"]
    return "\n".join(line for line in lines if not skip or not line.startswith(skip)) + "\n"


def slope_per_volt():
    current = SINK + 31.5 * UNIT
    return GM * CHARGE / (CHARGE + current * DEAD) ** 2


class StaticModel(unittest.TestCase):
    def setUp(self):
        self.parameters = deadband.read_parameters(parameter_text())

    def test_null_of_code_32(self):
        # code 32 puts one unit more on path a, so v must rise by UNIT/GM to null it
        self.assertAlmostEqual(deadband.null_input(self.parameters), UNIT / GM, delta=1e-9)

    def test_null_at_the_electrode_and_gain(self):
        level_uv, gain = deadband.electrode_null(self.parameters)
        self.assertAlmostEqual(level_uv, (VOS - UNIT / GM) / GAIN * 1e6, delta=1e-4)
        self.assertAlmostEqual(gain / (slope_per_volt() * GAIN * 1e-6), 1, delta=1e-3)

    def test_difference_falls_with_the_input(self):
        above = deadband.static_difference(self.parameters, 0.1)
        below = deadband.static_difference(self.parameters, -0.1)
        self.assertLess(above, 0)
        self.assertGreater(below, 0)

    def test_input_outside_the_table_fails(self):
        with self.assertRaises(deadband.DeadbandError):
            deadband.static_difference(self.parameters, 0.5)

    def test_sweep_around_the_null(self):
        levels = deadband.sweep_levels(-4.76)
        self.assertEqual(len(levels), 41)
        self.assertAlmostEqual(levels[20], -4.8)
        self.assertAlmostEqual(levels[1] - levels[0], 1.0)


class Parameters(unittest.TestCase):
    def test_missing_scalar_fails(self):
        with self.assertRaises(deadband.DeadbandError):
            deadband.read_parameters(parameter_text(skip="vos_closed"))

    def test_missing_code_fails(self):
        with self.assertRaises(deadband.DeadbandError):
            deadband.read_parameters(parameter_text(skip="dac 17 "))

    def test_garbled_line_fails(self):
        with self.assertRaises(deadband.DeadbandError):
            deadband.read_parameters(parameter_text().replace("gain 100.0", "gain 1OO"))

    def test_coupling_is_replaced(self):
        text = deadband.with_coupling(parameter_text(), 660.0)
        self.assertIn("\ncoupling 660\n", text)
        self.assertNotIn("coupling 0.0", text)

    def test_file_without_one_coupling_line_fails(self):
        for text in (parameter_text(skip="coupling"), parameter_text() + "coupling 5\n"):
            with self.assertRaises(deadband.DeadbandError):
                deadband.with_coupling(text, 660.0)


class Band(unittest.TestCase):
    levels = [float(k) for k in range(-5, 6)]

    def test_width_of_the_band(self):
        differences = [-900, -700, -500, 0.4, 1.2, -0.3, 0.8, 400, 600, 800, 1000]
        self.assertEqual(deadband.dead_band(self.levels, differences), (4.0, -2.0, 1.0))

    def test_band_nearest_the_middle_either_order(self):
        # a lone zero reading far out and a band of three in the middle
        differences = [0.2, -700, -500, -300, 0.4, 1.2, -0.3, 300, 500, 700, 900]
        self.assertEqual(deadband.dead_band(self.levels, differences), (3.0, -1.0, 1.0))
        reverse = [-value for value in reversed(differences)]
        self.assertEqual(deadband.dead_band(self.levels, reverse), (3.0, -1.0, 1.0))

    def test_no_band(self):
        differences = [-900, -700, -500, -300, -100, 120, 300, 500, 700, 900, 1100]
        self.assertEqual(deadband.dead_band(self.levels, differences), (0.0, None, None))

    def test_band_at_an_end_fails(self):
        differences = [0.1, 0.2, -500, -300, -100, 120, 300, 500, 700, 900, 1100]
        with self.assertRaises(deadband.DeadbandError):
            deadband.dead_band(self.levels, differences)

    def test_one_count_is_not_zero(self):
        # one count in a 50 ms window is 20 Hz
        differences = [-900, -700, -500, -300, -20, 0.5, 20, 500, 700, 900, 1100]
        self.assertEqual(deadband.dead_band(self.levels, differences), (1.0, 0.0, 0.0))


if __name__ == "__main__":
    unittest.main()
