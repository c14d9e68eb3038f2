import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CARRIER = 140e9


def carrier_record(amplitude, cycles=30, offset=0.1, step=0.15e-12):
    t = np.arange(0, cycles / CARRIER, step)
    v = (offset + amplitude * np.sin(2 * math.pi * CARRIER * t + 0.4)
         + 0.3 * amplitude * np.sin(2 * math.pi * 2 * CARRIER * t))
    return t, v


class FourierTest(unittest.TestCase):
    def test_amplitude_of_known_tone(self):
        t, v = carrier_record(0.3)
        self.assertAlmostEqual(measure.fourier_amplitude(t, v, CARRIER, 20), 0.3, delta=0.003)

    def test_harmonic_is_kept_apart(self):
        t, v = carrier_record(0.3)
        self.assertAlmostEqual(measure.fourier_amplitude(t, v, 2 * CARRIER, 20), 0.09, delta=0.002)

    def test_power_of_zero_dbm(self):
        self.assertAlmostEqual(measure.power_dbm(math.sqrt(0.1)), 0.0, places=6)
        self.assertAlmostEqual(measure.power_dbm(2 * math.sqrt(0.1)), 6.0206, places=3)

    def test_too_few_cycles_fails(self):
        t, v = carrier_record(0.3, cycles=10)
        with self.assertRaises(measure.MeasureError):
            measure.fourier_amplitude(t, v, CARRIER, 20)

    def test_garbled_record_fails(self):
        t, v = carrier_record(0.3)
        v[100] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.fourier_amplitude(t, v, CARRIER, 20)
        with self.assertRaises(measure.MeasureError):
            measure.fourier_amplitude(t[:-1], v, CARRIER, 20)


class SettlingTest(unittest.TestCase):
    """The remainder of an exponential approach from three window means."""

    def test_exponential_remainder(self):
        final, step, factor = 1.0, -0.2, 0.5
        first, middle, last = (final + step * factor ** k for k in range(3))
        self.assertAlmostEqual(measure.settling_remainder(first, middle, last), final - last)

    def test_settled_record_leaves_nothing(self):
        self.assertEqual(measure.settling_remainder(0.8, 0.8, 0.8), 0.0)

    def test_drift_is_not_taken_as_settled(self):
        # steps that do not shrink give three more of the last step
        self.assertAlmostEqual(measure.settling_remainder(0.80, 0.81, 0.82), 0.03)


class MuTest(unittest.TestCase):
    # worked by hand: delta = -0.1, |s22 - s11* delta| = 0.25, |s12 s21| = 0.2
    def test_known_two_port(self):
        mu = measure.mu_factor([0.5], [0.1], [2.0], [0.2])
        self.assertAlmostEqual(mu[0], 0.75 / 0.45, places=6)

    def test_ports_swapped_differ(self):
        mu = measure.mu_factor([0.2], [0.1], [2.0], [0.5])
        self.assertAlmostEqual(mu[0], 0.96 / 0.72, places=6)

    def test_unstable_two_port_below_one(self):
        mu = measure.mu_factor([0.5], [0.4], [3.0], [0.5])
        self.assertLess(mu[0], 1)

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.mu_factor([0.5, 0.4], [0.1], [2.0], [0.2])


class RiseTest(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 200e-12, 20001)
        self.tau = 10e-12
        self.edge = 1 - np.exp(-np.clip(self.t - 50e-12, 0, None) / self.tau)

    def test_exponential_rise(self):
        rise = measure.rise_time(self.t, 0.2 + 0.3 * self.edge, 0.2, 0.5)
        self.assertAlmostEqual(rise, self.tau * math.log(9), delta=0.05e-12)

    def test_falling_step(self):
        fall = measure.rise_time(self.t, 0.5 - 0.3 * self.edge, 0.5, 0.2)
        self.assertAlmostEqual(fall, self.tau * math.log(9), delta=0.05e-12)

    def test_wrong_direction_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.rise_time(self.t, 0.5 - 0.3 * self.edge, 0.2, 0.5)

    def test_residue(self):
        self.assertAlmostEqual(measure.residue_db(0.2, 0.02), 20 * math.log10(20), places=6)
        with self.assertRaises(measure.MeasureError):
            measure.residue_db(0.2, 0.0)


class LawTest(unittest.TestCase):
    def test_expansion_is_positive(self):
        powers = np.array([1.0, 2.0, 4.0, 8.0])
        deltas = 3.0 * powers * (1 + 0.01 * powers)
        expected = 10 * math.log10(1.08 / 1.01)
        self.assertAlmostEqual(measure.law_error_db(powers, deltas), expected, places=9)

    def test_compression_is_negative_in_either_order(self):
        powers = np.array([8.0, 1.0, 4.0, 2.0])
        deltas = 3.0 * powers * (1 - 0.02 * powers)
        expected = 10 * math.log10(0.84 / 0.98)
        self.assertAlmostEqual(measure.law_error_db(powers, deltas), expected, places=9)
        self.assertAlmostEqual(measure.law_error_db(powers[::-1], deltas[::-1]), expected, places=9)

    def test_exact_square_law(self):
        powers = np.array([0.5, 1.0, 3.0])
        self.assertAlmostEqual(measure.law_error_db(powers, 2 * powers), 0.0, places=12)

    def test_missing_output_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.law_error_db([1.0, 2.0], [0.0, 2.0])
        with self.assertRaises(measure.MeasureError):
            measure.law_error_db([1.0, 2.0], [1.0])


