# ==========================================================================
# tests/test_measure.py  unit tests of the measurement code
# ==========================================================================
import io
import os
import tempfile
import unittest
from contextlib import redirect_stdout

import numpy as np

from measure import MeasureError
from measure.__main__ import main
from measure.fit import hd3_from_coefficients, odd_coefficients, sign_change
from measure.noise import contributor_shares, integrated_rms
from measure.response import (cutoff, damping_from_overshoot, margin_from_damping, peaking, phase_margin,
                              reduce_margin, settle_time, step_overshoot, worst)
from measure.spectrum import harmonics, hd3_dbc, periodic_spectrum
from measure.table import read_table

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_cli(*argv):
    output = io.StringIO()
    with redirect_stdout(output):
        status = main(list(argv))
    return status, output.getvalue()


class Spectrum(unittest.TestCase):
    def tone(self, third, points=4001, phase=0.3):
        time = np.linspace(0, 1e-3, points)
        return time, 0.5 * np.sin(2 * np.pi * 1e4 * time) + third * np.sin(2 * np.pi * 3e4 * time + phase)

    def test_known_hd3(self):
        time, signal = self.tone(0.5e-3)
        self.assertAlmostEqual(hd3_dbc(time, signal, 1e4, 8), -60.0, delta=0.1)

    def test_factor_two(self):
        time, signal = self.tone(1e-3)
        self.assertAlmostEqual(hd3_dbc(time, signal, 1e4, 8), -53.98, delta=0.1)

    def test_uneven_steps(self):
        time = np.sort(np.concatenate([np.linspace(0, 1e-3, 3000), np.random.default_rng(1).uniform(0, 1e-3, 997)]))
        signal = 0.5 * np.sin(2 * np.pi * 1e4 * time) + 0.5e-3 * np.sin(2 * np.pi * 3e4 * time)
        self.assertAlmostEqual(hd3_dbc(time, signal, 1e4, 8), -60.0, delta=0.3)

    def test_amplitudes(self):
        time, signal = self.tone(0.1)
        amplitude = harmonics(time, signal, 1e4, 8, count=3)
        self.assertAlmostEqual(amplitude[0], 0.5, delta=1e-3)
        self.assertAlmostEqual(amplitude[2], 0.1, delta=1e-3)

    def test_too_short(self):
        time, signal = self.tone(0.1)
        with self.assertRaises(MeasureError):
            hd3_dbc(time, signal, 1e4, 20)

    def test_time_backwards(self):
        time, signal = self.tone(0.1)
        with self.assertRaises(MeasureError):
            hd3_dbc(time[::-1], signal, 1e4, 4)

    def test_periodic_lines(self):
        # lines 3 and 7 of a 1 ms span, unequal, on a DC level
        time = np.linspace(0, 1.5e-3, 6001)
        signal = 0.1 + 0.25 * np.sin(2 * np.pi * 3e3 * time) + 0.5 * np.cos(2 * np.pi * 7e3 * time)
        amplitude = periodic_spectrum(time, signal, 1e-3, 256)
        self.assertAlmostEqual(amplitude[3], 0.25, delta=1e-3)
        self.assertAlmostEqual(amplitude[7], 0.5, delta=1e-3)
        self.assertAlmostEqual(amplitude[0], 0.2, delta=1e-3)
        self.assertLess(amplitude[5], 1e-3)

    def test_periodic_bad_record(self):
        time, signal = self.tone(0.1)
        with self.assertRaisesRegex(MeasureError, "needed"):
            periodic_spectrum(time, signal, 2e-3, 256)
        signal[10] = np.nan
        with self.assertRaisesRegex(MeasureError, "nan"):
            periodic_spectrum(time, signal, 1e-3, 256)
        with self.assertRaisesRegex(MeasureError, "length"):
            periodic_spectrum(time[:-1], signal, 1e-3, 256)


