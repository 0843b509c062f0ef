#!/usr/bin/env python3
"""Datasheet curves from bench runs (drawing needs matplotlib)"""

# Drawing needs matplotlib (pip install matplotlib); the figures under it (the level sweep, the spectrum, the
# markers) need only numpy, and tests/test_datasheet_plots.py runs without matplotlib. doc/plots.md lists the runs.
#   datasheet_plots.py sndr-sweep MODEL_LOG RUN_DIR [-j N]   the model at each input level, its parameters from the
#                                                            model bench's log: RUN_DIR/sndr_level.csv
#   datasheet_plots.py sndr-level CSV MODEL_LOG OUT.png      SNDR against input level
#   datasheet_plots.py spectrum BITS MODEL_LOG OUT.png       the bitstream's spectrum at -3 dBFS
#   datasheet_plots.py settle SETTLE.DAT SETTLE_LOG OUT.png  the integrator's full-scale phi2 step (test A)
#   datasheet_plots.py loop STB.DAT STB_LOG OUT.png          loop gain and phase of the DM and CM loops
#   datasheet_plots.py word-error SWEEP.CSV OUT.png          word error against DC level (model and decimator)
#   datasheet_plots.py power POWER.DAT WAKE_LOG OUT.png      analog supply current through power-down and wake-up
# A figure that can't be read (a missing file, column or printed figure, a garbled line) or that disagrees with
# the figure its bench printed exits 1.

import argparse
import concurrent.futures
import csv
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import deckrun  # noqa: E402
import modelbench  # noqa: E402
import sndr  # noqa: E402
import words  # noqa: E402
from words import DecodeError  # noqa: E402

# the model bench's record: 10 MHz, 2^18 cycles, the tone on bin 27 (1030 Hz), band edge 19.53 kHz at OSR 256,
# and the testbed's VDDA ripple amplitude, as its sndr_db takes them
FS, NBITS, KSIG, BAND, RIPPLE = modelbench.FS, modelbench.NBITS, modelbench.KSIG, modelbench.BAND, modelbench.RIPPLE
LEVELS_DBFS = [-80, -75, -70, -65, -60, -55, -50, -45, -40, -35, -30, -25, -20, -15, -10, -5, -3, 0]
SNDR_LIMIT_DB = 60.0             # the specification's SNDR at -3 dBFS
SETTLE_TOL = 0.001 * 0.35        # 0.1% of the full-scale step at g = 1/4, as benches/settle.sp
SETTLE_END = 1e-9                # settle_measure.inc averages the settled value over the 20 ns that end 1 ns
SETTLE_WINDOW = 20e-9            # before the long phi2's P2 falls
BIT_VALID = 8e-9                 # BIT is valid 8 ns after phi1 rises (the ports table's BIT timing)
MODEL_KEYS = ("A0", "A1", "EPS", "VOS", "VN", "PSR", "VCMP", "VCLIP", "SEED")
FIGURE = deckrun.FIGURE   # a "name = number" line, as the command benches read them


# ---- reading runs

def read_figures(path):
    """{name: value} of every 'name = number' line a bench printed; the same name printed twice with two values
    is a garbled log and fails."""
    try:
        with open(path) as stream:
            lines = stream.read().split("\n")
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        m = FIGURE.match(line)
        if m:
            name, value = m.group(1).lower(), float(m.group(2))
            if name in figures and figures[name] != value:
                raise DecodeError(f"{path}: {name} printed twice, {figures[name]:g} and {value:g}")
            figures[name] = value
    return figures


def need(figures, name, where):
    if name not in figures:
        raise DecodeError(f"{where} printed no {name}")
    return figures[name]


def model_parameters(log):
    """The model's parameters as the model bench printed them (model_a0 = ... etc.): every one must be there."""
    figures = read_figures(log)
    params = {key: need(figures, f"model_{key.lower()}", log) for key in MODEL_KEYS}
    if params["SEED"] != int(params["SEED"]):
        raise DecodeError(f"{log}: model_seed is not a whole number")
    params["SEED"] = int(params["SEED"])
    return params


