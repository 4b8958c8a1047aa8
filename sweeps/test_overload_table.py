import tempfile
import unittest
from pathlib import Path

from overload_table import read_figures, table

LOG = """rest                =  8.998665e-01
overload_pos_x_move_mv = 12.3127
overload_pos_x_drift_mv = -0.196
overload_pos_out_after_v = -0.02
overload_pos_band_returned = 1
overload_pos_band_ms = 0.00459622
overload_pos_settle_returned = 1
overload_pos_settle_ms = 1255.6
overload_pos_end_mv = 0.055675
overload_pos_slope_mv_per_s = -0.50125
overload_neg_x_move_mv = 11.784
overload_neg_x_drift_mv = 5.27
overload_neg_out_after_v = -0.78
overload_neg_band_returned = 1
overload_neg_band_ms = 1865.7
overload_neg_settle_returned = 0
overload_neg_end_mv = -251.56
overload_neg_slope_mv_per_s = 123.89
"""


class OverloadTable(unittest.TestCase):
    def test_known_figures(self):
        figures = read_figures(LOG)
        self.assertEqual(figures["pos"]["settle_ms"], 1255.6)
        self.assertNotIn("settle_ms", figures["neg"])
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "overload.tt" / "spec" / "overload" / "tt"
            run.mkdir(parents=True)
            (run / "run.log").write_text(LOG)
            (Path(folder) / "overload.tt.cpu").write_text("40.2 0.8\n")
            text = table(folder)
        self.assertIn("| tt | +20 mV | 12.3 | -0.196 | -0.020 | 0.004596 | 1256 | +0.0557 | -0.501 | 41 |", text)
        self.assertIn("| tt | -20 mV | 11.8 | +5.27 | -0.780 | 1866 | not within 10 s | -252 | +124 | 41 |", text)
        self.assertIn("| ss_cold | | not run | | | | | | | |", text)

    def test_recovery_time_missing(self):
        with self.assertRaises(ValueError):
            read_figures(LOG.replace("overload_pos_settle_ms = 1255.6\n", ""))

    def test_garbled_value(self):
        with self.assertRaises(ValueError):
            read_figures(LOG.replace("overload_neg_end_mv = -251.56", "overload_neg_end_mv = nan mV"))


if __name__ == "__main__":
    unittest.main()