class Response(unittest.TestCase):
    def test_cutoff_known(self):
        data = read_table(os.path.join(CASES, "pole_100k.txt"), 2)
        self.assertAlmostEqual(cutoff(data[:, 0], data[:, 1]) / 1e5, 1.0, delta=0.01)

    def test_cutoff_butterworth(self):
        frequency = np.logspace(2, 7, 400)
        s = 1j * frequency / 5e4
        gain = 20 * np.log10(abs(1 / (s ** 2 + np.sqrt(2) * s + 1)))
        self.assertAlmostEqual(cutoff(frequency, gain) / 5e4, 1.0, delta=0.005)

    def test_cutoff_never(self):
        frequency = np.logspace(2, 4, 50)
        with self.assertRaises(MeasureError):
            cutoff(frequency, np.zeros(50))

    def loop(self, crossing, second_pole):
        # integrator gain sqrt(2)*crossing with a second pole, and a 1 Hz pole so DC is finite
        frequency = np.logspace(1, 9, 801)
        s = 1j * frequency
        gain = np.sqrt(2) * crossing / (s + 1) / (1 + s / second_pole)
        return frequency, 20 * np.log10(abs(gain)), np.degrees(np.angle(gain))

    def test_margin_known(self):
        # second pole at the crossing: 45 degrees, and the gain is exactly 1 there
        frequency, gain, phase = self.loop(1e6, 1e6)
        margin, crossing = phase_margin(frequency, gain, phase)
        self.assertAlmostEqual(margin, 45.0, delta=0.5)
        self.assertAlmostEqual(crossing / 1e6, 1.0, delta=0.02)

    def test_margin_one_pole(self):
        frequency, gain, phase = self.loop(1e5 / np.sqrt(2), 1e12)
        margin, _ = phase_margin(frequency, gain, phase)
        self.assertAlmostEqual(margin, 90.0, delta=0.5)

    def test_margin_at_the_last_crossing(self):
        # A resonant bump lifts the gain back over 0 dB after a first crossing at
        # 100 kHz with a large margin. The third crossing at 1 MHz holds 45 degrees.
        frequency = np.logspace(1, 9, 1601)
        gain = np.where(frequency < 1e5, 20.0, np.where(frequency < 4e5, -1.0, np.where(frequency < 1e6, 1.0, -20.0)))
        phase = np.where(frequency < 5e5, -60.0, -135.0)
        margin, crossing = phase_margin(frequency, gain, phase)
        self.assertAlmostEqual(margin, 45.0, delta=0.01)
        self.assertAlmostEqual(crossing / 1e6, 1.0, delta=0.02)
        # with the late part of the loop healthier, the first crossing is the worst
        margin, crossing = phase_margin(frequency, gain, np.where(frequency < 5e5, -135.0, -60.0))
        self.assertAlmostEqual(margin, 45.0, delta=0.01)
        self.assertAlmostEqual(crossing / 1e5, 1.0, delta=0.02)

    def test_margin_no_crossing(self):
        frequency = np.logspace(1, 3, 20)
        with self.assertRaises(MeasureError):
            phase_margin(frequency, np.full(20, 20.0), np.full(20, -90.0))

    def test_margin_garbled(self):
        frequency, gain, phase = self.loop(1e6, 1e6)
        phase[300] = np.nan
        with self.assertRaises(MeasureError):
            phase_margin(frequency, gain, phase)
        with self.assertRaises(MeasureError):
            phase_margin(frequency[:-1], gain, phase)

    def test_reduce_known(self):
        self.assertAlmostEqual(reduce_margin(427.5), 67.5)
        self.assertAlmostEqual(reduce_margin(390.0), 30.0)
        self.assertAlmostEqual(reduce_margin(-190.0), 170.0)
        self.assertAlmostEqual(reduce_margin(-180.0), 180.0)
        self.assertAlmostEqual(reduce_margin(180.0), 180.0)
        self.assertAlmostEqual(reduce_margin(-45.0), -45.0)
        with self.assertRaises(MeasureError):
            reduce_margin(float("nan"))

    def test_margin_past_a_turn(self):
        # Two right-half-plane poles at 1 kHz, each with a zero at -1 kHz, turn the
        # 45 degree loop's phase up by 359.8 degrees at the crossing, gain unchanged.
        frequency, gain, phase = self.loop(1e6, 1e6)
        turn = np.degrees(np.angle(((1 + 1j * frequency / 1e3) / (1 - 1j * frequency / 1e3)) ** 2))
        margin, _ = phase_margin(frequency, gain, phase + turn)
        self.assertAlmostEqual(margin, 44.8, delta=0.5)

    def test_wrapped_margin_is_the_worst(self):
        # 390 degrees reads 30 and must be picked over 60, in both orders
        self.assertAlmostEqual(worst([reduce_margin(390.0), reduce_margin(60.0)]), 30.0)
        self.assertAlmostEqual(worst([reduce_margin(60.0), reduce_margin(390.0)]), 30.0)

    def test_worst_both_orders(self):
        self.assertEqual(worst([61.0, 57.5]), 57.5)
        self.assertEqual(worst([57.5, 61.0]), 57.5)
        self.assertEqual(worst([-40.0, -52.0], lowest=False), -40.0)
        self.assertEqual(worst([-52.0, -40.0], lowest=False), -40.0)

    def test_worst_empty(self):
        with self.assertRaises(MeasureError):
            worst([])

    def test_settle(self):
        time = np.linspace(0, 100e-6, 1001)
        signal = 2.0 * (1 - np.exp(-time / 10e-6))
        settled = settle_time(time, signal, 2.0, 0.02)
        self.assertAlmostEqual(settled * 1e6, 10 * np.log(100), delta=0.2)

    def test_settle_never(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            settle_time(time, time, 2.0, 0.01)


def second_order_step(zeta, natural=2 * np.pi * 1e6, start=1e-6, stop=30e-6, size=1e-3):
    time = np.linspace(0, stop, 30001)
    after = np.clip(time - start, 0, None)
    damped = natural * np.sqrt(1 - zeta ** 2)
    angle = np.arccos(zeta)
    response = 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + angle) / np.sqrt(1 - zeta ** 2)
    return time, 2.5 + size * response


