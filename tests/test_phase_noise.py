# ----------------------------------------------------------------------------
# test_phase_noise.py   tests of the phase noise estimate
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

from vco24meas.phase_noise import colpitts_pn_dbc, fundamental_amplitude

F0 = 24.0e9


class ColpittsPhaseNoise(unittest.TestCase):

    def test_worked_example(self):
        # By hand:
        #   c1/c2 + 1              = 1.38 / 0.55 + 1        = 3.50909
        #   c1^2 (c1/c2 + 1)^2     = (4.84255e-12)^2        = 2.34502e-23 F^2
        #   2 in2 / v01^2          = 9.6e-21 / 0.0169       = 5.68047e-19 A^2/(Hz V^2)
        #   (2 pi 1 MHz)^2         =                          3.94784e13 1/s^2
        #   S = 5.68047e-19 / 2.34502e-23 / 3.94784e13      = 6.13589e-10 1/Hz
        #   L = 10 log10(S / 2)    = 10 log10(3.06794e-10)  = -95.131 dBc/Hz
        pn = colpitts_pn_dbc(4.8e-21, 0.13, 1.38e-12, 0.55e-12)
        self.assertAlmostEqual(pn, -95.131, delta=0.05)
        self.assertAlmostEqual(colpitts_pn_dbc(4.8e-21, 0.13, 1.38e-12, 0.55e-12, 1e6), pn)

    def test_scaling(self):
        reference = colpitts_pn_dbc(4.8e-21, 0.13, 1.38e-12, 0.55e-12)
        for label, value, change in (
                ("double noise",     colpitts_pn_dbc(9.6e-21, 0.13, 1.38e-12, 0.55e-12), 3.0103),
                ("double swing",     colpitts_pn_dbc(4.8e-21, 0.26, 1.38e-12, 0.55e-12), -6.0206),
                ("tenfold offset",   colpitts_pn_dbc(4.8e-21, 0.13, 1.38e-12, 0.55e-12, 1e7), -20.0),
                ("c1 equal to c2",   colpitts_pn_dbc(4.8e-21, 0.13, 0.55e-12, 0.55e-12),
                 20 * math.log10(1.38 * 3.50909 / (0.55 * 2)))):
            with self.subTest(label):
                self.assertAlmostEqual(value - reference, change, delta=0.001)

    def test_bad_input_fails(self):
        good = [4.8e-21, 0.13, 1.38e-12, 0.55e-12, 1e6]
        for index in range(5):
            for bad in (0.0, -1.0, math.nan, "x"):
                args = list(good)
                args[index] = bad
                with self.subTest(index=index, value=bad):
                    with self.assertRaises(ValueError):
                        colpitts_pn_dbc(*args)


class FundamentalAmplitude(unittest.TestCase):

    def test_distorted_tone(self):
        steps = np.random.default_rng(3).uniform(0.125e-12, 0.375e-12, 40000)
        t = np.concatenate(([0.0], np.cumsum(steps)))
        t = np.append(t[t < 8e-9], 8e-9)
        v = 0.8 + 0.13 * np.cos(2 * np.pi * F0 * t - 1.1) - 0.04 * np.cos(2 * np.pi * 3 * F0 * t)
        self.assertAlmostEqual(fundamental_amplitude(t, v, F0, 3e-9, 8e-9), 0.13, delta=1e-4)
        self.assertAlmostEqual(fundamental_amplitude(t, v, 3 * F0, 3e-9, 8e-9), 0.04, delta=1e-4)

    def test_bad_input_fails(self):
        t = np.linspace(0.0, 1e-9, 2000)
        v = np.sin(2 * np.pi * F0 * t)
        with self.assertRaises(ValueError):
            fundamental_amplitude(t, v, F0, 0.5e-9, 2e-9)
        with self.assertRaises(ValueError):
            fundamental_amplitude(t[:1], v[:1], F0, 0.0, 1e-9)
        with self.assertRaises(ValueError):
            fundamental_amplitude(t, v[::-1][:-1], F0, 0.0, 1e-9)


if __name__ == "__main__":
    unittest.main()
