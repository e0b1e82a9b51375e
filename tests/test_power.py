# ----------------------------------------------------------------------------
# test_power.py   tests of the tone power measurement
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

from vco24meas.power import tone_dbm

F0 = 24.0e9


def simulator_grid(stop, step=0.25e-12, seed=11):
    """Time points with steps spread over half to one and a half of step."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step,
                                                int(stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


class ToneDbm(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.t = t = simulator_grid(20e-9)
        # 0.5 V at f0 with an offset, a second harmonic and a tone 1 GHz away
        cls.v = (0.1 + 0.5 * np.sin(2 * np.pi * F0 * t + 0.7)
                 + 0.2 * np.sin(2 * np.pi * 2 * F0 * t)
                 + 0.05 * np.cos(2 * np.pi * (F0 + 1e9) * t))

    def test_known_tone(self):
        # 0.5^2 / (2 * 100) = 1.25 mW
        expected = 10 * math.log10(1.25)
        self.assertAlmostEqual(tone_dbm(self.t, self.v, F0, 10e-9, 20e-9), expected, delta=0.01)

    def test_part_period_dropped(self):
        # Spans of 240.5 and 3.5 periods, without the tone near f0
        expected = 10 * math.log10(1.25)
        near = 0.05 * np.cos(2 * np.pi * (F0 + 1e9) * self.t)
        self.assertAlmostEqual(tone_dbm(self.t, self.v, F0, 9.9792e-9, 20e-9), expected,
                               delta=0.01)
        self.assertAlmostEqual(tone_dbm(self.t, self.v - near, F0, 10e-9, 10e-9 + 3.5 / F0),
                               expected, delta=0.01)

    def test_load(self):
        # Same voltage into 50 ohm is twice the power.
        expected = 10 * math.log10(2.5)
        self.assertAlmostEqual(tone_dbm(self.t, self.v, F0, 10e-9, 20e-9, load=50.0),
                               expected, delta=0.01)

    def test_other_tone(self):
        # 0.05^2 / 200 = 12.5 uW
        self.assertAlmostEqual(tone_dbm(self.t, self.v, F0 + 1e9, 10e-9, 20e-9),
                               10 * math.log10(0.0125), delta=0.05)

    def test_bad_input_fails(self):
        for label, args in {
            "past the record":  (self.t, self.v, F0, 10e-9, 21e-9),
            "before record":    (self.t, self.v, F0, -1e-9, 5e-9),
            "reversed span":    (self.t, self.v, F0, 20e-9, 10e-9),
            "under one period": (self.t, self.v, F0, 10e-9, 10.03e-9),
            "zero frequency":   (self.t, self.v, 0.0, 10e-9, 20e-9),
            "zero load":        (self.t, self.v, F0, 10e-9, 20e-9, 0.0),
            "nan sample":       (self.t, np.where(self.t > 15e-9, math.nan, self.v),
                                 F0, 10e-9, 20e-9),
            "coarse grid":      (self.t[::40], self.v[::40], F0, 10e-9, 20e-9),
            "flat":             (self.t, np.zeros(self.t.size), F0, 10e-9, 20e-9),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    tone_dbm(*args)


if __name__ == "__main__":
    unittest.main()
