#==============================================================================
# test_loop.py
# Tests of the loop bench's VG cut and figure reading
#==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop

SCHEMATIC = """
.subckt bandgap_core VDD VSS EN VG VC INP INN IOUT VX
xm1 d1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=20
.ends bandgap_core
.subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
xcore  VDD VSS EN VG VC INP INN VREF VX bandgap_core
xamp   VDD VSS EN INP INN VG VBP VCP VCN error_amp
xstart VDD VSS EN VG VX VBP startup
.ends teal_anchor
"""

FLAT = """
* extracted
.subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
X0 d1 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=20
X1 VG VCP po VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=4 l=4
X2 VG VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
C0 VG VDD 2.1f
X3 d2 VG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=8 l=20
.ends teal_anchor
"""


def split_lines(text):
    body = text.split(f".subckt {loop.SPLIT}", 1)[1]
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line and not line.startswith(".")}


#------------------------------------------------------------------------------
# Cut at VG
#------------------------------------------------------------------------------

class SplitTest(unittest.TestCase):

    def test_schematic_core_instance_takes_core_side(self):
        text = loop.split_top(SCHEMATIC)
        lines = split_lines(text)
        self.assertEqual(lines["xcore"][4], loop.CORE_SIDE)
        self.assertEqual(lines["xamp"][6], loop.AMP_SIDE)
        self.assertEqual(lines["xstart"][4], loop.AMP_SIDE)
        self.assertIn(f".subckt {loop.SPLIT} VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF "
                      f"{loop.AMP_SIDE} {loop.CORE_SIDE}", text)

    def test_original_top_is_kept(self):
        text = loop.split_top(SCHEMATIC)
        self.assertIn("xcore  VDD VSS EN VG VC INP INN VREF VX bandgap_core", text)

    def test_flat_gates_take_core_side_and_drains_stay(self):
        lines = split_lines(loop.split_top(FLAT))
        self.assertEqual(lines["X0"][2], loop.CORE_SIDE)
        self.assertEqual(lines["X3"][2], loop.CORE_SIDE)
        self.assertEqual(lines["X1"][1], loop.AMP_SIDE)
        self.assertEqual(lines["X2"][1], loop.AMP_SIDE)
        self.assertEqual(lines["C0"][1], loop.AMP_SIDE)
        self.assertIn("w=8", lines["X0"])

    def test_no_core_side_fails(self):
        text = FLAT.replace("d1 VG VDD", "d1 VB VDD").replace("d2 VG VDD", "d2 VB VDD")
        with self.assertRaises(loop.LoopError):
            loop.split_top(text)

    def test_no_amplifier_side_fails(self):
        text = SCHEMATIC.replace("INN VG VBP", "INN VGX VBP").replace("EN VG VX", "EN VGX VX")
        with self.assertRaises(loop.LoopError):
            loop.split_top(text)

    def test_missing_top_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.split_top(SCHEMATIC.replace("teal_anchor", "other_top"))

    def test_top_schematic_added_for_leaves(self):
        leaves = SCHEMATIC.split(".subckt teal_anchor", 1)[0]
        text = loop.cells_with_top(leaves)
        self.assertIn("xcore", text)
        self.assertNotIn(".include", text.split(".ends bandgap_core", 1)[1])
        self.assertEqual(loop.cells_with_top(SCHEMATIC), SCHEMATIC)

    def test_vg_port_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.split_top(SCHEMATIC.replace("TRIM3 VREF\n", "TRIM3 VREF VG\n"))


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

class FigureTest(unittest.TestCase):

    OUTPUT = "Circuit: loop bench\nphase_margin_deg = 6.072550e+01\nugf_khz = 1.871300e+02\nloop_gain_db = 7.551400e+01\n"

    def test_known_figures(self):
        figures = loop.read_figures(self.OUTPUT)
        self.assertAlmostEqual(figures["phase_margin_deg"], 60.7255)
        self.assertAlmostEqual(figures["ugf_khz"], 187.13)
        self.assertAlmostEqual(figures["loop_gain_db"], 75.514)

    def test_missing_figure_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_figures(self.OUTPUT.replace("ugf_khz", "loop_ugf"))

    def test_repeated_figure_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_figures(self.OUTPUT + "phase_margin_deg = 3.0e+01\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_figures(self.OUTPUT.replace("6.072550e+01", "6.07x"))

    def test_not_finite_fails(self):
        with self.assertRaises(loop.LoopError):
            loop.read_figures(self.OUTPUT.replace("7.551400e+01", "nan"))


if __name__ == "__main__":
    unittest.main()
