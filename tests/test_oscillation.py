# ----------------------------------------------------------------------------
# test_oscillation.py   tests of crossings, windows and settling
# ----------------------------------------------------------------------------

import math
import unittest

import numpy as np

from vco24meas.oscillation import (amplitude_windows, crossings, final_value, half_swing,
                                   phase_difference_deg, frequency_windows, settle_time)

F0 = 24.0e9


def simulator_grid(stop, step=0.25e-12, seed=7):
    """Time points with steps spread over half to one and a half of step."""
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step,
                                                int(stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


class TimeCase(unittest.TestCase):

    def assertTime(self, actual, expected):
        self.assertAlmostEqual(actual, expected, delta=1e-15)


# ---------------------------------------------------------------- crossings

class Crossings(unittest.TestCase):

    def test_three_points(self):
        t = [0.0, 1.0, 2.0, 3.0]
        v = [-1.0, 3.0, -1.0, -2.0]
        np.testing.assert_allclose(crossings(t, v, "rising"), [0.25])
        np.testing.assert_allclose(crossings(t, v, "falling"), [1.75])

    def test_cosine_edges(self):
        t = simulator_grid(1e-9)
        v = 0.2 * np.cos(2 * np.pi * F0 * t)
        rising = crossings(t, v)
        falling = crossings(t, v, edge="falling")
        self.assertEqual(rising.size, 24)
        self.assertEqual(falling.size, 24)
        np.testing.assert_allclose(rising, (np.arange(24) + 0.75) / F0, rtol=0, atol=1e-16)
        np.testing.assert_allclose(falling, (np.arange(24) + 0.25) / F0, rtol=0, atol=1e-16)

    def test_bad_input_fails(self):
        t = [0.0, 1.0, 2.0]
        for label, args in {
            "edge":       (t, [-1.0, 1.0, -1.0], "up"),
            "length":     (t, [-1.0, 1.0], "rising"),
            "nan":        (t, [-1.0, math.nan, -1.0], "rising"),
            "time order": ([0.0, 2.0, 1.0], [-1.0, 1.0, -1.0], "rising"),
            "one point":  ([0.0], [1.0], "rising"),
            "text":       (t, ["a", "b", "c"], "rising"),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    crossings(*args)


# ---------------------------------------------------------------- start-up

class StartUp(TimeCase):
    """A 24 GHz tone whose amplitude grows exponentially with a 1 ns time
    constant up to 0.4 V at 5.6 ns, and whose frequency starts 80 MHz high and
    decays with a 4 ns time constant, over a 30 ns record."""

    @classmethod
    def setUpClass(cls):
        cls.t = t = simulator_grid(30e-9)
        amplitude = 0.4 * np.exp(np.minimum(0.0, (t - 5.6e-9) / 1e-9))
        phase = 2 * np.pi * (F0 * t + 80e6 * 4e-9 * (1 - np.exp(-t / 4e-9)))
        cls.v = amplitude * np.sin(phase + 0.3)

    def test_frequency(self):
        centres, freqs = frequency_windows(self.t, self.v, 0.0)
        self.assertEqual(centres.size, 30)
        np.testing.assert_allclose(centres, (np.arange(30) + 0.5) * 1e-9)

        # Window mean of an exponential offset. The crossings span whole
        # cycles only, up to a period off the window centre, hence 0.5 MHz.
        offset = 80e6 * np.exp(-centres / 4e-9) * 4e-9 / 1e-9 * 2 * math.sinh(0.125)
        np.testing.assert_allclose(freqs, F0 + offset, rtol=0, atol=0.5e6)

    def test_amplitude(self):
        centres, amps = amplitude_windows(self.t, self.v, 0.0)
        np.testing.assert_allclose(amps[6:], 0.4, rtol=1e-3)
        # Window from 5 to 6 ns, growing 0.6 ns and then flat
        self.assertAlmostEqual(amps[5], 0.4 * (1 - math.exp(-0.6) + 0.4), delta=0.01)
        self.assertAlmostEqual(amps[0], 0.4 * math.exp(-5.6 + 0.5), delta=0.001)

    def test_settle_times(self):
        centres, freqs = frequency_windows(self.t, self.v, 0.0)
        final = final_value(centres, freqs)
        self.assertAlmostEqual(final, F0 + 0.1e6, delta=0.1e6)
        # Offset falls through 5 MHz between the 10-11 ns and 11-12 ns windows.
        self.assertTime(settle_time(centres, freqs, final, 5e6, 0.0), 11e-9)
        self.assertTime(settle_time(centres, freqs, final, 10e6, 0.0), 8e-9)

        centres, amps = amplitude_windows(self.t, self.v, 0.0)
        final = final_value(centres, amps)
        self.assertAlmostEqual(final, 0.4, delta=0.4e-3)
        # The 5-6 ns window sits 1.4 dB low.
        self.assertTime(settle_time(centres, amps, final, 1.0, 0.0, relative_db=True),
                               6e-9)
        self.assertTime(settle_time(centres, amps, final, 2.0, 0.0, relative_db=True),
                               5e-9)


class FrequencyStep(TimeCase):

    def test_step_inside_a_window(self):
        t = simulator_grid(20e-9)
        start, step_time = 2e-9, 9.3e-9
        phase = 2 * np.pi * np.where(t < step_time, F0 * t,
                                     F0 * step_time + (F0 + 50e6) * (t - step_time))
        v = 0.3 * np.sin(phase) * (t >= start)

        centres, freqs = frequency_windows(t, v, start)
        self.assertEqual(centres.size, 18)
        self.assertAlmostEqual(centres[0], 2.5e-9, delta=1e-18)
        np.testing.assert_allclose(freqs[:7], F0, rtol=0, atol=5e3)
        np.testing.assert_allclose(freqs[8:], F0 + 50e6, rtol=0, atol=5e3)

        final = final_value(centres, freqs, last=10e-9)
        self.assertAlmostEqual(final, F0 + 50e6, delta=5e3)
        # The step falls in the 9-10 ns window, 8 ns after start.
        self.assertTime(settle_time(centres, freqs, final, 5e6, start), 8e-9)

    def test_silent_windows_are_nan(self):
        t = simulator_grid(6e-9)
        v = 0.3 * np.sin(2 * np.pi * F0 * t) * (t >= 2.02e-9)
        centres, freqs = frequency_windows(t, v, 0.0, window=2e-9)
        np.testing.assert_allclose(centres, [1e-9, 3e-9, 5e-9])
        self.assertTrue(math.isnan(freqs[0]))
        np.testing.assert_allclose(freqs[1:], F0, rtol=1e-6)
        centres, amps = amplitude_windows(t, v, 0.0, window=2e-9)
        self.assertTrue(math.isnan(amps[0]))
        np.testing.assert_allclose(amps[1:], 0.3, rtol=1e-3)

    def test_short_bursts(self):
        # Two rising crossings (1/f0 and 2/f0) are one cycle, too few for a
        # frequency, and one crossing is no cycle at all.
        t = simulator_grid(2e-9)
        burst = (t < 2.2 / F0) | ((t > 1e-9 + 0.6 / F0) & (t < 1e-9 + 1.2 / F0))
        v = 0.3 * np.sin(2 * np.pi * F0 * t) * burst
        centres, freqs = frequency_windows(t, v, 0.0)
        self.assertTrue(np.all(np.isnan(freqs)))
        centres, amps = amplitude_windows(t, v, 0.0)
        self.assertAlmostEqual(amps[0], 0.3, delta=1e-3)
        self.assertTrue(math.isnan(amps[1]))

    def test_bad_windows_fail(self):
        t = simulator_grid(2e-9)
        v = np.sin(2 * np.pi * F0 * t)
        for label, (start, window) in {
            "before record": (-1e-9, 1e-9),
            "no window":     (1.5e-9, 1e-9),
            "zero window":   (0.0, 0.0),
            "nan start":     (math.nan, 1e-9),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    frequency_windows(t, v, start, window)
                with self.assertRaises(ValueError):
                    amplitude_windows(t, v, start, window)


# ---------------------------------------------------------------- settling

class FinalValue(unittest.TestCase):

    def test_last_ten_windows(self):
        centres = (np.arange(30) + 0.5) * 1e-9
        values = np.arange(30.0)
        self.assertAlmostEqual(final_value(centres, values), 24.5)
        self.assertAlmostEqual(final_value(centres, values, last=2e-9), 28.5)

    def test_nan_before_the_span_is_allowed(self):
        centres = (np.arange(12) + 0.5) * 1e-9
        values = np.full(12, 3.0)
        values[1] = math.nan
        self.assertEqual(final_value(centres, values), 3.0)
        values[5] = math.nan
        with self.assertRaises(ValueError):
            final_value(centres, values)

    def test_bad_input_fails(self):
        for label, (centres, values, last) in {
            "one window":  ([0.5e-9], [1.0], 10e-9),
            "uneven":      ([0.5e-9, 1.5e-9, 3.5e-9], [1.0, 1.0, 1.0], 2e-9),
            "lengths":     ([0.5e-9, 1.5e-9], [1.0], 10e-9),
            "short span":  ([0.5e-9, 1.5e-9], [1.0, 1.0], 0.5e-9),
            "empty":       ([], [], 10e-9),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    final_value(centres, values, last)


class SettleTime(TimeCase):

    centres = (np.arange(8) + 0.5) * 1e-9 + 3e-9

    def test_absolute(self):
        values = np.array([0.0, 9.0, 11.0, 10.4, 9.3, 10.2, 9.9, 10.0])
        self.assertTime(settle_time(self.centres, values, 10.0, 0.5, 3e-9), 5e-9)
        self.assertTime(settle_time(self.centres, values, 10.0, 1.5, 3e-9), 1e-9)
        self.assertEqual(settle_time(self.centres, values, 10.0, 10.0, 3e-9), 0.0)

        # Late windows above and below the final value
        for sign in (1.0, -1.0):
            values = np.full(8, 10.0)
            values[5] += sign * 0.6
            values[2] -= sign * 0.6
            with self.subTest(sign=sign):
                self.assertTime(settle_time(self.centres, values, 10.0, 0.5, 3e-9), 6e-9)

    def test_decibels(self):
        final = 0.4
        values = final * 10 ** (np.array([-30, -3, -1.5, -0.5, 1.2, 0.9, -0.2, 0.0]) / 20)
        self.assertTime(settle_time(self.centres, values, final, 1.0, 3e-9,
                                           relative_db=True), 5e-9)
        self.assertTime(settle_time(self.centres, values, final, 2.0, 3e-9,
                                           relative_db=True), 2e-9)

    def test_nan_and_negative_count_as_out(self):
        values = np.array([1.0, 1.0, math.nan, 1.0, 1.0, 1.0, 1.0, 1.0])
        self.assertTime(settle_time(self.centres, values, 1.0, 0.1, 3e-9), 3e-9)
        values = np.array([1.0, 1.0, 1.0, -1.0, 1.0, 1.0, 1.0, 1.0])
        self.assertTime(settle_time(self.centres, values, 1.0, 3.0, 3e-9,
                                           relative_db=True), 4e-9)

    def test_window_width(self):
        centres = np.array([1.0, 3.0, 5.0]) * 1e-9
        values = [0.0, 1.0, 1.0]
        self.assertTime(settle_time(centres, values, 1.0, 0.1, 0.0, window=2e-9), 2e-9)

    def test_bad_input_fails(self):
        values = np.ones(8)
        for label, args in {
            "lengths":        (self.centres, values[:7], 1.0, 0.1, 0.0),
            "zero tolerance": (self.centres, values, 1.0, 0.0, 0.0),
            "nan final":      (self.centres, values, math.nan, 0.1, 0.0),
            "empty":          ([], [], 1.0, 0.1, 0.0),
        }.items():
            with self.subTest(label):
                with self.assertRaises(ValueError):
                    settle_time(*args)
        with self.assertRaises(ValueError):
            settle_time(self.centres, values, -1.0, 1.0, 0.0, relative_db=True)


class PhaseDifferenceTest(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(7)
        self.t = np.cumsum(rng.uniform(0.2e-12, 0.4e-12, 12000))
        self.f = 24e9

    def wave(self, degrees, amplitude=1.0):
        return amplitude * np.sin(2 * np.pi * self.f * self.t + np.radians(degrees)) + 0.3

    def test_known_phases_both_signs(self):
        for lead, lag, expected in [(30.0, -60.0, 90.0), (-60.0, 30.0, -90.0), (0.0, 180.0, 180.0)]:
            with self.subTest(lead=lead, lag=lag):
                got = phase_difference_deg(self.t, self.wave(lead), self.wave(lag, 0.4),
                                           self.f, 0.5e-9, 3.0e-9)
                distance = (got - expected + 180.0) % 360.0 - 180.0
                self.assertLess(abs(distance), 0.2)
                self.assertGreater(got, -180.0)
                self.assertLessEqual(got, 180.0)

    def test_silent_or_short_input_fails(self):
        with self.assertRaises(ValueError):
            phase_difference_deg(self.t, self.wave(0.0), np.zeros_like(self.t), self.f, 0.5e-9, 3e-9)
        with self.assertRaises(ValueError):
            phase_difference_deg(self.t[:5], self.wave(0.0)[:5], self.wave(0.0)[:5], self.f, 0.0, 1e-12)


if __name__ == "__main__":
    unittest.main()


# ---------------------------------------------------------------- half swing

class HalfSwing(unittest.TestCase):

    def test_window_of_a_growing_tone(self):
        t = simulator_grid(4e-9)
        v = 0.1 + np.where(t < 2e-9, 0.2, 0.5) * np.sin(2 * np.pi * F0 * t)
        self.assertAlmostEqual(half_swing(t, v, 0.0, 1.9e-9), 0.2, delta=2e-3)
        self.assertAlmostEqual(half_swing(t, v, 2.1e-9, 4e-9), 0.5, delta=5e-3)

    def test_too_few_samples(self):
        t = simulator_grid(1e-9)
        with self.assertRaises(ValueError):
            half_swing(t, np.sin(2 * np.pi * F0 * t), 0.5e-9, 0.501e-9)

    def test_garbled_input(self):
        t = simulator_grid(1e-9)
        v = np.sin(2 * np.pi * F0 * t)
        v[5] = np.nan
        with self.assertRaises(ValueError):
            half_swing(t, v, 0.0, 1e-9)
