# ==========================================================================
# tests/test_post.py  unit tests of the bench figures in post.py
# ==========================================================================
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post.py")


def run_post(bench, directory):
    environment = dict(os.environ, SIGNOFF_DIR=directory)
    result = subprocess.run([sys.executable, POST, bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def write_table(path, *columns):
    # wrdata layout: the scale before every vector
    scale = columns[0]
    with open(path, "w") as out:
        for row in range(len(scale)):
            fields = []
            for column in columns[1:]:
                fields += [scale[row], column[row]]
            out.write(" ".join(f"{value:.12e}" for value in fields) + "\n")


class Cell(unittest.TestCase):
    def write(self, directory, cell_a3, twin_a3):
        x = np.arange(-0.6, 0.6001, 0.01)
        a1 = 10e-6
        write_table(os.path.join(directory, "cell_dc.txt"), x,
                    a1 * x + cell_a3 * x ** 3, a1 * x + twin_a3 * x ** 3,
                    3.0 + 0.001 * x ** 2, 2.7 + 0.002 * x ** 2)
        offset = np.arange(-0.1, 0.1001, 0.02)
        write_table(os.path.join(directory, "cell_cm.txt"), offset, 2.9 + 0.9 * offset,
                    2e-6 * (1 + 0.2 * offset))

    def test_known_answer(self):
        # a3/a1 of -0.01 /V^2 at 0.5 V peak: HD3 = 0.01 * 0.25 / 4 / (1 - 0.001875)
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, -1e-7, 0.0)
            status, figures = run_post("cell", directory)
        self.assertEqual(status, 0)
        expected = 20 * np.log10(0.01 * 0.25 / 4 / (1 - 3 * 0.01 * 0.25 / 4))
        self.assertAlmostEqual(figures["cell_hd3_dbc"], expected, delta=0.05)
        self.assertAlmostEqual(figures["cell_g_us"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["cell_a3_norm"], -0.01, delta=1e-5)
        self.assertAlmostEqual(figures["drain_only_hd3_dbc"], expected, delta=0.05)
        self.assertAlmostEqual(figures["g_error_pct"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["cm_follow"], 0.9, delta=1e-3)
        self.assertAlmostEqual(figures["pair_current_change_pct"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["vsc_drain_swing_mv"], 0.25, delta=0.01)

    def test_sign_and_order(self):
        # the drain term is the cell less the twin, so swapping them flips a3's sign only
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, -2e-7, -1e-7)
            _, forward = run_post("cell", directory)
            self.write(directory, -1e-7, -2e-7)
            _, backward = run_post("cell", directory)
        self.assertLess(forward["cell_a3_norm"], backward["cell_a3_norm"])
        self.assertAlmostEqual(forward["drain_only_hd3_dbc"], backward["drain_only_hd3_dbc"], delta=0.2)
        self.assertGreater(forward["cell_hd3_dbc"], backward["cell_hd3_dbc"] + 5)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            status, figures = run_post("cell", directory)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, -1e-7, 0.0)
            with open(os.path.join(directory, "cell_dc.txt"), "a") as out:
                out.write("0.7 nan 0.7 1e-6 0.7 3.0 0.7 2.7\n")
            status, _ = run_post("cell", directory)
        self.assertEqual(status, 1)


class Harmonics(unittest.TestCase):
    def write(self, directory, second, third):
        time = np.linspace(0, 800e-6, 8001)
        phase = 2 * np.pi * 10e3 * time
        vout = 0.5 * np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase)
        write_table(os.path.join(directory, "hd3_out.txt"), time, vout)
        # common modes, Y carrying a ripple at twice the tone that averages out
        out_cm = np.full(time.size, 2.2)
        x_cm = np.where(time < 100e-6, 1.0, 1.4)
        y_cm = 1.45 + 0.01 * np.cos(2 * phase)
        write_table(os.path.join(directory, "hd3_cm.txt"), time, out_cm, x_cm, y_cm)

    def test_known_answer(self):
        # 0.5 mV third and 5 mV second on a 0.5 V tone: -60 and -40 dBc
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 5e-3, 0.5e-3)
            status, figures = run_post("hd3", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["out_vpp"], 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["hd2_dbc"], -40.0, delta=0.05)
        self.assertAlmostEqual(figures["hd3_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["out_cm_v"], 2.2, delta=1e-4)
        self.assertAlmostEqual(figures["x_cm_v"], 1.4, delta=1e-4)
        self.assertAlmostEqual(figures["y_cm_v"], 1.45, delta=1e-3)

    def test_missing_common_mode_table_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 5e-3, 0.5e-3)
            os.remove(os.path.join(directory, "hd3_cm.txt"))
            status, _ = run_post("hd3", directory)
        self.assertEqual(status, 1)

    def test_harmonics_not_swapped(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 0.5e-3, 5e-3)
            _, figures = run_post("hd3", directory)
        self.assertAlmostEqual(figures["hd2_dbc"], -60.0, delta=0.05)
        self.assertAlmostEqual(figures["hd3_dbc"], -40.0, delta=0.05)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            status, figures = run_post("hd3", directory)
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})


