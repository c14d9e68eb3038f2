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
