# ==========================================================================
# tests/test_tuned.py  unit tests of the tuned-mode figures
# ==========================================================================
import math
import unittest

import numpy as np

from measure import MeasureError
from measure.tuned import (cutoff_from_gains, phase_cutoff, phasors, settle_point, spur_levels, tone_cutoff,
                           window_cutoffs)


def lowpass(frequency, natural, quality=1 / math.sqrt(2), gain=1.0):
    x = np.asarray(frequency, dtype=float) / natural
    return gain / (1 - x * x + 1j * x / quality)


# the -3.0 dB point of a Butterworth response, as the ac bench takes it
BUTTERWORTH = (10 ** 0.3 - 1) ** 0.25


def tones(frequencies, amplitudes, response, stop, points):
    time = np.linspace(0, stop, points)
    vin = sum(a * np.cos(2 * np.pi * f * time + 0.3 * k) for k, (f, a) in enumerate(zip(frequencies, amplitudes)))
    vout = sum(a * abs(h) * np.cos(2 * np.pi * f * time + 0.3 * k + np.angle(h))
               for k, (f, a, h) in enumerate(zip(frequencies, amplitudes, response)))
    return time, vin, vout


class Cutoff(unittest.TestCase):
    def test_butterworth_from_three_gains(self):
        frequencies = [12.5e3, 50e3, 62.5e3]
        fc, dc = cutoff_from_gains(frequencies, np.abs(lowpass(frequencies, 51.3e3, gain=0.98)))
        self.assertAlmostEqual(fc / 51.3e3, BUTTERWORTH, delta=1e-6)
        self.assertAlmostEqual(dc, 0.98, delta=1e-6)

    def test_other_quality_moves_the_cutoff(self):
        # Q = 1 puts the -3 dB point 1.27 times above the natural frequency
        frequencies = [50e3, 200e3, 250e3]
        fc, _ = cutoff_from_gains(frequencies, np.abs(lowpass(frequencies, 200e3, quality=1.0)))
        self.assertAlmostEqual(fc / 200e3, 1.2712, delta=1e-3)

    def test_order_of_tones_does_not_matter(self):
        frequencies = [62.5e3, 12.5e3, 50e3]
        fc, _ = cutoff_from_gains(frequencies, np.abs(lowpass(frequencies, 47e3)))
        self.assertAlmostEqual(fc / 47e3, BUTTERWORTH, delta=1e-6)

    def test_from_records(self):
        frequencies = [12.5e3, 50e3, 62.5e3]
        time, vin, vout = tones(frequencies, [0.1, 0.1, 0.08], lowpass(frequencies, 49e3), 160e-6, 20001)
        fc, dc = tone_cutoff(time, vin, vout, frequencies, 80e-6)
        self.assertAlmostEqual(fc / 49e3, BUTTERWORTH, delta=2e-4)
        self.assertAlmostEqual(dc, 1, delta=1e-3)

    def test_two_tones_fail(self):
        with self.assertRaises(MeasureError):
            cutoff_from_gains([10e3, 50e3], [1.0, 0.7])

    def test_garbled_gain_fails(self):
        with self.assertRaises(MeasureError):
            cutoff_from_gains([12.5e3, 50e3, 62.5e3], [1.0, float("nan"), 0.6])

    def test_broken_periods_fail(self):
        time = np.linspace(0, 1e-4, 1001)
        with self.assertRaises(MeasureError):
            phasors(time, np.cos(2 * np.pi * 13e3 * time), [13e3], 8e-5)

    def test_record_too_short_fails(self):
        time = np.linspace(0, 5e-5, 1001)
        with self.assertRaises(MeasureError):
            phasors(time, np.cos(2 * np.pi * 12.5e3 * time), [12.5e3], 8e-5)