class TwinComparison(unittest.TestCase):
    def write(self, directory, filter_khz, twin_khz):
        # filter at -60 dBc and twin at -40 dBc, each a Butterworth biquad at its own cutoff
        time = np.linspace(0, 500e-6, 5001)
        phase = 2 * np.pi * 10e3 * time
        write_table(os.path.join(directory, "hd3_out.txt"), time, 0.5 * np.sin(phase) + 0.5e-3 * np.sin(3 * phase))
        write_table(os.path.join(directory, "hd3_csc_out.txt"), time, 0.5 * np.sin(phase) + 5e-3 * np.sin(3 * phase))
        frequency = np.logspace(2, 7, 251)
        write_table(os.path.join(directory, "hd3_csc_ac.txt"), frequency,
                    -10 * np.log10(1 + (frequency / (filter_khz * 1e3)) ** 4),
                    -10 * np.log10(1 + (frequency / (twin_khz * 1e3)) ** 4))

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 50.0, 51.0)
            status, figures = run_post("hd3_csc", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["improvement_db"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["fc_khz"], 50.0, delta=0.1)
        self.assertAlmostEqual(figures["csc_only_fc_khz"], 51.0, delta=0.1)
        self.assertAlmostEqual(figures["csc_only_fc_difference_pct"], 2.0, delta=0.1)

    def test_difference_sign(self):
        # the twin is the one compared, so a slower twin reads negative
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 51.0, 50.0)
            _, figures = run_post("hd3_csc", directory)
        self.assertAlmostEqual(figures["csc_only_fc_difference_pct"], -1.96, delta=0.1)

    def test_missing_response_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 50.0, 50.0)
            os.remove(os.path.join(directory, "hd3_csc_ac.txt"))
            status, figures = run_post("hd3_csc", directory)
        self.assertEqual(status, 1)
        self.assertNotIn("csc_only_fc_difference_pct", figures)

    def test_garbled_response_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 50.0, 50.0)
            with open(os.path.join(directory, "hd3_csc_ac.txt"), "a") as out:
                out.write("1e7 -80.0 1e7\n")
            status, figures = run_post("hd3_csc", directory)
        self.assertEqual(status, 1)
        self.assertNotIn("csc_only_fc_difference_pct", figures)


