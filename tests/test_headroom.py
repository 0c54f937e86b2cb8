#==============================================================================
# test_headroom.py
# Tests of the hierarchy walk and saturation margins
#==============================================================================

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import headroom
import netlist
import trim_search as search

NETLIST = """
* two levels
.subckt leaf a b
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 $ comment m=2
xm2 a b
+ 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xr1 a b 0 sky130_fd_pr__res_high_po w=1.41 l=88
.ends leaf
.subckt top p q
xone p q leaf
xtwo q p leaf
.ends top
"""


class Hierarchy(unittest.TestCase):

    def test_paths_and_polarity(self):
        found = netlist.transistors(NETLIST, "top", "xdut")
        self.assertEqual([path for path, _, _ in found], [
            "m.xdut.xone.xm1.msky130_fd_pr__nfet_01v8",
            "m.xdut.xone.xm2.msky130_fd_pr__pfet_01v8_lvt",
            "m.xdut.xtwo.xm1.msky130_fd_pr__nfet_01v8",
            "m.xdut.xtwo.xm2.msky130_fd_pr__pfet_01v8_lvt",
        ])
        self.assertEqual([polarity for _, polarity, _ in found], ["n", "p", "n", "p"])

    def test_nets_follow_ports(self):
        found = netlist.transistors(NETLIST, "top", "xdut", with_nets=True)
        self.assertEqual(found[0][3], ("p", "q", "0"))
        self.assertEqual(found[2][3], ("q", "p", "0"))

    def test_series_stack_inner_members(self):
        text = """
.subckt stack VDD OUT BIAS
xm1 mid1 BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xm2 mid2 BIAS mid1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xm3 OUT BIAS mid2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xc1 OUT OTHER mid2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
.ends stack
"""
        found = netlist.transistors(text, "stack", "xdut", with_nets=True)
        inner = netlist.stacked(found)
        self.assertEqual(inner, {"m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt",
                                 "m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt"})

    def test_missing_top_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.transistors(NETLIST, "nothere", "xdut")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.subcircuits(".subckt open a\nxm1 a a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n")


class Margins(unittest.TestCase):

    def test_known_margins(self):
        self.assertAlmostEqual(headroom.margin(0.30, 0.10), 0.20)
        self.assertAlmostEqual(headroom.margin(0.05, 0.10), -0.05)

    def test_swapped_device_uses_magnitude(self):
        self.assertAlmostEqual(headroom.margin(-0.30, 0.10), 0.20)

    def test_negative_vdsat_fails(self):
        with self.assertRaises(search.MeasureError):
            headroom.margin(0.3, -0.1)

    def test_sorted_worst_first_either_order(self):
        devices = [("m.a.xm1.mx", "n", "x"), ("m.a.xm2.mx", "n", "x")]
        low_first = "@m.a.xm1.mx[vds] = 0.2\n@m.a.xm1.mx[vdsat] = 0.15\n@m.a.xm1.mx[id] = 1e-6\n" \
                    "@m.a.xm2.mx[vds] = 0.5\n@m.a.xm2.mx[vdsat] = 0.1\n@m.a.xm2.mx[id] = 1e-6\n"
        high_first = low_first.replace("xm1", "xm3").replace("xm2", "xm1").replace("xm3", "xm2")
        for text, worst in ((low_first, "m.a.xm1.mx"), (high_first, "m.a.xm2.mx")):
            rows = headroom.margins(devices, text)
            self.assertEqual(rows[0]["device"], worst)
            self.assertAlmostEqual(headroom.worst_margin(rows), 0.05)

    def test_stack_and_off_not_judged(self):
        devices = [("m.a.xs.mx", "n", "x"), ("m.a.xo.mx", "n", "x"), ("m.a.xm.mx", "n", "x")]
        text = "@m.a.xs.mx[vds] = 0.05\n@m.a.xs.mx[vdsat] = 0.2\n@m.a.xs.mx[id] = 1e-7\n" \
               "@m.a.xo.mx[vds] = 0.05\n@m.a.xo.mx[vdsat] = 0.2\n@m.a.xo.mx[id] = 1e-12\n" \
               "@m.a.xm.mx[vds] = 0.4\n@m.a.xm.mx[vdsat] = 0.1\n@m.a.xm.mx[id] = 1e-7\n"
        rows = headroom.margins(devices, text, {"m.a.xs.mx"})
        self.assertAlmostEqual(headroom.worst_margin(rows), 0.3)
        self.assertEqual({row["device"]: row["role"] for row in rows},
                         {"m.a.xs.mx": "stack", "m.a.xo.mx": "off", "m.a.xm.mx": ""})

    def test_switch_not_judged(self):
        devices = [("m.a.xs.mx", "n", "x"), ("m.a.xm.mx", "n", "x")]
        text = "@m.a.xs.mx[vds] = 0.001\n@m.a.xs.mx[vdsat] = 0.2\n@m.a.xs.mx[id] = 1e-6\n" \
               "@m.a.xm.mx[vds] = 0.4\n@m.a.xm.mx[vdsat] = 0.1\n@m.a.xm.mx[id] = 1e-6\n"
        self.assertAlmostEqual(headroom.worst_margin(headroom.margins(devices, text)), 0.3)

    def test_missing_value_fails(self):
        devices = [("m.a.xm1.mx", "n", "x")]
        with self.assertRaises(search.MeasureError):
            headroom.margins(devices, "@m.a.xm1.mx[vds] = 0.2\n@m.a.xm1.mx[id] = 1e-6\n")


