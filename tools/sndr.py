#!/usr/bin/env python3
"""SNDR of a modulator's one-bit record in its signal band, from a windowed FFT."""

import argparse
import sys

import numpy as np

# The record is one decision a line ('0' or '1'), taken as -1 and +1. A 4-term Blackman-Harris window spreads a
# tone over its main lobe of +/-4 bins, so the tone's power is the sum over bins ksig-4 .. ksig+4, and DC's lobe
# (bins 0 .. 4) is left out. Noise and distortion are every other bin up to the band's edge. A record that is
# missing, holds anything but 0 and 1, or is not the stated length fails (exit 1).
#     python3 tools/sndr.py bits.txt --n 262144 --ksig 27 --fs 10e6 --band 19531.25   prints sndr_db = X
LOBE = 4     # half-width of the Blackman-Harris main lobe, in bins


def blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    w = 2.0 * np.pi * k / n
    return a[0] - a[1] * np.cos(w) + a[2] * np.cos(2 * w) - a[3] * np.cos(3 * w)


def sndr_db(x, ksig, kband):
    """SNDR (dB) of record x: the tone in bins ksig +/- LOBE against bins LOBE+1 .. kband less the tone's."""
    n = len(x)
    if ksig - LOBE <= LOBE or ksig + LOBE > kband or kband >= n // 2:
        raise ValueError(f"tone bin {ksig} and band edge {kband} do not fit a record of {n}")
    spec = np.abs(np.fft.rfft((x - np.mean(x)) * blackman_harris(n))) ** 2
    tone = spec[ksig - LOBE:ksig + LOBE + 1].sum()
    band = spec[LOBE + 1:kband + 1].sum()
    rest = band - tone
    if tone <= 0 or rest <= 0:
        raise ValueError("no tone or no noise in the band")
    return 10.0 * np.log10(tone / rest)


def read_bits(path, n):
    with open(path) as f:
        text = f.read().split()
    if len(text) != n:
        raise ValueError(f"{path}: {len(text)} decisions, expected {n}")
    if any(t not in ("0", "1") for t in text):
        raise ValueError(f"{path}: a line is neither 0 nor 1")
    return 2.0 * np.array([int(t) for t in text], dtype=float) - 1.0


def main(argv=None):
    ap = argparse.ArgumentParser(description="SNDR of a bitstream in its band")
    ap.add_argument("bits")
    ap.add_argument("--n", type=int, required=True, help="record length (decisions)")
    ap.add_argument("--ksig", type=int, required=True, help="tone's bin: whole cycles in the record")
    ap.add_argument("--fs", type=float, required=True, help="sampling rate (Hz)")
    ap.add_argument("--band", type=float, required=True, help="band edge (Hz)")
    ap.add_argument("--name", default="sndr_db")
    a = ap.parse_args(argv)
    try:
        x = read_bits(a.bits, a.n)
        kband = int(np.floor(a.band * a.n / a.fs))
        print(f"{a.name} = {sndr_db(x, a.ksig, kband):.3f}")
    except (OSError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