def read_sweep(path):
    """x (fraction of the span) and the signed word errors (LSB) without and with noise, from tb_sweep's CSV."""
    want = ["level", "x", "vin_v", "ideal", "word", "err_lsb", "word_noise", "err_noise_lsb"]
    try:
        with open(path) as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error}") from None
    if not rows or [name.strip() for name in rows[0]] != want:
        raise DecodeError(f"{path}: the header is not {','.join(want)}")
    if len(rows) < 2:
        raise DecodeError(f"{path} holds no levels")
    x, err, err_noise = [], [], []
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(v) for v in row]
        except ValueError:
            raise DecodeError(f"{path} line {number}: not a number") from None
        if len(values) != len(want) or not all(math.isfinite(v) for v in values):
            raise DecodeError(f"{path} line {number}: {len(values)} fields or not finite")
        _, xi, _, ideal, word, e_abs, word_n, e_n_abs = values
        # the CSV's errors are magnitudes: its words must agree with them
        if abs(abs(word - ideal) - e_abs) > 0.01 or abs(abs(word_n - ideal) - e_n_abs) > 0.01:
            raise DecodeError(f"{path} line {number}: the words and errors disagree")
        x.append(xi)
        err.append(word - ideal)
        err_noise.append(word_n - ideal)
    return np.array(x), np.array(err), np.array(err_noise)


# ---- figures

def level_name(dbfs):
    return f"dbfs_{'m' if dbfs < 0 else 'p'}{abs(dbfs):g}"


def sndr_sweep(log, run_dir, jobs=1):
    """Runs the model (as the model bench does, with its ripple) at every level of LEVELS_DBFS; [(dbfs, sndr_db)]."""
    params = model_parameters(log)
    run_dir = os.path.abspath(run_dir)     # the model runs in each level's folder

    def one(dbfs):
        _, folder = modelbench.run_model(run_dir, params, {"DC": 0, "RIPPLE": RIPPLE, "DBFS": float(dbfs)},
                                         level_name(dbfs))
        return dbfs, modelbench.sndr_of(folder)

    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        return list(pool.map(one, LEVELS_DBFS))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)   # a failed level stops the levels not yet started


def read_levels(path):
    try:
        with open(path) as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != ["dbfs", "sndr_db"] or len(rows) < 3:
        raise DecodeError(f"{path}: no dbfs,sndr_db table")
    try:
        return [(float(a), float(b)) for a, b in rows[1:]]
    except ValueError:
        raise DecodeError(f"{path}: a line is not two numbers") from None


def blackman_harris_spectrum(x):
    """Bins 1 .. n/2 - 1 and their level in dBFS: a full-scale sine (amplitude 1 in the record's +/-1 units)
    on a bin reads 0 dBFS at its peak (the window's coherent gain, sum(w) / 2, divided out)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    w = sndr.blackman_harris(n)
    spec = np.abs(np.fft.rfft((x - np.mean(x)) * w)) / (np.sum(w) / 2.0)
    k = np.arange(1, n // 2)
    return k, 20.0 * np.log10(np.maximum(spec[1:n // 2], 1e-12))


def falling_edges(time, values, level):
    return words.rising_edges(time, [-v for v in values], -level)


def first_after(edges, when, what):
    later = [t for t in edges if t > when]
    if not later:
        raise DecodeError(f"no {what} after {when * 1e6:.4g} us")
    return later[0]


def settle_step(table, after, tol=SETTLE_TOL):
    """benches/settle.sp's reading (benches/inc/settle_measure.inc) of the test whose long phi2 rises first after
    `after` (s): P2's rise t0 and fall t1 (at half VDDA's last value), OUTP - OUTN at t0, the settled value (its
    average over the 20 ns that end 1 ns before P2 falls) and t_settle, from t0 to the last moment before that
    window that the output leaves the band of tol about the settled value (interpolated; 0 if never)."""
    time = np.asarray(words.column(table, "time"), dtype=float)
    vod, p2, vdda = (np.asarray(words.column(table, name), dtype=float) for name in ("vod", "p2", "vdda"))
    vth = 0.5 * vdda[-1]
    t0 = first_after(words.rising_edges(list(time), list(p2), vth), after, "P2 rise")
    t1 = first_after(falling_edges(list(time), list(p2), vth), t0, "P2 fall")
    w0, w1 = t1 - SETTLE_WINDOW - SETTLE_END, t1 - SETTLE_END
    grid = np.linspace(w0, w1, 401)
    v_set = float(np.mean(np.interp(grid, time, vod)))
    v0 = float(np.interp(t0, time, vod))
    inside = (time > t0) & (time < w0)
    excess = np.where(inside, np.abs(vod - v_set) - tol, -tol)
    t_settle = 0.0
    for i in range(len(time) - 1, 0, -1):
        if excess[i - 1] > 0 >= excess[i]:
            t_cross = time[i - 1] + (time[i] - time[i - 1]) * excess[i - 1] / (excess[i - 1] - excess[i])
            t_settle = t_cross - t0
            break
    return {"t0": t0, "t1": t1, "w0": w0, "w1": w1, "v0": v0, "v_end": v_set, "t_settle": t_settle}


def wake_marks(table):
    """PD's fall, rst_int's fall after it (the integrator's release) and the first valid bit (the first phi1 rise
    after the release, plus 8 ns), as benches/wake.sp reads them; thresholds at half VDDD's last value."""
    time = words.column(table, "time")
    vth = 0.5 * words.column(table, "vddd")[-1]
    t_pd = first_after(falling_edges(time, words.column(table, "pd"), vth), time[0], "PD fall")
    t_rel = first_after(falling_edges(time, words.column(table, "xdut.rst_int"), vth), t_pd, "rst_int fall")
    t_p1 = first_after(words.rising_edges(time, words.column(table, "xdut.xmod.p1"), vth), t_rel, "phi1 rise")
    return {"t_pd": t_pd, "t_release": t_rel, "t_bit": t_p1 + BIT_VALID}