class Phase(unittest.TestCase):
    def test_phase_at_natural_frequency(self):
        self.assertAlmostEqual(phase_cutoff(50e3, -90.0) / 50e3, 1, delta=1e-9)

    def test_phase_above_and_below(self):
        for natural in (45e3, 55e3):
            phase = math.degrees(np.angle(lowpass(50e3, natural)))
            self.assertAlmostEqual(phase_cutoff(50e3, phase) / natural, 1, delta=1e-9)

    def test_sign_of_an_inverted_output_fails(self):
        with self.assertRaises(MeasureError):
            phase_cutoff(50e3, 90.0)

    def test_windows_follow_a_moving_cutoff(self):
        time = np.linspace(0, 100e-6, 40001)
        vin = np.cos(2 * np.pi * 50e3 * time)
        h1, h2 = lowpass(50e3, 45e3), lowpass(50e3, 50e3)
        vout = np.where(time < 40e-6, abs(h1) * np.cos(2 * np.pi * 50e3 * time + np.angle(h1)),
                        abs(h2) * np.cos(2 * np.pi * 50e3 * time + np.angle(h2)))
        ends, values = window_cutoffs(time, vin, vout, 50e3, 0, 100e-6)
        self.assertEqual(len(ends), 5)
        self.assertAlmostEqual(values[0] / 45e3, 1, delta=1e-3)
        self.assertAlmostEqual(values[-1] / 50e3, 1, delta=1e-3)
        self.assertAlmostEqual(settle_point(ends, values, 0.01), 60e-6, delta=1e-9)


class Settle(unittest.TestCase):
    def test_last_excursion_counts(self):
        ends = [1, 2, 3, 4, 5, 6]
        self.assertEqual(settle_point(ends, [0.5, 1.0, 1.2, 1.0, 1.001, 1.0], 0.01), 4.0)
        self.assertEqual(settle_point(ends, [1.2, 1.0, 0.5, 1.0, 1.001, 1.0], 0.01), 4.0)

    def test_never_settled(self):
        self.assertIsNone(settle_point([1, 2, 3], [1.0, 1.0, 1.0], 0.01, final=2.0))

    def test_garbled_fails(self):
        with self.assertRaises(MeasureError):
            settle_point([1, 2], [1.0, float("nan")], 0.01)


class Spurs(unittest.TestCase):
    def record(self, clock_dbc, sideband_dbc, swap=False):
        time = np.linspace(0, 200e-6, 400001)
        tone = 0.5
        clock, side = tone * 10 ** (clock_dbc / 20), tone * 10 ** (sideband_dbc / 20)
        first, second = (500e3, 1.5e6) if not swap else (1.5e6, 500e3)
        signal = (tone * np.sin(2 * np.pi * 10e3 * time) + clock * np.sin(2 * np.pi * first * time)
                  + 0.1 * clock * np.sin(2 * np.pi * second * time)
                  + side * np.sin(2 * np.pi * (1e6 + 10e3) * time)
                  + 0.1 * side * np.sin(2 * np.pi * (2e6 - 10e3) * time))
        return time, signal

    def test_known_levels(self):
        clock, where, side, side_where = spur_levels(*self.record(-70, -85), 10e3, 500e3, 4e6)
        self.assertAlmostEqual(clock, -70, delta=0.2)
        self.assertAlmostEqual(where, 500e3, delta=1)
        self.assertAlmostEqual(side, -85, delta=0.2)
        self.assertAlmostEqual(side_where, 1.01e6, delta=1)

    def test_worst_in_both_orders(self):
        _, where, _, _ = spur_levels(*self.record(-70, -85, swap=True), 10e3, 500e3, 4e6)
        self.assertAlmostEqual(where, 1.5e6, delta=1)

    def test_spacing_off_grid_fails(self):
        with self.assertRaises(MeasureError):
            spur_levels(*self.record(-70, -85), 10e3, 505e3, 4e6)

    def test_garbled_record_fails(self):
        time, signal = self.record(-70, -85)
        signal[100] = float("nan")
        with self.assertRaises(MeasureError):
            spur_levels(time, signal, 10e3, 500e3, 4e6)


if __name__ == "__main__":
    unittest.main()
