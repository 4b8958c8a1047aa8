"""Known answers and bad inputs for the model bench's comparison script."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "model"))
import compare  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
VREF = 0.9
STEP = 5e-9


def chain_rows(rates, inputs=None, windows=None):
    """Rows of chain_pulses.txt: sawtooth pulses at the given rates (p, n) in
    each window, and amp - vrgm at each window's level."""
    windows = windows or compare.schedule()[0]
    inputs = inputs or [level for level, _, _ in windows]
    end = windows[-1][2] + compare.TAIL
    rows = []
    phase_p = phase_n = 0.0
    for k in range(int(round(end / STEP)) + 1):
        t = k * STEP
        index = next((i for i, (_, _, stop) in enumerate(windows) if t <= stop), len(windows) - 1)
        rate_p, rate_n = rates[index]
        if k:
            phase_p += rate_p * STEP
            phase_n += rate_n * STEP
        rows.append([t, VDD * (phase_p % 1), t, VDD * (phase_n % 1),
                     t, VREF + inputs[index], t, VREF])
    return rows


def model_text(tag, levels, differences, base=9e5):
    lines = ["lade_model: started"]
    for level, difference in zip(levels, differences):
        rate_p = base + difference / 2
        rate_n = base - difference / 2
        lines.append(f"{tag} {level:.4f} {difference:.6e} {rate_p:.6e} {rate_n:.6e}")
    return "\n".join(lines) + "\n"


def sinks_log(c_a=1.9e-13, c_b=1.8e-13, plots=("ac1", "ac2")):
    return (f"Circuit: model\nmodel sinks a {plots[0]} {c_a:.6E}\n"
            f"model sinks b {plots[1]} {c_b:.6E}\n")