def average(time, values, start, stop):
    """Time average of values over [start, stop] (trapezoids, ends interpolated)."""
    if not time[0] <= start < stop <= time[-1]:
        raise DecodeError(f"the window {start:.4g}..{stop:.4g} s is not inside the table")
    points = [(start, words.value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, words.value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def window_average(time, values, width):
    """The time average of values over the `width` before each point (trapezoids; over what there is near the
    start), at the solver's uneven points."""
    t = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float)
    q = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    start = np.maximum(t - width, t[0])
    q_start = np.interp(start, t, q)
    span = t - start
    out = np.empty_like(y)
    some = span > 0
    out[some] = (q[some] - q_start[some]) / span[some]
    out[~some] = y[~some]
    return out


def supply_currents(table):
    """I(VDDA) and the IBIAS pin's current (A), each as the current the macro draws."""
    return (-np.array(words.column(table, "i(vsup_a)")), np.array(words.column(table, "i(vam_ibias)")))


# ---- drawing (matplotlib)

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=100)


def draw_sndr_level(table, log, out):
    bench = need(read_figures(log), "sndr_db", log)
    at3 = [s for d, s in table if d == -3]
    if len(at3) != 1 or abs(at3[0] - bench) > 0.01:
        raise DecodeError(f"the sweep's -3 dBFS point {at3} is not the model bench's sndr_db {bench:.3f}")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    d = [a for a, _ in table]
    s = [b for _, b in table]
    ax.plot(d, s, "o-", ms=3.5, lw=1, label="model, tt, 50 mV VDDA ripple")
    ax.axhline(SNDR_LIMIT_DB, color="r", ls="--", lw=0.8, label=f"{SNDR_LIMIT_DB:g} dB: the limit at -3 dBFS")
    ax.plot([-3], at3, "s", ms=7, mfc="none", color="r", label=f"-3 dBFS: {at3[0]:.1f} dB")
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR in 19.53 kHz (dB)")
    ax.set_xlim(-82, 2)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("SNDR against input level: modulator model at tt (block parameters from bench model),\n"
                 "1030 Hz sine, 2^18 cycles, OSR 256, Blackman-Harris", fontsize=8)
    save(fig, out)


