import tempfile
import unittest
from pathlib import Path

from scale_resistors import main, scale_text


class ScaleText(unittest.TestCase):
    def test_known_lengths(self):
        text = ("* 382 um\n"
                "xr_deg sp sn vss sky130_fd_pr__res_xhigh_po_0p35 l=382\n"
                "xr_tha vdd vth_a vss sky130_fd_pr__res_xhigh_po_0p69 l=270 mult=1\n"
                "xn_tail tp b vss vss sky130_fd_pr__nfet_01v8 w=100 l=10\n")
        scaled, count = scale_text(text, 0.9)
        self.assertEqual(count, 2)
        self.assertIn("sky130_fd_pr__res_xhigh_po_0p35 l=343.8\n", scaled)
        self.assertIn("sky130_fd_pr__res_xhigh_po_0p69 l=243 mult=1\n", scaled)
        self.assertIn("nfet_01v8 w=100 l=10\n", scaled)
        self.assertIn("* 382 um\n", scaled)

    def test_length_not_a_number(self):
        with self.assertRaises(ValueError):
            scale_text("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={lr}\n", 0.9)

    def test_length_missing(self):
        with self.assertRaises(ValueError):
            scale_text("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35\n+ l=382\n", 0.9)

    def test_cell_without_resistor(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "in"
            source.mkdir()
            (source / "cell.spice").write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n")
            with self.assertRaises(SystemExit):
                main(["0.9", str(source), str(Path(folder) / "out"), "cell"])


if __name__ == "__main__":
    unittest.main()
