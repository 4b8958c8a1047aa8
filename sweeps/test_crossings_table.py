import tempfile
import unittest
from pathlib import Path

from crossings_table import read_run, tables

SWING = """preamp_swing ss_cold_rc_low: swing_v=0.48622, swing_decay_err_pct=0.41927
row swing, met on the schematic: 0.486218 V (at least 0.4) at ss_cold_rc_low
row trim_sign, missed on the schematic: 0 (at least 1) at ss_cold_rc_low
Not a sign-off. Schematic of lade_preamp
"""


class CrossingsTable(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, log, cpu="12.5 0.5\n"):
        (self.path / f"{name}.log").write_text(log)
        (self.path / f"{name}.cpu").write_text(cpu)

    def test_known_rows(self):
        self.write("preamp_swing.ss_cold_rc_low", SWING, "Command exited with non-zero status 1\n12.5 0.5\n")
        bench, corner, rows, cpu = read_run(self.path / "preamp_swing.ss_cold_rc_low.log")
        self.assertEqual((bench, corner, cpu), ("preamp_swing", "ss_cold_rc_low", 13.0))
        self.assertEqual(rows, [("swing", "0.486218", "V", "at least 0.4", "met on the schematic"),
                                ("trim_sign", "0", "", "at least 1", "missed on the schematic")])
        text = tables(self.path)
        self.assertIn("| ss_cold_rc_low | swing | 0.486218 V | at least 0.4 | met on the schematic |", text)
        self.assertIn("| ss_cold_rc_low | trim_sign | 0 | at least 1 | missed on the schematic |", text)
        self.assertIn("| Bench | ss_cold_rc_low |\n|---|---|\n| preamp_swing | 13.0 |", text)

    def test_cpu_by_corner(self):
        self.write("trim.ff_hot", SWING.replace("ss_cold_rc_low", "ff_hot"), "31.0 0.0\n")
        self.write("trim.ss_cold_rc_low", SWING, "8.25 0.0\n")
        self.write("r8_trim.ff_hot", SWING.replace("ss_cold_rc_low", "ff_hot"), "29.9 0.0\n")
        text = tables(self.path)
        self.assertIn("| Bench | ss_cold_rc_low | ff_hot |", text)
        self.assertIn("| trim | 8.2 | 31.0 |\n| r8_trim |  | 29.9 |", text)

    def test_run_without_rows(self):
        self.write("gm_dc.ff_hot_rc_high", "SIGNOFF ERROR: ngspice failed\n")
        self.assertIn("| ff_hot_rc_high | gm_dc: no row printed | | | failed |", tables(self.path))

    def test_garbled_row(self):
        self.write("trim.ff_hot_rc_high", "row trim_up, met: 25.8 mV at ff_hot_rc_high\n")
        with self.assertRaises(ValueError):
            tables(self.path)

    def test_row_at_other_corner(self):
        self.write("trim.ff_hot_rc_high", "row trim_up, met on the schematic: 25.8 mV (at least 20) at tt\n")
        with self.assertRaises(ValueError):
            tables(self.path)

    def test_unknown_bench(self):
        self.write("channel.tt", SWING)
        with self.assertRaises(ValueError):
            tables(self.path)


if __name__ == "__main__":
    unittest.main()