class EyeTest(unittest.TestCase):
    def test_worst_pair_found_in_both_orders(self):
        levels = np.array([0, 1, 2, 3, 0, 1, 2, 3])
        samples = np.array([0.50, 0.60, 0.70, 0.80, 0.52, 0.57, 0.71, 0.79])
        opening, pair = measure.step_min(levels, samples)
        self.assertAlmostEqual(opening, 0.05, places=9)
        self.assertEqual(pair, 0)
        opening, pair = measure.step_min(levels[::-1], samples[::-1])
        self.assertAlmostEqual(opening, 0.05, places=9)

    def test_upper_pair_worst(self):
        levels = np.array([3, 2, 1, 0, 3, 2])
        samples = np.array([0.80, 0.78, 0.60, 0.50, 0.82, 0.70])
        opening, pair = measure.step_min(levels, samples)
        self.assertAlmostEqual(opening, 0.02, places=9)
        self.assertEqual(pair, 2)

    def test_closed_eye_is_negative(self):
        opening, _ = measure.step_min([0, 1, 2, 3], [0.5, 0.49, 0.7, 0.8])
        self.assertLess(opening, 0)

    def test_missing_level_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_min([0, 1, 3], [0.5, 0.6, 0.8])

    def test_ripple_closes_the_eye(self):
        # worked by hand: level 1's lowest 0.57 against level 0's highest 0.53
        levels = [0, 1, 2, 3, 1, 0]
        lows = [0.49, 0.58, 0.70, 0.80, 0.57, 0.50]
        highs = [0.51, 0.62, 0.74, 0.84, 0.61, 0.53]
        opening, pair = measure.step_min(levels, lows, highs)
        self.assertAlmostEqual(opening, 0.04, places=9)
        self.assertEqual(pair, 0)
        opening, _ = measure.step_min(levels[::-1], lows[::-1], highs[::-1])
        self.assertAlmostEqual(opening, 0.04, places=9)

    def test_swapped_envelopes_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.step_min([0, 1, 2, 3], [0.51, 0.6, 0.7, 0.8], [0.49, 0.6, 0.7, 0.8])


class ExtremesTest(unittest.TestCase):
    def test_ripple_around_centres(self):
        t = np.arange(0, 100e-12, 0.05e-12)
        v = 0.5 + 0.01 * np.sin(2 * math.pi * CARRIER * t) + np.where(t > 50e-12, 0.2, 0.0)
        lows, highs = measure.extremes_around(t, v, [25e-12, 75e-12], 1 / CARRIER)
        self.assertAlmostEqual(lows[0], 0.49, delta=2e-4)
        self.assertAlmostEqual(highs[0], 0.51, delta=2e-4)
        self.assertAlmostEqual(lows[1], 0.69, delta=2e-4)
        self.assertAlmostEqual(highs[1], 0.71, delta=2e-4)

    def test_window_outside_record_fails(self):
        t = np.linspace(0, 1e-10, 101)
        with self.assertRaises(measure.MeasureError):
            measure.extremes_around(t, np.zeros_like(t), [1e-12], 1 / CARRIER)


class SpacingTest(unittest.TestCase):
    def test_equal_steps(self):
        self.assertAlmostEqual(measure.spacing_ratio([0, 1, 2, 3]), 1.0)

    def test_short_step_in_either_place(self):
        self.assertAlmostEqual(measure.spacing_ratio([0, 0.8, 2, 3]), 0.8)
        self.assertAlmostEqual(measure.spacing_ratio([0, 1.2, 2, 3]), 0.8)
        self.assertAlmostEqual(measure.spacing_ratio([0.3, 1.3, 2.3, 2.7]), 0.4 / (2.4 / 3))

    def test_inverted_levels_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.spacing_ratio([3, 2, 1, 0])


class WrdataTest(unittest.TestCase):
    def test_reads_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "a.txt"
            path.write_text(" 0 1 0 5\n 1 2 1 6\n")
            t, a, b = measure.read_wrdata(path, 2)
            self.assertEqual(list(a), [1, 2])
            self.assertEqual(list(b), [5, 6])

    def test_missing_and_garbled_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "a.txt"
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, 1)
            path.write_text(" 0 1\n 1 x\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, 1)
            path.write_text(" 0 1 0\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_wrdata(path, 1)


if __name__ == "__main__":
    unittest.main()