class Schedule(unittest.TestCase):
    def test_windows_follow_each_other(self):
        windows, stop = compare.schedule()
        self.assertEqual([level for level, _, _ in windows], list(compare.LEVELS))
        for (_, start, end), (_, next_start, _) in zip(windows, windows[1:]):
            self.assertAlmostEqual(end - start, compare.WINDOW)
            self.assertAlmostEqual(next_start - end, compare.EDGE + compare.SETTLE)
        self.assertGreater(stop, windows[-1][2])

    def test_source_holds_each_level_through_its_window(self):
        fields = compare.source_points().split()
        times = [float(value) for value in fields[0::2]]
        levels = [float(value.strip("{}").replace("vref", "")) for value in fields[1::2]]

        def source(t):
            return measure.interpolate(times, levels, t)

        windows, _ = compare.schedule()
        for level, start, stop in windows:
            for moment in (start - compare.SETTLE, start, (start + stop) / 2, stop):
                self.assertAlmostEqual(source(moment), level)
        self.assertEqual(times[0], 0.0)

    def test_deck_placeholders_are_all_replaced(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "chain.sp"
            target = Path(folder) / "out.sp"
            template.write_text(" ".join(compare.PLACEHOLDERS) + "\n")
            compare.write_deck(template, target, "/h.spice", "/n.spice")
            text = target.read_text()
            self.assertNotIn("@", text)
            self.assertIn("/h.spice /n.spice", text)

    def test_deck_without_a_placeholder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            template = Path(folder) / "chain.sp"
            template.write_text("@HEADER@ @NETLIST@ @ROOT@ @LEVELS@ @STEP@\n")
            with self.assertRaises(compare.CompareError):
                compare.write_deck(template, Path(folder) / "out.sp", "h", "n")


class ChainRates(unittest.TestCase):
    def setUp(self):
        self.windows = compare.schedule()[0]
        # p falls and n rises with the input, 0.5 MHz apart at the ends
        self.rates = [(8e5 - 0.6e6 * level, 8.2e5 + 0.6e6 * level) for level, _, _ in self.windows]

    def test_rates_of_each_window(self):
        found, retriggers = compare.chain_rates(chain_rows(self.rates), VDD, self.windows)
        self.assertEqual(retriggers, 0)
        for (rate_p, rate_n), (want_p, want_n) in zip(found, self.rates):
            self.assertAlmostEqual(rate_p / want_p, 1, delta=2e-4)
            self.assertAlmostEqual(rate_n / want_n, 1, delta=2e-4)

    def test_retrigger_is_not_a_firing(self):
        rows = chain_rows(self.rates)
        _, start, stop = self.windows[3]
        # pulse_n drops for one time step and rises again 56 ns after one of its edges
        edges = measure.rising_edges([row[0] for row in rows], [row[3] for row in rows], VDD / 2)
        edge = next(e for e in edges if e > (start + stop) / 2)
        for row in rows:
            if edge + 51e-9 <= row[0] < edge + 56e-9:
                row[3] = 0.0
            elif edge < row[0] < edge + 90e-9:
                row[3] = VDD
        found, retriggers = compare.chain_rates(rows, VDD, self.windows)
        self.assertEqual(retriggers, 1)
        self.assertAlmostEqual(found[3][1] / self.rates[3][1], 1, delta=2e-4)

    def test_firings_keep_the_first_edge(self):
        self.assertEqual(compare.firings([1e-6, 1.05e-6, 2e-6, 3e-6]), ([1e-6, 2e-6, 3e-6], 1))
        self.assertEqual(compare.firings([1e-6, 2e-6]), ([1e-6, 2e-6], 0))

    def test_input_away_from_its_level_fails(self):
        inputs = [level for level, _, _ in self.windows]
        inputs[3] += 5e-3
        with self.assertRaises(compare.CompareError):
            compare.chain_rates(chain_rows(self.rates, inputs), VDD, self.windows)

    def test_stopped_path_fails(self):
        rates = list(self.rates)
        rates[5] = (rates[5][0], 1e3)
        with self.assertRaises(compare.CompareError):
            compare.chain_rates(chain_rows(rates), VDD, self.windows)

    def test_short_run_fails(self):
        rows = chain_rows(self.rates)
        with self.assertRaises(compare.CompareError):
            compare.chain_rates(rows[: len(rows) // 2], VDD, self.windows)

    def test_mean_of_a_ramp(self):
        times = [0.0, 1.0, 2.0]
        values = [0.0, 1.0, 2.0]
        self.assertAlmostEqual(compare.mean_over(times, values, 0.5, 2.0), 1.25)


class ModelLines(unittest.TestCase):
    levels = [-400.0, -40.0, 40.0, 400.0]
    differences = [4.3e5, 4.2e4, -4.4e4, -4.35e5]

    def test_differences_in_order(self):
        text = model_text("level", self.levels, self.differences)
        found = compare.model_lines(text, "level", self.levels, 1e-3)
        for value, wanted in zip(found, self.differences):
            self.assertAlmostEqual(value / wanted, 1, places=6)

    def test_missing_line_fails(self):
        text = model_text("level", self.levels[:3], self.differences[:3])
        with self.assertRaises(compare.CompareError):
            compare.model_lines(text, "level", self.levels, 1e-3)

    def test_garbled_line_fails(self):
        text = model_text("level", self.levels, self.differences).replace("-4.400000e+04", "-4.4e+0x")
        with self.assertRaises(compare.CompareError):
            compare.model_lines(text, "level", self.levels, 1e-3)

    def test_short_line_fails(self):
        text = model_text("level", self.levels, self.differences) + "level 1.0 2.0\n"
        with self.assertRaises(compare.CompareError):
            compare.model_lines(text, "level", self.levels + [1.0], 1e-3)

    def test_other_level_fails(self):
        text = model_text("level", [-400.0, -40.0, 41.0, 400.0], self.differences)
        with self.assertRaises(compare.CompareError):
            compare.model_lines(text, "level", self.levels, 1e-3)

    def test_difference_against_its_rates_fails(self):
        text = model_text("level", self.levels, self.differences)
        line = next(line for line in text.splitlines() if line.startswith("level 40.0000"))
        fields = line.split()
        fields[2] = f"{-float(fields[2]):.6e}"
        with self.assertRaises(compare.CompareError):
            compare.model_lines(text.replace(line, " ".join(fields)), "level", self.levels, 1e-3)


class Figures(unittest.TestCase):
    def test_full_scale_is_half_the_span(self):
        levels = (-0.4, 0.0, 0.4)
        self.assertAlmostEqual(compare.full_scale(levels, [440e3, 1e3, -430e3]), 435e3)

    def test_rising_difference_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.full_scale((-0.4, 0.4), [-440e3, 430e3])

    def test_levels_short_of_full_scale_fail(self):
        with self.assertRaises(compare.CompareError):
            compare.full_scale((-0.3, 0.3), [300e3, -300e3])

    def test_worst_error_either_order(self):
        chain = [400e3, 40e3, -40e3, -400e3]
        scale = 400e3
        # 2 kHz high at the first level, 8 kHz low at the third, then reversed
        first = [402e3, 40e3, -48e3, -400e3]
        second = [392e3, 40e3, -38e3, -400e3]
        self.assertEqual(compare.worst_error(first, chain, scale), (2.0, 2))
        error, index = compare.worst_error(second, chain, scale)
        self.assertAlmostEqual(error, 2.0)
        self.assertEqual(index, 0)

    def test_worst_error_needs_equal_lengths(self):
        with self.assertRaises(compare.CompareError):
            compare.worst_error([1.0, 2.0], [1.0], 1.0)

    def test_nonlinearity_of_a_bent_line(self):
        # y = -x with a bump of 0.003 at the middle: the best line leaves 2/3 of it,
        # and the line's half span is 1, so 0.2%
        self.assertAlmostEqual(compare.nonlinearity([-1.0, 0.0, 1.0], [1.0, 0.003, -1.0]), 0.2)
        self.assertAlmostEqual(compare.nonlinearity([-1.0, 0.0, 1.0], [-1.0, 0.003, 1.0]), 0.2)

    def test_straight_line_has_none(self):
        levels = [-4000.0, -2000.0, 0.0, 2000.0, 4000.0]
        self.assertAlmostEqual(compare.nonlinearity(levels, [-0.12 * x + 500 for x in levels]), 0.0)

    def test_flat_response_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.nonlinearity([-1.0, 0.0, 1.0], [2.0, 2.0, 2.0])

    def test_calibration_time_from_release(self):
        text = "done = 1\nkept = 31\ndone_ms = 1208.041125\n"
        self.assertAlmostEqual(compare.calibration_time(text), 1208.040125)

    def test_calibration_without_done_fails(self):
        for text in ("done = 0\ndone_ms = -1.000000\n", "kept = 31\n", "done = 1\ndone_ms = 12.x\n"):
            with self.assertRaises(compare.CompareError):
                compare.calibration_time(text)

    def test_quiet_keeps_the_step(self):
        text = "gain 100\nnoise_step 0.0001\nnoise 1e-5\nnoise -2e-5\ndac 0 1e-9 2e-8\n"
        self.assertEqual(compare.quiet(text), "gain 100\nnoise_step 0.0001\ndac 0 1e-9 2e-8\n")


class Sinks(unittest.TestCase):
    def test_both_sides(self):
        c_a, c_b = compare.sink_capacitances(sinks_log())
        self.assertAlmostEqual(c_a / 1.9e-13, 1, places=5)
        self.assertAlmostEqual(c_b / 1.8e-13, 1, places=5)

    def test_missing_side_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.sink_capacitances(sinks_log().splitlines()[0] + "\n" + sinks_log().splitlines()[1] + "\n")

    def test_repeated_plot_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.sink_capacitances(sinks_log(plots=("ac1", "ac1")))

    def test_implausible_capacitance_fails(self):
        for c_a in (1.9e-16, 1.9e-11, -1.9e-13):
            with self.assertRaises(compare.CompareError):
                compare.sink_capacitances(sinks_log(c_a=c_a))

    def test_simulator_error_fails(self):
        with self.assertRaises(compare.CompareError):
            compare.sink_capacitances("Error: no such vector\n" + sinks_log())


class TransconductorSpan(unittest.TestCase):
    def test_table_short_of_the_span_fails(self):
        volts = [VREF - 0.1 + 0.01 * k for k in range(21)]
        sinks = [(0.5e-6, 0.5e-6)] * len(volts)
        self.assertEqual(len(measure.gm_table(volts, sinks, VREF)), 21)
        with self.assertRaises(measure.MeasureError):
            measure.gm_table(volts, sinks, VREF, compare.GM_SPAN)


if __name__ == "__main__":
    unittest.main()