def draw_spectrum(bits, log, out):
    x = sndr.read_bits(bits, NBITS)
    k, db = blackman_harris_spectrum(x)
    kband = int(np.floor(BAND * NBITS / FS))
    s = sndr.sndr_db(x, KSIG, kband)
    bench = need(read_figures(log), "sndr_db", log)
    if abs(s - bench) > 0.01:
        raise DecodeError(f"{bits}: SNDR {s:.3f} dB is not the model bench's sndr_db {bench:.3f}")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    ax.semilogx(k * FS / NBITS, db, lw=0.3, color="C0", rasterized=True)
    ax.axvline(BAND, color="r", ls="--", lw=0.8)
    ax.text(BAND * 1.1, -20, "band edge\n19.53 kHz", fontsize=7, color="r")
    ax.set_xlim(FS / NBITS, FS / 2)
    ax.set_ylim(-150, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per 38.1 Hz bin (Blackman-Harris)")
    ax.grid(True, lw=0.3, which="major")
    ax.set_title(f"bitstream spectrum, -3 dBFS sine at 1030 Hz, 2^18 cycles: modulator model at tt (bench model,\n"
                 f"its run sine_ripple), SNDR {s:.1f} dB in 19.53 kHz", fontsize=8)
    save(fig, out)


def draw_settle(table, log, out):
    step = settle_step(table, 1.0e-6)
    figures = read_figures(log)
    printed = need(figures, "t_settle_a_ns", log)
    normal_end = step["t0"] + 1e-9 * need(figures, "tphi2_ns", log)
    if abs(step["t_settle"] * 1e9 - printed) > 0.01:
        raise DecodeError(f"t_settle of test A {step['t_settle'] * 1e9:.3f} ns is not the bench's {printed:.3f} ns")
    time = np.array(words.column(table, "time"))
    vod = np.array(words.column(table, "vod"))
    p2 = np.array(words.column(table, "p2"))
    keep = (time > step["t0"] - 5e-9) & (time < step["t0"] + 100e-9)
    t = (time[keep] - step["t0"]) * 1e9
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.2))
    a1.plot(t, vod[keep], lw=1, label="OUTP - OUTN")
    a1.set_ylabel("OUTP - OUTN (V)")
    b = a1.twinx()
    b.plot(t, p2[keep], lw=0.7, color="0.6", label="P2")
    b.set_ylabel("P2 (V)", fontsize=8)
    a1.set_title("integrator settling, test A: full-scale step in a long phi2 (VIN at 0.99 of the span, DAC at\n"
                 "VMIN); tt, extracted integrator core (bench settle); the first 100 ns of 250", fontsize=8)
    err = (vod[keep] - step["v_end"]) * 1e3
    a2.plot(t, err, lw=1)
    a2.axhspan(-SETTLE_TOL * 1e3, SETTLE_TOL * 1e3, color="g", alpha=0.2, label="0.1% of 0.35 V")
    a2.axvline(step["t_settle"] * 1e9, color="k", ls="--", lw=0.8,
               label=f"t_settle {step['t_settle'] * 1e9:.2f} ns")
    a2.axvline((normal_end - step["t0"]) * 1e9, color="0.4", lw=0.8, label="a normal phi2 ends")
    a2.set_ylim(-3, 3)
    a2.set_ylabel("from the settled value (mV)")
    a2.set_xlabel("time from P2 rise (ns)")
    a2.legend(fontsize=7, loc="upper right")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    save(fig, out)


def draw_loop(table, log, out):
    figs = read_figures(log)
    ugf_dm, pm_dm = need(figs, "ugf_dm_mhz", log), need(figs, "pm_dm_deg", log)
    ugf_cm, pm_cm = need(figs, "ugf_cm_mhz", log), need(figs, "pm_cm_deg", log)
    gain = need(figs, "dc_gain_db", log)
    f = np.array(words.column(table, "frequency"))
    plt = pyplot()
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.4))
    for key, label, style in (("dm2", "DM, phi2", "C0-"), ("dm1", "DM, phi1", "C0:"),
                              ("cm2", "CM, phi2", "C1-"), ("cm1", "CM, phi1", "C1:")):
        m = np.array(words.column(table, f"m_{key}"))
        p = np.array(words.column(table, f"p_{key}"))
        a1.semilogx(f, 20 * np.log10(np.maximum(m, 1e-12)), style, lw=1, label=label)
        a2.semilogx(f, p, style, lw=1, label=label)
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("|T| (dB)")
    a1.set_ylim(-60, 100)
    a1.legend(fontsize=7, ncol=2)
    a2.set_ylabel("180 + phase(T) (deg)")
    a2.set_ylim(-30, 250)
    a2.set_xlabel("frequency (Hz)")
    for a in (a1, a2):
        a.grid(True, lw=0.3)
    a1.set_title(f"the drawn core's loops at tt, extracted (bench stb): crossover in phi2 DM {ugf_dm:.1f} MHz, CM {ugf_cm:.1f} "
                 f"MHz;\nphase margin (worse of phi1, phi2) DM {pm_dm:.1f} deg, CM {pm_cm:.1f} deg; OTA gain "
                 f"{gain:.1f} dB at 1 kHz", fontsize=8)
    save(fig, out)


def draw_word_error(path, out):
    x, err, err_noise = read_sweep(path)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.6))
    ax.plot(x, err, "o-", ms=3, lw=0.8, label="no noise")
    ax.plot(x, err_noise, "s-", ms=3, lw=0.8, label="0.525 mV rms a sample (noise at tt)")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("DC level (fraction of the span VMIN .. VMAX)")
    ax.set_ylabel("WORD - ideal (LSB)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("word error against DC level: modulator model (its typical parameters) and the decimator RTL,\n"
                 "64 levels at (i + 15/16) / 64 of the span (tests/logic/tb_sweep.sv, as make sweep64)", fontsize=8)
    save(fig, out)


