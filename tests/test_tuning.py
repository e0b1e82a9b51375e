# ----------------------------------------------------------------------------
# test_tuning.py   tests of band edges and overlap
# ----------------------------------------------------------------------------

import math
import unittest

from vco24meas.tuning import band_edges

LOW = [23.50e9, 23.71e9, 23.90e9, 24.05e9, 24.20e9]
HIGH = [23.98e9, 24.30e9, 24.55e9, 24.74e9, 24.91e9]


class BandEdges(unittest.TestCase):

    def check(self, edges, f_low, f_high, overlap):
        self.assertAlmostEqual(edges["f_low"], f_low, delta=1.0)
        self.assertAlmostEqual(edges["f_high"], f_high, delta=1.0)
        self.assertAlmostEqual(edges["overlap"], overlap, delta=1.0)

    def test_overlapping_bands(self):
        self.check(band_edges(LOW, HIGH), 23.50e9, 24.91e9, 0.22e9)

    def test_sweep_direction(self):
        # Frequency falls with vtune in one band and rises in the other.
        self.check(band_edges(LOW[::-1], HIGH), 23.50e9, 24.91e9, 0.22e9)
        self.check(band_edges(LOW, HIGH[::-1]), 23.50e9, 24.91e9, 0.22e9)
        self.check(band_edges([24.05e9, 23.5e9, 24.2e9], [24.9e9, 23.98e9, 24.3e9]),
                   23.50e9, 24.90e9, 0.22e9)

    def test_gap(self):
        self.check(band_edges([23.6e9, 23.9e9], [24.0e9, 24.6e9]), 23.6e9, 24.6e9, -0.1e9)

    def test_swapped_bands_fail(self):
        with self.assertRaises(ValueError):
            band_edges(HIGH, LOW)

    def test_bad_input_fails(self):
        for label, (low, high) in {
            "empty low":  ([], HIGH),
            "empty high": (LOW, []),
            "nan":        (LOW[:2] + [math.nan], HIGH),
            "text":       (LOW, ["fast"]),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    band_edges(low, high)


if __name__ == "__main__":
    unittest.main()