RECORD = """# corner ff_highrc_hot, VDD 1.98 V, 85 C, VREF 601.78 mV
# device                           model                             VDS   VDSsat     ID nA   margin
# xstart.xmrep1                    sky130_fd_pr__pfet_01v8_lvt     0.010    0.100      50.0   -0.090  stack
# xamp.xmk21                       sky130_fd_pr__pfet_01v8         0.158    0.070     216.0    0.088
# xcore.xm1_1                      sky130_fd_pr__pfet_01v8_lvt     0.380    0.174     300.0    0.206
worst_margin_v = 0.0880
vref_mv = 601.780
"""


def record(device, margin_mv, condition="tt, VDD 1.8 V, 27 C, VREF 603.00 mV"):
    return (f"# corner {condition}\n"
            f"# {device:32s} {'sky130_fd_pr__nfet_01v8':28s}    0.300    0.050     100.0 {margin_mv / 1e3:8.3f}\n"
            f"worst_margin_v = {margin_mv / 1e3:.4f}\n")


class Summary(unittest.TestCase):

    def test_known_record(self):
        found = headroom.read_record(RECORD, "ff_highrc_hot")
        self.assertEqual(found["device"], "xamp.xmk21")
        self.assertAlmostEqual(found["margin"], 0.088)
        self.assertTrue(found["condition"].startswith("ff_highrc_hot, VDD 1.98 V"))

    def test_worst_point_first_either_order(self):
        low = headroom.read_record(record("xamp.xmm21", 72.0), "ss_lowrc_cold")
        high = headroom.read_record(record("xamp.xmn1", 114.3), "ff_hot")
        for records in ([low, high], [high, low]):
            lines, passed = headroom.summary(records)
            self.assertTrue(lines[1].startswith("ss_lowrc_cold"))
            self.assertIn("worst_margin_v = 0.0720", lines)
            self.assertTrue(passed)

    def test_thin_margin_fails(self):
        thin = headroom.read_record(record("xamp.xmk11", 11.0), "ff_highrc_hot")
        wide = headroom.read_record(record("xamp.xmn1", 114.3), "ff_hot")
        for records in ([thin, wide], [wide, thin]):
            lines, passed = headroom.summary(records)
            self.assertFalse(passed)
            self.assertIn("MISSED", lines[-1])

    def test_limit_is_50_mv(self):
        self.assertTrue(headroom.summary([headroom.read_record(record("xm", 50.0), "a")])[1])
        self.assertFalse(headroom.summary([headroom.read_record(record("xm", 49.0), "a")])[1])

    def test_missing_worst_line_fails(self):
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("worst_margin_v = 0.0880\n", ""), "x")

    def test_garbled_row_fails(self):
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("0.088\n", "0.O88\n"), "x")
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("-0.090  stack", "-0.090  maybe"), "x")

    def test_nan_margin_fails(self):
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("    0.088\n", "      nan\n"), "x")
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("worst_margin_v = 0.0880", "worst_margin_v = nan"), "x")

    def test_rows_disagreeing_with_worst_fail(self):
        with self.assertRaises(search.MeasureError):
            headroom.read_record(RECORD.replace("worst_margin_v = 0.0880", "worst_margin_v = 0.2060"), "x")

    def test_empty_input_fails(self):
        with self.assertRaises(search.MeasureError):
            headroom.read_record("", "x")
        with self.assertRaises(search.MeasureError):
            headroom.summary([])

    def test_missing_file_fails(self):
        self.assertEqual(headroom.summarise([str(ROOT / "build" / "no_such_point" / "command.log")]), 1)


if __name__ == "__main__":
    unittest.main()
