"""Known answers and bad inputs for the residual attempts' summary."""

import tempfile
import unittest
from pathlib import Path

import residual_attempts


class Summary(unittest.TestCase):
    def test_worst_and_count_in_either_order(self):
        rows = [("tt", "tt_sample_1", 0.4), ("tt", "tt_sample_2", 1.3), ("tt", "tt_sample_3", 1.1)]
        for order in (rows, rows[::-1]):
            table = residual_attempts.summary(order)
            self.assertEqual(table["tt"][:2], (1.3, "tt_sample_2"))
            self.assertEqual(table["tt"][2], 2)

    def test_corners_apart(self):
        table = residual_attempts.summary([("tt", "a", 0.2), ("ff_hot", "b", 0.9)])
        self.assertEqual(table["tt"], (0.2, "a", 0))
        self.assertEqual(table["ff_hot"], (0.9, "b", 0))

    def test_sample_folders(self):
        with tempfile.TemporaryDirectory() as root:
            for name in ("ss_cold_sample_2", "tt_sample_1"):
                (Path(root) / name).mkdir()
                (Path(root) / name / "model.par").write_text("gain 100\n")
            found = residual_attempts.samples(root)
            self.assertEqual([(corner, folder.name) for corner, folder in found],
                             [("ss_cold", "ss_cold_sample_2"), ("tt", "tt_sample_1")])

    def test_missing_or_unknown_folders_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ValueError):
                residual_attempts.samples(root)
            (Path(root) / "nokit_sample_1").mkdir()
            (Path(root) / "nokit_sample_1" / "model.par").write_text("gain 100\n")
            with self.assertRaises(ValueError):
                residual_attempts.samples(root)


if __name__ == "__main__":
    unittest.main()
