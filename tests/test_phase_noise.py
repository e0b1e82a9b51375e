# ----------------------------------------------------------------------------
# test_phase_noise.py   tests of the phase noise estimate
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

from vco24meas.phase_noise import (colpitts_pn_dbc, fm_pn_dbc, fundamental_amplitude, slope_capacitance,
                                   power_sum_dbc, resonance, steepest_slope, tank_capacitance,
                                   tank_pn_dbc, trapezoid_frequency)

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


class TankPhaseNoise(unittest.TestCase):

    def test_worked_example(self):
        # in2 1e-20 A^2/Hz across 0.5 pF swinging 1 V: 1e-20 / (4 * 0.25e-24 *
        # 3.9478e13) = 2.5330e-10, -95.963 dBc/Hz at 1 MHz.
        self.assertAlmostEqual(tank_pn_dbc(1e-20, 0.5e-12, 1.0), -95.963, delta=0.005)
        self.assertAlmostEqual(tank_pn_dbc(2e-20, 0.5e-12, 1.0) - tank_pn_dbc(1e-20, 0.5e-12, 1.0),
                               3.0103, delta=1e-4)
        self.assertAlmostEqual(tank_pn_dbc(1e-20, 1e-12, 1.0) - tank_pn_dbc(1e-20, 0.5e-12, 1.0),
                               -6.0206, delta=1e-4)
        self.assertAlmostEqual(tank_pn_dbc(1e-20, 0.5e-12, 1.0, 1e7) - tank_pn_dbc(1e-20, 0.5e-12, 1.0),
                               -20.0, delta=1e-4)

    def test_capacitance(self):
        # 100 pH differential at 24 GHz resonates with 439.8 fF.
        self.assertAlmostEqual(tank_capacitance(24e9, 100e-12) * 1e15, 439.77, delta=0.01)

    def test_bad_input_fails(self):
        for args in ((0.0, 1e-12, 1.0), (1e-20, -1e-12, 1.0), (1e-20, 1e-12, math.nan), ("x", 1e-12, 1.0)):
            with self.subTest(args=args):
                with self.assertRaises(ValueError):
                    tank_pn_dbc(*args)


class FmPhaseNoise(unittest.TestCase):

    def test_worked_example(self):
        # 3 GHz/V on 2.6 nV/rtHz: (7.8 Hz)^2 / 2e12 = 3.042e-11, -105.17 dBc/Hz.
        self.assertAlmostEqual(fm_pn_dbc(3e9, 2.6e-9), -105.17, delta=0.01)
        self.assertAlmostEqual(fm_pn_dbc(-3e9, 2.6e-9), fm_pn_dbc(3e9, 2.6e-9))
        self.assertAlmostEqual(fm_pn_dbc(6e9, 2.6e-9) - fm_pn_dbc(3e9, 2.6e-9), 6.0206, delta=1e-4)

    def test_bad_input_fails(self):
        for args in ((0.0, 1e-9), (1e9, 0.0), (math.nan, 1e-9), (1e9, "x")):
            with self.subTest(args=args):
                with self.assertRaises(ValueError):
                    fm_pn_dbc(*args)

    def test_power_sum(self):
        self.assertAlmostEqual(power_sum_dbc(-100.0, -100.0), -96.9897, delta=1e-4)
        self.assertAlmostEqual(power_sum_dbc(-90.0, -120.0), power_sum_dbc(-120.0, -90.0))
        self.assertAlmostEqual(power_sum_dbc(-90.0, -120.0), -89.9957, delta=1e-4)
        for bad in ((), (-90.0, math.nan)):
            with self.subTest(bad=bad):
                with self.assertRaises(ValueError):
                    power_sum_dbc(*bad)


class TrapezoidFrequency(unittest.TestCase):

    def test_discrete_resonator(self):
        # A trapezoidal LC at step h rotates by 2 atan(w h / 2) a step, so a
        # true 24 GHz tank reads (2/h) atan(pi f h) / (2 pi) and is restored.
        for step in (0.24e-12, 0.48e-12):
            simulated = math.atan(math.pi * 24e9 * step) / (math.pi * step)
            with self.subTest(step=step):
                self.assertLess(simulated, 24e9)
                self.assertAlmostEqual(trapezoid_frequency(simulated, step), 24e9, delta=1.0)
        # about 10 MHz at 0.48 ps and 2.5 MHz at 0.24 ps
        self.assertAlmostEqual(trapezoid_frequency(24e9, 0.48e-12) - 24e9, 10.5e6, delta=0.3e6)
        self.assertAlmostEqual(trapezoid_frequency(24e9, 0.24e-12) - 24e9, 2.6e6, delta=0.1e6)

    def test_bad_input_fails(self):
        for args in ((24e9, 0.0), (-24e9, 0.24e-12), (24e9, 20e-12)):
            with self.subTest(args=args):
                with self.assertRaises(ValueError):
                    trapezoid_frequency(*args)


