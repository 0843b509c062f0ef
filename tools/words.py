#!/usr/bin/env python3
"""Word decoder of the whole-column benches: reads the words that altcolsd put out and their ideal values."""

import argparse
import bisect
import math
import sys
from array import array

BITS = 16
READ_DELAY = 20e-9          # WORD is stable from READY's rise; read it a little later
WINDOW_CYCLES = 512
READY_AFTER_FIRST = 511.5   # FIRST rises on the window's first CLK rise, READY on its last CLK fall
# VIN, VMAX and VMIN are read this long before each P1D and P2D fall: P1 and P2 open about 1 ns before them (the
# right plate first) and kick the reference lines by up to 2.4 mV for about 1 ns (the step bench at tt, extracted
# core); a pin is read at its level as that edge meets it, not in the kick the column itself makes
READ_LEAD = 5e-9


class DecodeError(Exception):
    pass


def read_table(path, equal_times=False):
    """{column name in lower case: array of floats} from a wrdata file with one time column and a header. Time must
    rise; with equal_times, a time may repeat (the solver's own points, printed to 10 fs, can fall on one value).
    The file is read a line at a time into arrays of doubles: a whole-column record at the solver's points holds
    some 10^7 numbers."""
    try:
        stream = open(path)
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error}") from None
    names, data, rows = None, None, 0
    with stream:
        try:
            for number, line in enumerate(stream, start=1):
                words = line.split()
                if not words:
                    continue
                if names is None:
                    names = [name.lower() for name in words]
                    data = [array("d") for _ in names]
                    continue
                if len(words) != len(names):
                    raise DecodeError(f"{path} line {number}: {len(words)} fields, header has {len(names)}")
                try:
                    values = [float(word) for word in words]
                except ValueError:
                    raise DecodeError(f"{path} line {number}: not a number: {' '.join(words)[:80]}") from None
                if not all(math.isfinite(value) for value in values):
                    raise DecodeError(f"{path} line {number}: not finite")
                for values_of, value in zip(data, values):
                    values_of.append(value)
                rows += 1
        except (OSError, UnicodeDecodeError) as error:
            raise DecodeError(f"cannot read {path}: {error}") from None
    if rows < 2:
        raise DecodeError(f"{path} holds no data")
    columns = dict(zip(names, data))
    time = data[0]
    if any(later < earlier or (later == earlier and not equal_times) for earlier, later in zip(time, time[1:])):
        raise DecodeError(f"{path}: time does not rise")
    columns["time"] = time
    return columns


def column(table, name):
    for key in (name, f"v({name})"):
        if key in table:
            return table[key]
    raise DecodeError(f"the table has no column {name}")


def rising_edges(time, values, level):
    """Times where values cross level upwards, interpolated."""
    edges = []
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return edges


def value_at(time, values, when):
    """values at when, interpolated; where the table repeats a time, the last point of it."""
    at = bisect.bisect_right(time, when)
    if at == 0 or (at == len(time) and when > time[-1]):
        raise DecodeError(f"{when:.4g} s lies outside the table")
    if at == len(time) or time[at - 1] == when:
        return values[at - 1]
    share = (when - time[at - 1]) / (time[at] - time[at - 1])
    return values[at - 1] + share * (values[at] - values[at - 1])


def falling_edges(time, values, level):
    """Times where values cross level downwards, interpolated."""
    return rising_edges(time, [-value for value in values], -level)


def coefficient(n):
    """The decimator's weight of cycle n of the window (coef_gen's triangular window: two 256-sample boxcars)."""
    if n < 256:
        return n + 1
    if n < 511:
        return 511 - n
    return 0


FULL_SCALE = sum(coefficient(n) for n in range(WINDOW_CYCLES))   # 65536: an all-ones window; WORD saturates at 65535


def first_after(edges, after, before):
    """The first of the sorted edges in [after, before), or None."""
    at = bisect.bisect_left(edges, after)
    return edges[at] if at < len(edges) and edges[at] < before else None