class Step(unittest.TestCase):
    def test_known_second_order(self):
        # zeta 0.5: 16.3% overshoot, 51.8 degrees
        time, signal = second_order_step(0.5)
        overshoot, step = step_overshoot(time, signal, 1e-6)
        self.assertAlmostEqual(100 * overshoot, 16.30, delta=0.05)
        self.assertAlmostEqual(step, 1e-3, delta=1e-6)
        zeta = damping_from_overshoot(overshoot)
        self.assertAlmostEqual(zeta, 0.5, delta=0.002)
        self.assertAlmostEqual(margin_from_damping(zeta), 51.8, delta=0.2)

    def test_falling_step(self):
        # the same step downwards, and a lighter one, which must read worse
        time, signal = second_order_step(0.5, size=-2e-3)
        overshoot, step = step_overshoot(time, signal, 1e-6)
        self.assertAlmostEqual(100 * overshoot, 16.30, delta=0.05)
        self.assertAlmostEqual(step, -2e-3, delta=1e-6)
        time, signal = second_order_step(0.3)
        overshoot, _ = step_overshoot(time, signal, 1e-6)
        self.assertAlmostEqual(100 * overshoot, 37.23, delta=0.05)
        self.assertAlmostEqual(margin_from_damping(damping_from_overshoot(overshoot)), 33.3, delta=0.2)

    def test_monotonic(self):
        time = np.linspace(0, 30e-6, 3001)
        signal = 1.0 + 1e-3 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 1e-6))
        overshoot, _ = step_overshoot(time, signal, 1e-6)
        self.assertEqual(overshoot, 0.0)
        self.assertEqual(damping_from_overshoot(overshoot), 1.0)
        self.assertAlmostEqual(margin_from_damping(1.0), 76.3, delta=0.1)

    def test_unsettled(self):
        time, signal = second_order_step(0.02)
        with self.assertRaises(MeasureError):
            step_overshoot(time, signal, 1e-6)

    def test_bad_records(self):
        time, signal = second_order_step(0.5)
        with self.assertRaises(MeasureError):
            step_overshoot(time, signal, 0.0)
        with self.assertRaises(MeasureError):
            step_overshoot(time, np.full(time.size, 2.5), 1e-6)
        garbled = signal.copy()
        garbled[5000] = np.nan
        with self.assertRaises(MeasureError):
            step_overshoot(time, garbled, 1e-6)
        with self.assertRaises(MeasureError):
            step_overshoot(time[:1], signal[:1], 1e-6)
        with self.assertRaises(MeasureError):
            damping_from_overshoot(-0.1)
        with self.assertRaises(MeasureError):
            margin_from_damping(float("nan"))