class CommonModeStep(unittest.TestCase):
    def write(self, directory, x_settle, y_settle, end=25e-6):
        # exponential recovery of each node after the step at 5 us, with time constants
        # that put the 5% point at the given settle times
        time = np.arange(0, end + 1e-9, 10e-9)
        step = time >= 5e-6
        x = 1.2 + np.where(step, 0.03 * np.exp(-(time - 5e-6) / (x_settle / 3.0)), 0)
        y = 1.2 + np.where(step, -0.01 * np.exp(-(time - 5e-6) / (y_settle / 3.0)), 0)
        write_table(os.path.join(directory, "cm_step.txt"), time, x, y)
        frequency = np.logspace(3, 8, 200)
        for name in ("x", "y"):
            loop = 1e3 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 3e6)
            write_table(os.path.join(directory, f"loop_{name}.txt"), frequency,
                        20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))

    def test_worst_settle_both_orders(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 3e-6, 6e-6)
            status, first = run_post("cmfb", directory)
            self.write(directory, 6e-6, 3e-6)
            _, second = run_post("cmfb", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(first["cm_step_settle_us"], 6.0, delta=0.2)
        self.assertAlmostEqual(second["cm_step_settle_us"], 6.0, delta=0.2)
        self.assertAlmostEqual(first["cm_step_undershoot_pct"], 0.0, delta=0.1)
        self.assertAlmostEqual(first["cm_step_x_peak_mv"], 30.0, delta=0.1)
        self.assertAlmostEqual(first["cm_step_y_peak_mv"], -10.0, delta=0.1)

    def test_unsettled_step_fails_its_row(self):
        # a step that still rings at the end reads as the whole 20 us window
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 3e-6, 200e-6)
            status, figures = run_post("cmfb", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["cm_step_settle_us"], 20.0, delta=0.1)
        self.assertIn("pm_deg", figures)

    def test_short_record_fails(self):
        # a record that ends before twice the row's limit could pass an unsettled step
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 3e-6, 6e-6, end=12e-6)
            status, _ = run_post("cmfb", directory)
        self.assertEqual(status, 1)


class Startup(unittest.TestCase):
    def write(self, directory, settle, gain, wrong=(40e-6, 30e-6), end=280e-6):
        # common mode 2.2 V reached through a 20 mV step at the settle time, and a
        # 10 kHz tone from 130 us at the given gain
        time = np.arange(0, end + 1e-9, 0.2e-6)
        level = 2.2 + np.where(time < settle, 0.02, 0.0)
        write_table(os.path.join(directory, "startup_cm.txt"), time, level)
        tone = np.where(time >= 130e-6, 0.1 * np.sin(2 * np.pi * 10e3 * (time - 130e-6)), 0.0)
        write_table(os.path.join(directory, "startup_in.txt"), time, tone)
        write_table(os.path.join(directory, "startup_out.txt"), time, gain * tone)
        late = time <= 130e-6 + 1e-9
        for name, moment in zip(("x_high", "y_high"), wrong):
            write_table(os.path.join(directory, f"startup_{name}.txt"), time[late],
                        2.2 + np.where(time[late] < moment, 0.3, 0.0))

    def test_known_answer(self):
        # gain 0.9 is -0.915 dB
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 20e-6, 0.9)
            status, figures = run_post("startup", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["settle_us"], 20.0, delta=0.3)
        self.assertAlmostEqual(figures["tone_gain_db"], 20 * np.log10(0.9), delta=0.01)
        self.assertAlmostEqual(figures["settle_wrong_state_us"], 40.0, delta=0.3)

    def test_worst_wrong_state_both_orders(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 20e-6, 1.0, wrong=(60e-6, 30e-6))
            _, first = run_post("startup", directory)
            self.write(directory, 20e-6, 1.0, wrong=(30e-6, 60e-6))
            _, second = run_post("startup", directory)
        self.assertAlmostEqual(first["settle_wrong_state_us"], 60.0, delta=0.3)
        self.assertAlmostEqual(second["settle_wrong_state_us"], 60.0, delta=0.3)
        self.assertAlmostEqual(first["settle_x_high_us"], 60.0, delta=0.3)
        self.assertAlmostEqual(second["settle_y_high_us"], 60.0, delta=0.3)

    def test_record_without_a_settled_tone_period_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 20e-6, 1.0, end=200e-6)
            status, _ = run_post("startup", directory)
        self.assertEqual(status, 1)

    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, 20e-6, 1.0)
            os.remove(os.path.join(directory, "startup_y_high.txt"))
            status, _ = run_post("startup", directory)
        self.assertEqual(status, 1)