def window_ideal(table, start, period, level):
    """The ideal word of the window that starts at start (FIRST's rise): the decimator's coefficients applied to
    (VIN - VMIN) / (VMAX - VMIN) as the integrator samples it. Cycle n runs from start + n period; in it the upper
    branch's Cs samples VIN when P1D falls (phi1's left plate opens) and the lower branch's when P2D next falls
    (phi2's, just after the next CLK rise); the pins are read READ_LEAD before each of the two, VMAX and VMIN
    with VIN, and the cycle's value is the mean of its two samples. The sum is scaled as the logic scales its
    accumulator: sum(COEF) = 65536, so a DC level x reads 65536 x, clipped to 0..65535 as WORD saturates."""
    time = table["time"]
    vin, vmax, vmin = (column(table, name) for name in ("vin", "vmax", "vmin"))
    p1d_falls = falling_edges(time, column(table, "xdut.xmod.p1d"), level)
    p2d_falls = falling_edges(time, column(table, "xdut.xmod.p2d"), level)
    total = 0.0
    for n in range(WINDOW_CYCLES):
        weight = coefficient(n)
        if weight == 0:
            continue
        begin = start + n * period
        upper = first_after(p1d_falls, begin, begin + period)
        if upper is None:
            raise DecodeError(f"no P1D fall in cycle {n} of the window from {start:.6g} s")
        lower = first_after(p2d_falls, upper, upper + period)
        if lower is None:
            raise DecodeError(f"no P2D fall after P1D's in cycle {n} of the window from {start:.6g} s")
        share = []
        for t in (upper - READ_LEAD, lower - READ_LEAD):
            low = value_at(time, vmin, t)
            share.append((value_at(time, vin, t) - low) / (value_at(time, vmax, t) - low))
        total += weight * (share[0] + share[1]) / 2
    return min(max(total * 65536 / FULL_SCALE, 0.0), 65535.0)


# The table is written by ngspice's wrdata (with `set wr_singlescale` and `set wr_vecnames`) at the solver's own
# points and holds at least the columns time, v(vddd), v(vin), v(vmax), v(vmin), v(ready), v(xdut.first),
# v(xdut.xmod.p1d), v(xdut.xmod.p2d) and v(word0) .. v(word15).
def decode(table, period):
    """[(word, ideal)] for each READY pulse."""
    time = table["time"]
    vddd = column(table, "vddd")
    level = vddd[-1] / 2
    if not 0.7 < vddd[-1] < 2.2:
        raise DecodeError(f"vddd reads {vddd[-1]:.4g} V")
    firsts = rising_edges(time, column(table, "xdut.first"), level)
    results = []
    # for each rising edge of READY (crossing vddd/2) it reads WORD 20 ns later (bit i is 1 above vddd/2)
    for ready in rising_edges(time, column(table, "ready"), level):
        word = sum(1 << bit for bit in range(BITS) if value_at(time, column(table, f"word{bit}"), ready + READ_DELAY) > level)
        # the window's start: the last rising edge of FIRST before READY, which should lie 511.5 clock periods earlier
        before = [edge for edge in firsts if edge < ready]
        if not before:
            raise DecodeError(f"READY at {ready:.4g} s has no FIRST before it")
        start = before[-1]
        cycles = (ready - start) / period
        if abs(cycles - READY_AFTER_FIRST) > 0.1:
            raise DecodeError(f"READY at {ready:.4g} s comes {cycles:.2f} periods after FIRST, not {READY_AFTER_FIRST}")
        # the phases swing to VDDA, which the benches hold at VDDD's level (the same vdd, within its ripple)
        results.append((word, window_ideal(table, start, period, level)))
    return results


def difference_error(results):
    """The worst |(word_k - word_j) - (ideal_k - ideal_j)| over every pair of rows."""
    return max(abs((wk - wj) - (ik - ij)) for j, (wj, ij) in enumerate(results) for wk, ik in results[j + 1:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--rows", type=int, required=True, help="READY pulses the run must hold")
    parser.add_argument("--period", type=float, default=100e-9, help="CLK period in s")
    args = parser.parse_args(argv)
    try:
        results = decode(read_table(args.table, equal_times=True), args.period)
        if len(results) != args.rows:
            raise DecodeError(f"{len(results)} READY pulses, {args.rows} expected")
    except DecodeError as error:
        # exits non-zero on a missing or garbled table, a missing column, or a READY count other than --rows
        print(f"error: {error}", file=sys.stderr)
        return 1
    # prints, for row k = 1, 2, ...: row<k>_word, row<k>_ideal, row<k>_err_lsb (|word - ideal|) and row<k>_dev_lsb
    # (word - ideal, signed), and then word_err_lsb (the worst |word - ideal|), offset_lsb (the mean of the signed
    # errors: a column's offset, its fixed pattern before trim) and, with two rows or more, diff_err_lsb (the worst
    # |(word_k - word_j) - (ideal_k - ideal_j)| over the pairs of rows: what remains when the offset cancels), and
    # rows_read
    for k, (word, ideal) in enumerate(results, start=1):
        print(f"row{k}_word = {word}")
        print(f"row{k}_ideal = {ideal:.1f}")
        print(f"row{k}_err_lsb = {abs(word - ideal):.1f}")
        print(f"row{k}_dev_lsb = {word - ideal:.1f}")
    print(f"word_err_lsb = {max(abs(word - ideal) for word, ideal in results):.1f}")
    print(f"offset_lsb = {sum(word - ideal for word, ideal in results) / len(results):.1f}")
    if len(results) > 1:
        print(f"diff_err_lsb = {difference_error(results):.1f}")
    print(f"rows_read = {len(results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
