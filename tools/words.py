#!/usr/bin/env python3
"""Word decoder of the whole-column benches: reads the words that altcolsd put out and their ideal values."""

import argparse
import bisect
import math
import sys

BITS = 16
READ_DELAY = 20e-9          # WORD is stable from READY's rise; read it a little later
WINDOW_CYCLES = 512
READY_AFTER_FIRST = 511.5   # FIRST rises on the window's first CLK rise, READY on its last CLK fall


class DecodeError(Exception):
    pass


def read_table(path, equal_times=False):
    """{column name in lower case: list of floats} from a wrdata file with one time column and a header. Time must
    rise; with equal_times, a time may repeat (the solver's own points, printed to 10 fs, can fall on one value)."""
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise DecodeError(f"cannot read {path}: {error}") from None
    if len(lines) < 3:
        raise DecodeError(f"{path} holds no data")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise DecodeError(f"{path} line {number}: {len(words)} fields, header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DecodeError(f"{path} line {number}: not a number: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise DecodeError(f"{path} line {number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get(names[0])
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


def average(time, values, start, stop):
    """Time average of values over [start, stop] (trapezoids, ends interpolated)."""
    if not time[0] <= start < stop <= time[-1]:
        raise DecodeError(f"the window {start:.4g}..{stop:.4g} s is not inside the table")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# The table is written by ngspice's wrdata (with `set wr_singlescale` and `set wr_vecnames`) and holds at least
# the columns time, v(vddd), v(vin), v(vmax), v(vmin), v(ready), v(xdut.first) and v(word0) .. v(word15).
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
        stop = start + WINDOW_CYCLES * period
        vin, vmax, vmin = (average(time, column(table, name), start, stop) for name in ("vin", "vmax", "vmin"))
        # the ideal word: 65536 (VIN - VMIN) / (VMAX - VMIN) with each voltage averaged over the window's 512
        # periods at the macro's pins, clipped to 0..65535
        ideal = min(max(65536 * (vin - vmin) / (vmax - vmin), 0.0), 65535.0)
        results.append((word, ideal))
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
        results = decode(read_table(args.table), args.period)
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