class VdsLoop(unittest.TestCase):
    NAMES = ("replica", "follower", "vsc", "csc", "feedforward")

    def write(self, directory, turned="", second_pole=None, zeta=0.5, settled=True):
        # 45 degree loops with their second pole at the crossing, one of them turned up by
        # a pair of right-half-plane poles at 1 kHz (359.8 degrees at the crossing, gain
        # unchanged) or given another second pole
        frequency = np.logspace(2, 9, 561)
        for name in self.NAMES:
            pole = second_pole if second_pole and name == "follower" else 1e6
            gain = 1e6 * np.hypot(1, 1e6 / pole)
            loop = gain / (1j * frequency + 1) / (1 + 1j * frequency / pole)
            if name == turned:
                loop = loop * ((1 + 1j * frequency / 1e3) / (1 - 1j * frequency / 1e3)) ** 2
            write_table(os.path.join(directory, f"loop_{name}.txt"), frequency,
                        20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
        # the drain falls by 1 mV after the step at 1 us
        time = np.linspace(0, 11e-6, 1101)
        after = np.clip(time - 1e-6, 0, None)
        natural = 2 * np.pi * (1e6 if settled else 0.1e6)
        damped = natural * np.sqrt(1 - zeta ** 2)
        rise = 1 - np.exp(-zeta * natural * after) * np.sin(damped * after + np.arccos(zeta)) / np.sqrt(1 - zeta ** 2)
        write_table(os.path.join(directory, "replica_step.txt"), time, 2.99 - 1e-3 * rise)

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory)
            status, figures = run_post("vds_loop", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["pm_deg"], 45.0, delta=0.5)
        self.assertAlmostEqual(figures["replica_step_drain_uv"], -1000.0, delta=1.0)
        self.assertAlmostEqual(figures["replica_step_overshoot_pct"], 16.30, delta=0.1)
        self.assertAlmostEqual(figures["replica_step_zeta"], 0.5, delta=0.003)
        self.assertAlmostEqual(figures["replica_step_pm_deg"], 51.8, delta=0.3)

    def test_turned_phase_reads_as_its_margin(self):
        # the turn must not lift the replica's margin to 404.8 degrees
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, turned="replica")
            status, figures = run_post("vds_loop", directory)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["replica_pm_deg"], 44.8, delta=0.5)
        self.assertAlmostEqual(figures["pm_deg"], 44.8, delta=0.5)

    def test_worst_loop_both_orders(self):
        # the follower's second pole at 3 MHz gives it 71.6 degrees, at 0.3 MHz 16.7
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, second_pole=3e6)
            _, wider = run_post("vds_loop", directory)
            self.write(directory, second_pole=0.3e6)
            _, narrower = run_post("vds_loop", directory)
        self.assertAlmostEqual(wider["follower_pm_deg"], 71.6, delta=0.5)
        self.assertAlmostEqual(wider["pm_deg"], 45.0, delta=0.5)
        self.assertAlmostEqual(narrower["follower_pm_deg"], 16.7, delta=0.5)
        self.assertAlmostEqual(narrower["pm_deg"], 16.7, delta=0.5)

    def test_monotonic_step(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, zeta=0.999999)
            status, figures = run_post("vds_loop", directory)
        self.assertEqual(status, 0)
        self.assertEqual(figures["replica_step_overshoot_pct"], 0.0)
        self.assertAlmostEqual(figures["replica_step_pm_deg"], 76.3, delta=0.1)

    def test_unsettled_step_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory, zeta=0.02, settled=False)
            status, _ = run_post("vds_loop", directory)
        self.assertEqual(status, 1)

    def test_missing_step_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            self.write(directory)
            os.remove(os.path.join(directory, "replica_step.txt"))
            status, figures = run_post("vds_loop", directory)
        self.assertEqual(status, 1)
        self.assertNotIn("replica_step_pm_deg", figures)


if __name__ == "__main__":
    unittest.main()
