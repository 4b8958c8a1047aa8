import io
import math
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import settling_fit


def electrode_mv(t):
    """The channel bench's electrode: 0 mV, +4 mV from 91 us, -4 mV from 121 us, 1 us ramps."""
    if t <= 91e-6:
        return 0.0
    if t <= 92e-6:
        return 4.0 * (t - 91e-6) / 1e-6
    if t <= 121e-6:
        return 4.0
    if t <= 122e-6:
        return 4.0 - 8.0 * (t - 121e-6) / 1e-6
    return -4.0


def trajectory(tau, gain=0.1, ripple=0.005, stop=152e-6):
    """First-order output of gain V/mV about 0.9 V, with converter kicks, on uneven steps."""
    # steps of 5 and 45 ns in picoseconds, which put the ramps' corners on the grid
    times = []
    picoseconds = 60_000_000
    fine = True
    while picoseconds < stop * 1e12:
        times.append(picoseconds * 1e-12)
        picoseconds += 5_000 if fine else 45_000
        fine = not fine
    output = [0.0]
    for previous, now in zip(times, times[1:]):
        step = now - previous
        u0, u1 = electrode_mv(previous), electrode_mv(now)
        slope = (u1 - u0) / step
        decay = math.exp(-step / tau)
        output.append(u1 - slope * tau + (output[-1] - u0 + slope * tau) * decay)
    amps = [0.9 + gain * y + ripple * math.sin(2 * math.pi * 0.8e6 * t) for t, y in zip(times, output)]
    return times, amps


def write_wrdata(path, times, amps, rows=None):
    with open(path, "w") as out:
        for t, amp in list(zip(times, amps))[:rows]:
            columns = [t, 63, t, amp, t, 1.8, t, 0, t, 0]
            out.write(" ".join(f"{value:.10e}" for value in columns) + "\n")


def window_mean(times, amps, start, stop):
    return settling_fit.window_mean(times, amps, start, stop)


class SettlingFit(unittest.TestCase):
    def run_script(self, path):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = settling_fit.main([str(path)])
        figures = {}
        for line in out.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures

    def check_known(self, tau, gain):
        times, amps = trajectory(tau, gain)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "channel_trajectory.txt"
            write_wrdata(path, times, amps)
            status, figures = self.run_script(path)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["tau_plus_us"], tau * 1e6, delta=0.02 * tau * 1e6)
        self.assertAlmostEqual(figures["tau_minus_us"], tau * 1e6, delta=0.02 * tau * 1e6)

        # what the windows read against the settled levels, straight from the signal
        read = window_mean(times, amps, 113e-6, 121e-6) - window_mean(times, amps, 143e-6, 151e-6)
        expected = 100 * (1 - read / (gain * 8))
        self.assertGreater(expected, 0)
        self.assertAlmostEqual(figures["gain_low_pct"], expected, delta=0.01 * expected)
        self.assertAlmostEqual(figures["gain_low_fit_pct"], expected, delta=0.01 * expected)
        return figures

    def test_slow_loop(self):
        figures = self.check_known(9.5e-6, 0.1)
        self.assertGreater(figures["gain_low_pct"], 9)
        self.assertLess(figures["gain_low_pct"], 12)

    def test_level_too_short_for_the_loop(self):
        # the +4 mV step still misses a tenth of itself when -4 mV begins
        figures = self.check_known(20e-6, 0.1)
        self.assertGreater(figures["gain_low_pct"], 35)

    def test_fast_loop_inverted_output(self):
        figures = self.check_known(4e-6, -0.1)
        self.assertLess(figures["gain_low_pct"], 1)

    def test_single_scale_columns(self):
        times, amps = trajectory(7e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "channel_trajectory.txt"
            with open(path, "w") as out:
                for t, amp in zip(times, amps):
                    out.write(f"{t:.10e} 63 {amp:.10e} 1.8 0 0\n")
            status, figures = self.run_script(path)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["tau_plus_us"], 7.0, delta=0.14)

    def test_bad_inputs_fail(self):
        times, amps = trajectory(9.5e-6)
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            self.assertEqual(self.run_script(folder / "missing.txt")[0], 1)

            short = folder / "short.txt"
            write_wrdata(short, times, amps, rows=len(times) // 2)
            self.assertEqual(self.run_script(short)[0], 1)

            garbled = folder / "garbled.txt"
            write_wrdata(garbled, times, amps)
            lines = garbled.read_text().splitlines()
            lines[500] = lines[500][:30]
            garbled.write_text("\n".join(lines) + "\n")
            self.assertEqual(self.run_script(garbled)[0], 1)

            text = folder / "text.txt"
            text.write_text("time code amp done init short\n" + short.read_text())
            self.assertEqual(self.run_script(text)[0], 1)

            flat = folder / "flat.txt"
            write_wrdata(flat, times, [0.9 + 0.005 * math.sin(2 * math.pi * 0.8e6 * t) for t in times])
            self.assertEqual(self.run_script(flat)[0], 1)


if __name__ == "__main__":
    unittest.main()
