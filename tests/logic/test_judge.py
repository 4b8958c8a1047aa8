"""Known answers and bad inputs for the logic bench's judge."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches" / "logic"))
import run  # noqa: E402

STEP_HZ = 630.0


def line_through(zero):
    """Rate difference at every code of a linear channel whose zero lies at the given code."""
    return [STEP_HZ * (code - zero) for code in range(64)]


def output(differences, kept=20, done=1):
    lines = [f"done = {done}", f"kept = {kept}", "done_ms = 11.716", "init_ms = 7.6",
             "short_ms = 11.7", "trim_moves_after_short = 0", "trim_moves_in_settle = 0",
             "unknown_outputs = 0", "final_window_ms = 3.0"]
    lines += [f"use_diff {code} {value:.6e}" for code, value in enumerate(differences)]
    return "\n".join(lines) + "\n"


class Judge(unittest.TestCase):
    def test_codes_around_the_zero(self):
        self.assertEqual(run.codes_around_zero(line_through(20.3)), (20, 21))
        self.assertEqual(run.codes_around_zero(line_through(-4.0)), (0, 0))
        self.assertEqual(run.codes_around_zero(line_through(70.0)), (63, 63))

    def test_nearest_code_either_side(self):
        # 20.3: 20 is nearest; 20.7: 21 is nearest
        self.assertEqual(run.judge_code("nearest", 20, line_through(20.3), 100.0), [])
        self.assertNotEqual(run.judge_code("nearest", 21, line_through(20.3), 100.0), [])
        self.assertEqual(run.judge_code("nearest", 21, line_through(20.7), 100.0), [])
        self.assertNotEqual(run.judge_code("nearest", 20, line_through(20.7), 100.0), [])

    def test_band_about_the_midpoint(self):
        # 0.05 code off the midpoint is 63 Hz of difference between the two codes,
        # 0.19 counts in 3 ms but 6.3 counts in 100 ms
        self.assertEqual(run.judge_code("nearest", 21, line_through(20.45), 3.0), [])
        self.assertNotEqual(run.judge_code("nearest", 21, line_through(20.45), 100.0), [])
        # 0.3 code off is 378 Hz, 1.1 counts in 3 ms (inside 2.5) but 3.8 in 10 ms
        self.assertEqual(run.judge_code("nearest", 21, line_through(20.2), 3.0), [])
        self.assertNotEqual(run.judge_code("nearest", 21, line_through(20.2), 10.0), [])

    def test_two_steps_off_always_fails(self):
        self.assertNotEqual(run.judge_code("nearest", 22, line_through(20.5), 3.0), [])
        self.assertNotEqual(run.judge_code("pair", 22, line_through(20.5), 3.0), [])
        self.assertEqual(run.judge_code("pair", 21, line_through(20.3), 3.0), [])

    def test_beyond_the_range(self):
        self.assertEqual(run.judge_code("nearest", 0, line_through(-4.0), 3.0), [])
        self.assertNotEqual(run.judge_code("nearest", 1, line_through(-4.0), 3.0), [])
        self.assertEqual(run.judge_code("nearest", 63, line_through(70.0), 3.0), [])

    def test_parse_known_output(self):
        figures, differences = run.parse(output(line_through(20.3)))
        self.assertEqual(figures["kept"], 20)
        self.assertAlmostEqual(differences[21], STEP_HZ * 0.7, places=3)

    def test_parse_missing_or_garbled_fails(self):
        text = output(line_through(20.3))
        with self.assertRaises(run.BenchError):
            run.parse(text.replace("kept = 20\n", ""))
        with self.assertRaises(run.BenchError):
            run.parse(text.replace("kept = 20", "kept = twenty"))
        with self.assertRaises(run.BenchError):
            run.parse(text.replace("use_diff 63 ", "use_diff 64 "))

    def test_sequence(self):
        case = run.Case("x", "logic", Path("p.par"), 20.3)
        figures, _ = run.parse(output(line_through(20.3)))
        self.assertEqual(run.judge_sequence(case, figures), [])
        late = dict(figures, done_ms=figures["short_ms"] + 0.05)
        self.assertNotEqual(run.judge_sequence(case, late), [])
        moved = dict(figures, trim_moves_after_short=1)
        self.assertNotEqual(run.judge_sequence(case, moved), [])
        early = dict(figures, init_ms=1.0)
        self.assertNotEqual(run.judge_sequence(case, early), [])
        self.assertEqual(run.judge_sequence(case, dict(figures, done=0)), ["done never rose"])

    def test_search_zeros_stand_beside_every_decision(self):
        zeros = run.search_zeros()
        self.assertEqual(len(zeros), len(set(zeros)))
        for code in run.DECISION_CODES:
            for steps in run.SIDE_STEPS:
                self.assertIn(code + steps, zeros)
                self.assertIn(code - steps, zeros)


if __name__ == "__main__":
    unittest.main()
