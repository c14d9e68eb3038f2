import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import link  # noqa: E402
import link_stimulus  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import pa_crossed  # noqa: E402

TWO_LEVELS = """
.subckt unit out base gnd
xq out base mid gnd npn13G2 Nx=1
xr mid gnd gnd rppd w=1u l=1u
.ends unit
.subckt pair a b gnd
xone a b gnd unit
xtwo b a
+ gnd unit
.ends pair
"""


class InstanceTest(unittest.TestCase):
    def test_nets_follow_ngspice_names(self):
        devices = dict(netlist.instances(TWO_LEVELS, "xtop n1 n2 0 pair"))
        self.assertEqual(devices["xtop.xone.xq"], ["n1", "n2", "xtop.xone.mid", "0"])
        self.assertEqual(devices["xtop.xtwo.xq"], ["n2", "n1", "xtop.xtwo.mid", "0"])

    def test_port_count_mismatch_fails(self):
        with self.assertRaises(ValueError):
            list(netlist.instances(TWO_LEVELS, "xtop n1 0 pair"))

    def test_read_op(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "op.txt"
            path.write_text("xtop.xone.mid = 1.250000e+00\nn1 = 2.5\ngarbage line\n")
            values = netlist.read_op(path)
        self.assertEqual(values, {"xtop.xone.mid": 1.25, "n1": 2.5})


class CarrierAverageTest(unittest.TestCase):
    def test_removes_carrier_and_keeps_level(self):
        t = np.arange(0, 200e-12, 0.1e-12)
        level = np.where(t < 100e-12, 0.8, 1.0)
        v = level + 0.05 * np.sin(2 * np.pi * link.CARRIER * t)
        grid, smooth = link.carrier_average(t, v)
        self.assertAlmostEqual(float(np.interp(80e-12, grid, smooth)), 0.8, delta=1e-3)
        self.assertAlmostEqual(float(np.interp(190e-12, grid, smooth)), 1.0, delta=1e-3)

    def test_crossing_order(self):
        t = np.linspace(0, 1, 101)
        v = np.where(t < 0.5, 0.0, 1.0)
        self.assertAlmostEqual(measure.crossing_time(t, v, 0.5, True), 0.495, delta=0.006)
        with self.assertRaises(measure.MeasureError):
            measure.crossing_time(t, v, 0.5, False)


class StimulusTest(unittest.TestCase):
    def test_bits_and_edges(self):
        points = link_stimulus.waveform([0, 3, 1])
        times = [time for time, _ in points]
        self.assertEqual(times, sorted(times))
        self.assertEqual(points[0][1], 0)
        self.assertEqual(points[-1][1], 1)
        rise = points[2][0] - points[1][0]
        self.assertAlmostEqual(rise * 0.6, 20e-12, delta=1e-15)

    def test_garbled_pattern_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "pattern.txt"
            path.write_text("0 1 4 2")
            with self.assertRaises(ValueError):
                link_stimulus.symbols(path)
            path.write_text("")
            with self.assertRaises(ValueError):
                link_stimulus.symbols(path)


if __name__ == "__main__":
    unittest.main()


import level_search  # noqa: E402
import top  # noqa: E402


class BitParamsTest(unittest.TestCase):
    def test_msb_and_lsb_in_place(self):
        self.assertEqual(top.bit_params("lbit", 20), ".param lbit4=1 lbit3=0 lbit2=1 lbit1=0 lbit0=0")
        self.assertEqual(top.bit_params("lbit", 1), ".param lbit4=0 lbit3=0 lbit2=0 lbit1=0 lbit0=1")

    def test_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            top.bit_params("lbit", 32)
        with self.assertRaises(ValueError):
            top.bit_params("lbit", -1)


class IncludesTest(unittest.TestCase):
    def test_listed_core_is_not_included_again(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = pathlib.Path(folder) / "cells.spice"
            cells.write_text(".subckt loira_txcore a b\n.ends\n.subckt loira_det a b\n.ends\n")
            text = top.includes("header.spice", cells)
        self.assertNotIn("cells/loira_txcore.spice", text)
        self.assertIn("cells/loira_top.spice", text)

    def test_unlisted_core_is_included(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = pathlib.Path(folder) / "cells.spice"
            cells.write_text(".subckt loira_txcore_extra a b\n.ends\n")
            text = top.includes("header.spice", cells)
        self.assertIn("cells/loira_txcore.spice", text)


class BiasCheckTest(unittest.TestCase):
    def test_zero_current_state_fails(self):
        with self.assertRaises(top.BenchError):
            top.check_bias(1e-4, "run")
        with self.assertRaises(top.BenchError):
            top.check_bias(float("nan"), "run")

    def test_running_state_passes(self):
        top.check_bias(0.05, "run")


class LevelSearchTest(unittest.TestCase):
    """The search against a plant whose span grows with the code."""

    def run_search(self, spans, reference):
        tried = []

        def detected(_header, _netlist, _folder, level):
            tried.append(level)
            return 0.5, 0.5 + spans[level], reference

        original = level_search.detected
        level_search.detected = detected
        try:
            return level_search.search("h", "n", "f"), tried
        finally:
            level_search.detected = original

    def test_lands_on_highest_code_below_reference(self):
        spans = [0.01 * 1.15 ** code for code in range(32)]
        (code, at_top, span), tried = self.run_search(spans, 0.077)
        self.assertEqual(code, 14)
        self.assertLessEqual(spans[14], 0.077)
        self.assertGreater(spans[15], 0.077)
        self.assertFalse(at_top)
        self.assertAlmostEqual(span, spans[14])
        # code 14 was a trial that held, so its span needs no further run
        self.assertEqual(tried, [16, 8, 12, 14, 15])

    def test_top_code_is_flagged(self):
        spans = [0.001 * (code + 1) for code in range(32)]
        (code, at_top, _), tried = self.run_search(spans, 1.0)
        self.assertEqual(code, 31)
        self.assertTrue(at_top)
        self.assertEqual(len(tried), 5)

    def test_every_code_too_high_lands_on_zero(self):
        spans = [1.0] * 32
        (code, at_top, _), tried = self.run_search(spans, 0.077)
        self.assertEqual(code, 0)
        self.assertFalse(at_top)
        self.assertEqual(tried, [16, 8, 4, 2, 1, 0])


import calibrate  # noqa: E402


class CrossedHeaderTest(unittest.TestCase):
    HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ff
.lib /kit/models/cornerRES.lib res_bcs
.lib /kit/models/cornerCAP.lib cap_bcs
.lib /kit/models/cornerHBT.lib hbt_bcs
.temp -40
"""

    def test_passives_turn_worst_case(self):
        lines = pa_crossed.crossed_header(self.HEADER).splitlines()
        self.assertEqual(lines[1], ".lib /kit/models/cornerRES.lib res_wcs")
        self.assertEqual(lines[2], ".lib /kit/models/cornerCAP.lib cap_wcs")

    def test_transistors_and_temperature_stay(self):
        lines = pa_crossed.crossed_header(self.HEADER).splitlines()
        self.assertEqual(lines[0], ".lib /kit/models/cornerMOSlv.lib mos_ff")
        self.assertEqual(lines[3], ".lib /kit/models/cornerHBT.lib hbt_bcs")
        self.assertEqual(lines[4], ".temp -40")


class CalibrateRecordTest(unittest.TestCase):
    def test_code_reads_msb_first(self):
        columns = [np.array([0.0, 1.2]), np.array([0.0, 0.0]), np.array([1.2, 1.2]),
                   np.array([0.0, 0.0]), np.array([1.2, 0.0])]
        self.assertEqual(calibrate.code_at_end(columns, 1.2), 20)
        self.assertEqual(calibrate.code_at_end(columns[::-1], 1.2), 5)

    def test_falling_edges_only(self):
        t = np.arange(8.0)
        control = np.array([0, 1.2, 1.2, 0, 0, 1.2, 0, 0])
        self.assertEqual(list(calibrate.falling_edges(t, control, 1.2)), [3.0, 6.0])
