# ----------------------------------------------------------------------------
# test_stress.py   tests of the peak device voltage
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

from vco24meas.stress import peak_voltage


class PeakVoltage(unittest.TestCase):

    def test_largest_in_both_orders(self):
        q1 = np.array([0.2, 1.31, 0.9, 1.28])
        q2 = np.array([1.1, 0.4, 1.47, 0.3])
        self.assertEqual(peak_voltage({"q1": q1, "q2": q2}), ("q2", 1.47))
        self.assertEqual(peak_voltage({"q2": q2, "q1": q1}), ("q2", 1.47))
        self.assertEqual(peak_voltage({"q1": q2, "q2": q1}), ("q1", 1.47))

    def test_signed_peak(self):
        # A large negative swing is not a peak.
        traces = {"q3": np.array([-2.5, 0.5]), "q4": np.array([0.2, 0.8])}
        self.assertEqual(peak_voltage(traces), ("q4", 0.8))

    def test_bad_input_fails(self):
        for label, traces in {
            "no traces":   {},
            "empty trace": {"q1": np.array([1.0]), "q2": np.array([])},
            "nan trace":   {"q1": np.array([1.0, math.nan])},
            "text trace":  {"q1": ["high"]},
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    peak_voltage(traces)


if __name__ == "__main__":
    unittest.main()