class Noise(unittest.TestCase):
    def test_white(self):
        frequency = np.logspace(2, 6, 200)
        density = np.full(200, 100e-9)
        self.assertAlmostEqual(integrated_rms(frequency, density, 1e3, 51e3), 100e-9 * np.sqrt(50e3), delta=1e-9)

    def test_flicker(self):
        frequency = np.logspace(2, 6, 400)
        density = 1e-6 / np.sqrt(frequency)
        expected = 1e-6 * np.sqrt(np.log(50))
        self.assertAlmostEqual(integrated_rms(frequency, density, 1e3, 50e3) / expected, 1.0, delta=0.01)

    def test_band_outside(self):
        frequency = np.logspace(3, 4, 20)
        with self.assertRaises(MeasureError):
            integrated_rms(frequency, np.ones(20), 1e2, 5e3)

    def write_summary(self, lines):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("\n".join(lines) + "\n")
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_shares(self):
        # xmlv 9 + 16, xmv 1, xmfo 4 (1e-10 V^2), the device total skipped
        shares = contributor_shares(os.path.join(CASES, "noise_summary.txt"))
        self.assertEqual([group for group, _ in shares[:3]], ["xmlv", "xmfo", "xmv"])
        self.assertAlmostEqual(shares[0][1], 25 / 30, places=6)
        self.assertAlmostEqual(shares[2][1], 1 / 30, places=6)

    def test_shares_both_orders(self):
        small = "onoise_total_n.x.xma.nsg13_hv_pmos_idid = 1e-05"
        large = "onoise_total_n.x.xmb.nsg13_hv_pmos_idid = 2e-05"
        for lines in ([small, large], [large, small]):
            self.assertEqual(contributor_shares(self.write_summary(lines))[0][0], "xmb")

    def test_shares_bad_input(self):
        with self.assertRaises(MeasureError):
            contributor_shares(os.path.join(CASES, "no_such_summary.txt"))
        with self.assertRaises(MeasureError):
            contributor_shares(self.write_summary(["onoise_total_n.x.xma.nsg13_hv_pmos_idid = 1e-05",
                                                   "onoise_total_n.x.xmb.nsg13_hv_pmos_idid = ?"]))
        with self.assertRaises(MeasureError):
            contributor_shares(self.write_summary(["onoise_total = 1e-05"]))


class Fit(unittest.TestCase):
    def test_coefficients(self):
        x = np.linspace(-0.5, 0.5, 101)
        a1, a3 = odd_coefficients(x, 1e-3 + 5e-6 * x - 2e-7 * x ** 2 - 3e-7 * x ** 3)
        self.assertAlmostEqual(a1 / 5e-6, 1.0, places=6)
        self.assertAlmostEqual(a3 / -3e-7, 1.0, places=6)

    def test_sign_change(self):
        x = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
        self.assertAlmostEqual(sign_change(x, 0.35 - x), 0.35)
        self.assertAlmostEqual(sign_change(x, x - 0.35), 0.35)
        self.assertIsNone(sign_change(x, x + 1))

    def test_hd3(self):
        # a3/a1 = -0.04 /V^2 at 0.5 V amplitude gives a third harmonic 400 times below the fundamental
        self.assertAlmostEqual(hd3_from_coefficients(1.0, -0.04, 0.5), 20 * np.log10(0.0025 / 0.9925), delta=0.01)

    def test_short(self):
        with self.assertRaises(MeasureError):
            odd_coefficients([0, 1, 2], [0, 1, 2])


class Table(unittest.TestCase):
    def test_missing(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "no_such_table.txt"), 2)

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "garbled_table.txt"), 2)

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            read_table(os.path.join(CASES, "short_row_table.txt"), 4)

    def test_empty(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as empty:
            with self.assertRaises(MeasureError):
                read_table(empty.name, 2)


class CommandLine(unittest.TestCase):
    def test_cutoff_prints_figure(self):
        status, output = run_cli("cutoff", os.path.join(CASES, "pole_100k.txt"))
        self.assertEqual(status, 0)
        name, value = output.strip().split(" = ")
        self.assertEqual(name, "fc_khz")
        self.assertAlmostEqual(float(value), 100.0, delta=1.0)

    def test_garbled_fails(self):
        status, output = run_cli("cutoff", os.path.join(CASES, "garbled_table.txt"))
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_missing_fails(self):
        status, output = run_cli("noise", os.path.join(CASES, "no_such_table.txt"), "--cutoff", "5e4")
        self.assertEqual(status, 1)



class Peaking(unittest.TestCase):
    def response(self, quality):
        frequency = np.geomspace(100, 1e6, 4001)
        ratio = 1j * frequency / 50e3
        return frequency, 20 * np.log10(np.abs(1 / (1 + ratio / quality + ratio ** 2)))

    def test_known_peak(self):
        # a pole pair of Q = 1 peaks by 20 log10(1 / sqrt(0.75)) = 1.249 dB
        self.assertAlmostEqual(peaking(*self.response(1.0)), 1.249, delta=0.005)

    def test_butterworth_is_flat(self):
        self.assertLess(peaking(*self.response(2 ** -0.5)), 1e-6)

    def test_garbled(self):
        frequency, gain = self.response(1.0)
        gain[10] = np.nan
        with self.assertRaises(MeasureError):
            peaking(frequency, gain)
        with self.assertRaises(MeasureError):
            peaking(frequency[::-1], gain)


if __name__ == "__main__":
    unittest.main()
