"""Tests of tools/sndr.py, the SNDR of a one-bit record, on records with known answers."""

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import sndr  # noqa: E402
from toolrun import run_main  # noqa: E402

N = 1 << 18
KSIG = 27
FS = 10e6
BAND = 19531.25
KBAND = int(BAND * N / FS)          # 512


def tone_and_noise(amp, sigma, seed=7):
    n = np.arange(N)
    noise = np.random.default_rng(seed).normal(0.0, sigma, N)
    return amp * np.sin(2 * np.pi * KSIG * n / N + 0.3) + noise


def expected_snr_db(amp, sigma):
    # white noise of variance sigma^2 puts sigma^2 sum(w^2) in each bin; the tone's lobe holds N (amp^2/2) sum(w^2)/2
    bins = KBAND - sndr.LOBE - (2 * sndr.LOBE + 1)
    return 10 * math.log10(N * amp ** 2 / (4 * bins * sigma ** 2))


class KnownRecords(unittest.TestCase):
    def test_sine_in_white_noise(self):
        got = sndr.sndr_db(tone_and_noise(0.5, 0.05), KSIG, KBAND)
        self.assertAlmostEqual(got, expected_snr_db(0.5, 0.05), delta=0.3)

    def test_twice_the_amplitude_reads_6_db_more(self):
        one = sndr.sndr_db(tone_and_noise(0.25, 0.05), KSIG, KBAND)
        two = sndr.sndr_db(tone_and_noise(0.5, 0.05), KSIG, KBAND)
        self.assertAlmostEqual(two - one, 20 * math.log10(2), delta=0.05)

    def test_noise_out_of_band_is_not_counted(self):
        # the same tone with a strong tone far above the band's edge reads the same
        x = tone_and_noise(0.5, 0.05)
        far = x + 0.5 * np.sin(2 * np.pi * 4 * KBAND * np.arange(N) / N)
        self.assertAlmostEqual(sndr.sndr_db(far, KSIG, KBAND), sndr.sndr_db(x, KSIG, KBAND), delta=0.05)

    def test_a_tone_outside_the_band_fails(self):
        with self.assertRaises(ValueError):
            sndr.sndr_db(tone_and_noise(0.5, 0.05), KBAND + 10, KBAND)


def bits_text(x):
    return "".join("1\n" if v > 0 else "0\n" for v in x)


class Records(unittest.TestCase):
    OPTS = ["--n", str(N), "--ksig", str(KSIG), "--fs", str(FS), "--band", str(BAND)]

    def test_a_record_reads_as_the_function_does(self):
        x = tone_and_noise(0.5, 0.3)
        code, values, _ = run_main(sndr.main, bits_text(x), self.OPTS)
        self.assertEqual(code, 0)
        want = sndr.sndr_db(np.where(x > 0, 1.0, -1.0), KSIG, KBAND)
        self.assertAlmostEqual(float(values["sndr_db"]), want, delta=0.01)

    def test_missing_record_fails(self):
        code, values, err = run_main(sndr.main, None, self.OPTS)
        self.assertEqual(code, 1)
        self.assertEqual(values, {})

    def test_truncated_record_fails(self):
        x = tone_and_noise(0.5, 0.3)
        code, values, err = run_main(sndr.main, bits_text(x[:-100]), self.OPTS)
        self.assertEqual(code, 1)
        self.assertIn("expected", err)

    def test_garbled_record_fails(self):
        text = bits_text(tone_and_noise(0.5, 0.3)).replace("1\n", "x\n", 1)
        code, values, err = run_main(sndr.main, text, self.OPTS)
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