class Resonance(unittest.TestCase):

    def test_lossy_lc(self):
        frequencies = np.linspace(20e9, 28e9, 81)
        omega = 2 * np.pi * frequencies
        # 50 pH and 879.5 fF resonate at 24 GHz, with a negative conductance too
        admittance = -2e-3 + 1j * omega * 879.54e-15 + 1 / (1j * omega * 50e-12)
        self.assertAlmostEqual(resonance(frequencies, admittance) / 1e9, 24.0, delta=0.01)

    def test_nearest_of_two(self):
        # -cos(2 pi f / 20 GHz) rises through zero at 5 and 25 GHz
        frequencies = np.linspace(1e9, 40e9, 391)
        admittance = -1j * np.cos(2 * np.pi * frequencies / 20e9)
        self.assertAlmostEqual(resonance(frequencies, admittance, near=4e9) / 1e9, 5.0, delta=0.01)
        self.assertAlmostEqual(resonance(frequencies, admittance, near=30e9) / 1e9, 25.0, delta=0.01)
        with self.assertRaises(ValueError):
            resonance(frequencies, admittance)

    def test_bad_input_fails(self):
        frequencies = np.linspace(20e9, 28e9, 81)
        omega = 2 * np.pi * frequencies
        with self.assertRaises(ValueError):
            resonance(frequencies, 1j * omega * 1e-12)
        with self.assertRaises(ValueError):
            resonance(frequencies[:-1], 1j * (omega - 24e9 * 2 * np.pi))
        with self.assertRaises(ValueError):
            resonance(frequencies[::-1], 1j * (omega - 24e9 * 2 * np.pi))


class SlopeCapacitance(unittest.TestCase):

    def impedance(self, frequencies, inductance, capacitance):
        omega = 2 * np.pi * frequencies
        return 1 / (-2e-3 + 1j * omega * capacitance + 1 / (1j * omega * inductance))

    def test_lossy_tank(self):
        # 100 pH and 439.8 fF resonate at 24 GHz
        frequencies = np.array([0.98, 1.0, 1.02]) * F0
        found = slope_capacitance(frequencies, self.impedance(frequencies, 100e-12, 439.8e-15))
        self.assertAlmostEqual(found / 1e-15, 439.8, delta=0.5)
        found = slope_capacitance(frequencies, self.impedance(frequencies, 50e-12, 879.5e-15))
        self.assertAlmostEqual(found / 1e-15, 879.5, delta=1.0)

    def test_series_wiring_adds(self):
        # 2 pH in series with the capacitors of a 98 pH tank raise the
        # resonator's capacitance by about 2 w^2 L C, 4% here
        frequencies = np.array([0.98, 1.0, 1.02]) * F0
        omega = 2 * np.pi * frequencies
        capacitive = 1 / (1j * omega * 439.8e-15) + 1j * omega * 2e-12
        impedance = 1 / (1 / capacitive + 1 / (1j * omega * 98e-12))
        found = slope_capacitance(frequencies, impedance)
        self.assertGreater(found, 1.03 * 439.8e-15)
        self.assertLess(found, 1.06 * 439.8e-15)

    def test_bad_input_fails(self):
        frequencies = np.array([0.98, 1.0, 1.02]) * F0
        good = self.impedance(frequencies, 100e-12, 439.8e-15)
        with self.assertRaises(ValueError):
            slope_capacitance(frequencies, 1 / (-1j * 2 * np.pi * frequencies * 1e-12))
        with self.assertRaises(ValueError):
            slope_capacitance(frequencies[:2], good[:2])
        with self.assertRaises(ValueError):
            slope_capacitance(frequencies[::-1], good)
        with self.assertRaises(ValueError):
            slope_capacitance(frequencies, np.array([1, np.nan, 1]) * 1j)


class SteepestSlope(unittest.TestCase):

    def test_scaled_shape(self):
        vtune = np.linspace(0.0, 1.2, 13)
        # small-signal: 2 GHz span, steepest between 0.5 and 0.6 V
        small = 22e9 + 2e9 / (1 + np.exp(-(vtune - 0.55) / 0.15))
        span = small[-1] - small[0]
        slope, where = steepest_slope(vtune, small, 22.2e9, 23.2e9)
        self.assertAlmostEqual(where, 0.55, delta=1e-9)
        expected = (small[6] - small[5]) / 0.1 * 1e9 / span
        self.assertAlmostEqual(slope / expected, 1.0, delta=1e-9)
        # swapping the large-signal ends is refused, as is a falling curve
        with self.assertRaises(ValueError):
            steepest_slope(vtune, small, 23.2e9, 22.2e9)
        with self.assertRaises(ValueError):
            steepest_slope(vtune, small[::-1], 22.2e9, 23.2e9)
        with self.assertRaises(ValueError):
            steepest_slope(vtune[:-1], small, 22.2e9, 23.2e9)


if __name__ == "__main__":
    unittest.main()