def draw_power(table, log, out):
    marks = wake_marks(table)
    printed = need(read_figures(log), "t_bit_us", log)
    if abs((marks["t_bit"] - 1e-6) * 1e6 - printed) > 1e-3:
        raise DecodeError(f"first valid bit at {(marks['t_bit'] - 1e-6) * 1e6:.4f} us after 1 us, the bench "
                          f"printed {printed:.4f}")
    time = np.array(words.column(table, "time"))
    i_vdda, i_ibias = supply_currents(table)
    avg = window_average(time, i_vdda, 100e-9)
    avg_all = window_average(time, i_vdda + i_ibias, 100e-9)
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    t = time * 1e6
    ax.plot(t, i_vdda * 1e6, lw=0.3, color="0.75", label="I(VDDA), solver points", rasterized=True)
    ax.plot(t, avg * 1e6, lw=1.1, color="C0", label="I(VDDA), 100 ns average")
    ax.plot(t, avg_all * 1e6, lw=0.9, color="C1", ls="--", label="I(VDDA) + I(IBIAS), 100 ns average")
    top = 1.6 * max(avg_all)
    for key, label, side in (("t_pd", "PD falls", 1), ("t_release", "integrator released", -1),
                             ("t_bit", "first valid bit", 1)):
        ax.axvline(marks[key] * 1e6, color="k", ls=":", lw=0.8)
        ax.text(marks[key] * 1e6 + 0.02 * side, 0.97 * top * 1e6, label, fontsize=7, rotation=90, va="top",
                ha="left" if side > 0 else "right")
    pd_ua = 1e6 * average(list(time), list(i_vdda + i_ibias), 0.5e-6, marks["t_pd"] - 10e-9)
    run_ua = 1e6 * average(list(time), list(i_vdda + i_ibias), time[-1] - 1e-6, time[-1])
    ax.text(0.05, 0.55 * top * 1e6, f"I(VDDA) + I(IBIAS), mean:\npowered down (0.5 us .. PD) {pd_ua * 1e3:.1f} nA\n"
            f"running (last 1 us) {run_ua:.1f} uA", fontsize=7)
    ax.set_ylim(-0.05 * top * 1e6, top * 1e6)
    ax.set_xlim(0, t[-1])
    ax.set_xlabel("time (us)")
    ax.set_ylabel("uA")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("analog supply current of one column through power-down, wake-up and running: tt, extracted\n"
                 "integrator core (bench wake); the spikes of the solver points run off the scale", fontsize=8)
    save(fig, out)


# ---- command line

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="what", required=True)
    s = sub.add_parser("sndr-sweep")
    s.add_argument("log")
    s.add_argument("run_dir")
    s.add_argument("-j", type=int, default=1)
    for name, args in (("sndr-level", ("csv", "log")), ("spectrum", ("bits", "log")), ("settle", ("dat", "log")),
                       ("loop", ("dat", "log")), ("word-error", ("csv",)), ("power", ("dat", "log"))):
        p = sub.add_parser(name)
        for arg in args:
            p.add_argument(arg)
        p.add_argument("out")
    a = ap.parse_args(argv)
    try:
        if a.what == "sndr-sweep":
            os.makedirs(a.run_dir, exist_ok=True)
            table = sndr_sweep(a.log, a.run_dir, a.j)
            with open(os.path.join(a.run_dir, "sndr_level.csv"), "w") as stream:
                stream.write("dbfs,sndr_db\n" + "".join(f"{d:g},{v:.3f}\n" for d, v in table))
            for d, v in table:
                print(f"sndr_{level_name(d)}_db = {v:.3f}")
        elif a.what == "sndr-level":
            draw_sndr_level(read_levels(a.csv), a.log, a.out)
        elif a.what == "spectrum":
            draw_spectrum(a.bits, a.log, a.out)
        elif a.what == "settle":
            draw_settle(words.read_table(a.dat, equal_times=True), a.log, a.out)
        elif a.what == "loop":
            draw_loop(read_frequency_table(a.dat), a.log, a.out)
        elif a.what == "word-error":
            draw_word_error(a.csv, a.out)
        elif a.what == "power":
            draw_power(words.read_table(a.dat, equal_times=True), a.log, a.out)
    except (DecodeError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # the model bench's BenchError and subprocess failures
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


def read_frequency_table(path):
    """An .ac wrdata table: its first column is frequency (read_table names it 'time')."""
    table = words.read_table(path)
    table["frequency"] = table["time"]
    return table


if __name__ == "__main__":
    sys.exit(main())
