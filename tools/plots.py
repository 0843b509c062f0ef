#!/usr/bin/env python3
"""The datasheet's plots, from bench runs (ngspice; the integrator core extracted, the other blocks schematic):

  plots.py waves WAVES.DAT OUT.png   integrator outputs, phases and BIT over a few cycles (bench waves)
  plots.py rows ROWS.DAT OUT.png     each row's word against its ideal (bench rows, decoded by words.py)

Needs matplotlib (pip install matplotlib); nothing in CI uses it.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import words  # noqa: E402


def waves(table_path, out):
    table = words.read_table(table_path)
    t = [x * 1e6 for x in table["time"]]
    keep = [i for i, x in enumerate(t) if 2.2 <= x <= 3.3]
    t = [t[i] for i in keep]

    def col(name):
        values = words.column(table, name)
        return [values[i] for i in keep]

    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2))
    axes[0].plot(t, col("clk"), label="CLK", lw=0.8)
    axes[0].plot(t, col("xdut.xmod.p1"), label="phi1", lw=0.8)
    axes[0].plot(t, col("xdut.xmod.p2"), label="phi2", lw=0.8)
    axes[0].plot(t, col("xdut.rst_int"), label="rst_int", lw=0.8, ls="--")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7, ncol=4)
    axes[1].plot(t, col("xdut.xmod.outp"), label="OUTP", lw=0.9)
    axes[1].plot(t, col("xdut.xmod.outn"), label="OUTN", lw=0.9)
    axes[1].set_ylabel("integrator (V)")
    axes[1].legend(loc="upper right", fontsize=7)
    axes[2].plot(t, col("bit"), label="BIT", lw=0.9, color="k")
    axes[2].set_ylabel("BIT (V)")
    axes[2].set_xlabel("time (us)")
    fig.suptitle("altcolsd column at tt, VIN at 0.618 of the span (extracted integrator core, bench waves)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def rows(table_path, out):
    results = words.decode(words.read_table(table_path, equal_times=True), 100e-9)
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ideal = [i for _, i in results]
    got = [w for w, _ in results]
    ax.plot([0, 65535], [0, 65535], color="0.7", lw=0.8, label="ideal")
    ax.plot(ideal, got, "o", label="word")
    for w, i in results:
        ax.annotate(f"{w - i:+.0f} LSB", (i, w), textcoords="offset points", xytext=(6, -12), fontsize=8)
    ax.set_xlabel("ideal word (the window's coefficients on VIN, VMAX and VMIN as sampled)")
    ax.set_ylabel("WORD")
    ax.set_title("three rows through the pixel at tt (extracted integrator core, bench rows)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in ("waves", "rows"):
        sys.exit(__doc__)
    {"waves": waves, "rows": rows}[sys.argv[1]](sys.argv[2], sys.argv[3])
