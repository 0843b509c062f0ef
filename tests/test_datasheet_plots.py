"""Tests of tools/datasheet_plots.py's figures"""

# readers, spectrum, settling, wake markers and averages, on inputs with known answers; no matplotlib needed

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import datasheet_plots as dp  # noqa: E402
from words import DecodeError  # noqa: E402

MODEL_LOG = """model_a0 = 2023.01
model_a1 = 1939.25
model_vclip = 1.76346
model_vos = -3.13083e-14
model_eps = 0.00052012
model_vn = 0.000524804
model_psr = 4.4213e-05
model_vcmp = 0.0001
model_seed = 1
sndr_db = 70.142
"""
SWEEP_HEAD = "level,x,vin_v,ideal,word,err_lsb,word_noise,err_noise_lsb\n"


class Files(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.dir.cleanup()

    def file(self, text, name="f.txt"):
        path = os.path.join(self.dir.name, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path


class Figures(Files):
    def test_printed_lines_are_read(self):
        f = dp.read_figures(self.file("Note: no compatibility mode\nt_bit_us = 1.3214e+00\n  ugf_dm_mhz = 46.0569\n"
                                      "vod = 0.1 0.2\n"))
        self.assertEqual(f, {"t_bit_us": 1.3214, "ugf_dm_mhz": 46.0569})

    def test_one_name_with_two_values_fails(self):
        with self.assertRaises(DecodeError):
            dp.read_figures(self.file("a = 1\na = 2\n"))

    def test_a_missing_log_fails(self):
        with self.assertRaises(DecodeError):
            dp.read_figures(os.path.join(self.dir.name, "none.log"))

    def test_model_parameters(self):
        p = dp.model_parameters(self.file(MODEL_LOG))
        self.assertEqual(p["A0"], 2023.01)
        self.assertEqual(p["EPS"], 0.00052012)
        self.assertEqual(p["SEED"], 1)
        self.assertIsInstance(p["SEED"], int)
        self.assertEqual(set(p), set(dp.MODEL_KEYS))

    def test_a_missing_parameter_fails(self):
        with self.assertRaises(DecodeError):
            dp.model_parameters(self.file(MODEL_LOG.replace("model_vn = 0.000524804\n", "")))

    def test_a_garbled_parameter_fails(self):
        with self.assertRaises(DecodeError):
            dp.model_parameters(self.file(MODEL_LOG.replace("model_psr = 4.4213e-05", "model_psr = 4.42x-05")))
        with self.assertRaises(DecodeError):
            dp.model_parameters(self.file(MODEL_LOG.replace("model_seed = 1", "model_seed = 1.5")))

    def test_levels_table(self):
        self.assertEqual(dp.read_levels(self.file("dbfs,sndr_db\n-3,70.1\n0,40\n")), [(-3.0, 70.1), (0.0, 40.0)])
        with self.assertRaises(DecodeError):
            dp.read_levels(self.file("dbfs,sndr_db\n-3,70.1\n0,nan?\n"))
        with self.assertRaises(DecodeError):
            dp.read_levels(self.file("level,sndr\n-3,70.1\n0,40\n"))


class LevelCheck(Files):
    def test_a_sweep_that_misses_the_bench_at_minus_3_dbfs_fails(self):
        log = self.file("sndr_db = 70.142\n", "command.log")
        for table in ([(-3.0, 70.0), (0.0, 58.0)], [(-5.0, 70.142), (0.0, 58.0)]):
            with self.assertRaises(DecodeError):
                dp.draw_sndr_level(table, log, os.devnull)


class Sweep(Files):
    def test_signed_errors_both_ways(self):
        # a word 3 above its ideal and one 5 below; the noisy column the other way round
        text = SWEEP_HEAD + "0,0.25,0.725,16384.00,16387,3.00,16379,5.00\n1,0.5,0.9,32768.00,32763,5.00,32771,3.00\n"
        x, e, en = dp.read_sweep(self.file(text))
        self.assertEqual(list(x), [0.25, 0.5])
        self.assertEqual(list(e), [3.0, -5.0])
        self.assertEqual(list(en), [-5.0, 3.0])

    def test_words_that_disagree_with_the_errors_fail(self):
        with self.assertRaises(DecodeError):
            dp.read_sweep(self.file(SWEEP_HEAD + "0,0.25,0.725,16384.00,16387,6.00,16379,5.00\n"))

    def test_garbled_or_headless_tables_fail(self):
        with self.assertRaises(DecodeError):
            dp.read_sweep(self.file(SWEEP_HEAD + "0,0.25,0.725,16384.00,1638x,3.00,16379,5.00\n"))
        with self.assertRaises(DecodeError):
            dp.read_sweep(self.file("0,0.25,0.725,16384.00,16387,3.00,16379,5.00\n"))
        with self.assertRaises(DecodeError):
            dp.read_sweep(self.file(SWEEP_HEAD))
        with self.assertRaises(DecodeError):
            dp.read_sweep(os.path.join(self.dir.name, "none.csv"))


class Spectrum(unittest.TestCase):
    N = 1 << 14

    def tone(self, amp, k):
        return amp * np.sin(2 * np.pi * k * np.arange(self.N) / self.N + 0.4)

    def test_full_scale_reads_0_dbfs_and_half_reads_minus_6(self):
        for amp, want in ((1.0, 0.0), (0.5, -6.02)):
            k, db = dp.blackman_harris_spectrum(self.tone(amp, 27))
            self.assertEqual(k[np.argmax(db)], 27)
            self.assertAlmostEqual(db.max(), want, delta=0.02)

    def test_the_frequency_axis_is_the_bin(self):
        k, db = dp.blackman_harris_spectrum(self.tone(0.5, 300) + self.tone(0.25, 40))
        self.assertEqual(k[np.argmax(db)], 300)
        self.assertAlmostEqual(db[list(k).index(40)], -12.04, delta=0.05)


def pulse(t, rise, fall, high=1.8):
    return np.where((t >= rise) & (t < fall), high, 0.0)


class Settle(unittest.TestCase):
    def table(self, taus, steps):
        # two long phi2 pulses, 10-260 ns and 310-560 ns, each an exponential step of its own time constant from
        # its rise, on a 0.01 ns grid
        t = np.arange(0, 600e-9, 0.01e-9)
        p2 = pulse(t, 10e-9, 260e-9) + pulse(t, 310e-9, 560e-9)
        vod = np.zeros_like(t)
        for t0, tau, step in zip((10e-9, 310e-9), taus, steps):
            vod += step * (1 - np.exp(-np.maximum(t - t0, 0.0) / tau))
        return {"time": list(t), "vod": list(vod), "p2": list(p2), "vdda": [1.8] * len(t)}

    @staticmethod
    def expected(tau, step):
        # last moment the step is more than tol from its settled value (reached long before the window)
        return tau * math.log(abs(step) / dp.SETTLE_TOL)

    def test_time_constants_read_back_in_both_orders(self):
        for taus in ((4e-9, 6e-9), (6e-9, 4e-9)):
            table = self.table(taus, (0.35, -0.35))
            for after, tau, step, v_set in ((0.0, taus[0], 0.35, 0.35), (300e-9, taus[1], -0.35, 0.0)):
                s = dp.settle_step(table, after)
                self.assertAlmostEqual(s["t_settle"], self.expected(tau, step), delta=0.02e-9)
                self.assertAlmostEqual(s["t0"], 10e-9 + after, delta=0.02e-9)
                self.assertAlmostEqual(s["t1"], 260e-9 + after, delta=0.02e-9)
                self.assertAlmostEqual(s["v_end"], v_set, delta=1e-6)

    def test_a_bench_that_printed_another_settling_time_fails(self):
        # checked before anything is drawn: 4 ns and 0.35 V settle in 27.6 ns, the log says 35.38
        log = os.path.join(tempfile.mkdtemp(), "run.log")
        with open(log, "w") as stream:
            stream.write("t_settle_a_ns = 35.38\ntphi2_ns = 46\n")
        with self.assertRaises(DecodeError):
            dp.draw_settle(self.table((4e-9, 6e-9), (0.35, -0.35)), log, os.devnull)

    def test_a_settled_output_reads_zero(self):
        s = dp.settle_step(self.table((0.1e-9, 0.1e-9), (0.35, 0.35)), 0.0)
        self.assertLess(s["t_settle"], 2e-9)
        self.assertAlmostEqual(s["v_end"] - s["v0"], 0.35, delta=1e-6)

    def test_no_phi2_after_the_time_fails(self):
        with self.assertRaises(DecodeError):
            dp.settle_step(self.table((4e-9, 4e-9), (0.35, 0.35)), 350e-9)

    def test_a_missing_column_fails(self):
        table = self.table((4e-9, 4e-9), (0.35, 0.35))
        del table["p2"]
        with self.assertRaises(DecodeError):
            dp.settle_step(table, 0.0)


class Wake(unittest.TestCase):
    def table(self, release):
        t = np.arange(0, 4e-6, 0.5e-9)
        pd = np.where(t < 1.0e-6, 1.8, 0.0)
        # rst_int high from 0.2 us (low before it, a fall at 0.1 us before PD that must be passed over) until release
        rst = np.where((t < 0.1e-6) | ((t >= 0.2e-6) & (t < release)), 1.8, 0.0)
        # phi1 high for 45 ns from 10 ns + n 100 ns
        p1 = np.where(((t - 10e-9) % 100e-9) < 45e-9, 1.8, 0.0)
        return {"time": list(t), "pd": list(pd), "xdut.rst_int": list(rst), "xdut.xmod.p1": list(p1),
                "vddd": [1.8] * len(t)}

    def test_marks(self):
        for release, bit in ((2.305e-6, 2.31e-6 + 8e-9), (2.315e-6, 2.41e-6 + 8e-9)):
            m = dp.wake_marks(self.table(release))
            self.assertAlmostEqual(m["t_pd"], 1.0e-6, delta=1e-9)
            self.assertAlmostEqual(m["t_release"], release, delta=1e-9)
            self.assertAlmostEqual(m["t_bit"], bit, delta=1e-9)

    def test_a_missing_column_fails(self):
        table = self.table(2.3e-6)
        del table["vddd"]
        with self.assertRaises(DecodeError):
            dp.wake_marks(table)

    def test_a_bench_that_printed_another_first_bit_fails(self):
        log = os.path.join(tempfile.mkdtemp(), "run.log")
        with open(log, "w") as stream:
            stream.write("t_bit_us = 1.418\n")             # the next phi1 rise: 100 ns late
        with self.assertRaises(DecodeError):
            dp.draw_power(self.table(2.305e-6), log, os.devnull)

    def test_no_release_fails(self):
        with self.assertRaises(DecodeError):
            dp.wake_marks(self.table(5e-6))


class Currents(unittest.TestCase):
    def test_window_average_of_a_square_wave(self):
        # 40 uA for the first 25 ns of every 100 ns, on uneven points: 10 uA averaged over 100 ns
        t = np.sort(np.concatenate((np.arange(0, 1e-6, 0.1e-9), np.random.default_rng(3).uniform(0, 1e-6, 999))))
        t = np.unique(t)
        y = np.where((t % 100e-9) < 25e-9, 40e-6, 0.0)
        avg = dp.window_average(t, y, 100e-9)
        late = t > 200e-9
        self.assertAlmostEqual(float(np.mean(avg[late])), 10e-6, delta=0.2e-6)
        self.assertLess(float(np.max(np.abs(avg[late] - 10e-6))), 1.0e-6)

    def test_average_over_a_window(self):
        # a ramp of 1 a second from 0 to 10 s: its mean over 2..6 s is 4, over 6..2 or past the end it fails
        t = [0.0, 1.0, 2.5, 7.0, 10.0]
        self.assertAlmostEqual(dp.average(t, t, 2.0, 6.0), 4.0, places=12)
        self.assertAlmostEqual(dp.average(t, [3.0] * 5, 0.0, 10.0), 3.0, places=12)
        for start, stop in ((6.0, 2.0), (2.0, 11.0)):
            with self.assertRaises(DecodeError):
                dp.average(t, t, start, stop)

    def test_window_average_of_a_constant_and_of_a_ramp(self):
        t = np.linspace(0, 1e-6, 1001)
        self.assertTrue(np.allclose(dp.window_average(t, np.full_like(t, 3.0), 100e-9), 3.0))
        ramp = dp.window_average(t, t * 1e6, 100e-9)       # the mean of a ramp over the last 100 ns: t - 50 ns
        self.assertAlmostEqual(ramp[-1], 1.0 - 0.05, delta=1e-9)
        self.assertAlmostEqual(ramp[500], 0.5 - 0.05, delta=1e-9)

    def test_supply_current_sign(self):
        # ngspice reads a source that delivers 40 uA as -40 uA; the IBIAS pin's ammeter reads what flows in
        i_vdda, i_ibias = dp.supply_currents({"i(vsup_a)": [-40e-6, -41e-6], "i(vam_ibias)": [2e-6, 2e-6]})
        self.assertEqual(list(i_vdda), [40e-6, 41e-6])
        self.assertEqual(list(i_ibias), [2e-6, 2e-6])


if __name__ == "__main__":
    unittest.main()
