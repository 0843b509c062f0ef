#!/usr/bin/env python3
"""Ones-count of the agreement bench: BIT read at each counted CLK fall, and VIN averaged there."""

import argparse
import sys

from words import DecodeError, column, read_table, value_at

T_RISE0 = 10e-9      # the testbed's CLK rises at 10 ns + n TCLK ...
TCLK = 100e-9
T_READ = 50e-9       # ... and falls 50 ns later, where col_logic reads BIT
COUNT = 256          # decisions counted after each release


def fall_after(rise):
    return T_RISE0 + rise * TCLK + T_READ


def count(table, starts):
    """[(ones, mean VIN)] for each window: BIT at the CLK falls after rises start+1 .. start+COUNT, read against
    half of VDDA there; VIN averaged at the same falls."""
    time = table["time"]
    bit, vin, vdda = column(table, "bit"), column(table, "vin"), column(table, "vdda")
    out = []
    for start in starts:
        ones, vsum = 0, 0.0
        for rise in range(start + 1, start + COUNT + 1):
            t = fall_after(rise)
            ones += value_at(time, bit, t) > 0.5 * value_at(time, vdda, t)
            vsum += value_at(time, vin, t)
        out.append((ones, vsum / COUNT))
    return out


def worst_difference(first, second):
    """The largest |a - b| over two equal-length lists of counts."""
    if len(first) != len(second) or not first:
        raise DecodeError(f"{len(first)} counts against {len(second)}")
    return max(abs(a - b) for a, b in zip(first, second))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("table", help="wrdata table with v(bit), v(vin) and v(vdda)")
    ap.add_argument("--starts", type=int, nargs="+", required=True, help="CLK rises where rst_int falls")
    a = ap.parse_args(argv)
    try:
        results = count(read_table(a.table, equal_times=True), a.starts)
    except DecodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for k, (ones, vin) in enumerate(results, start=1):
        print(f"ones_{k} = {ones}")
        print(f"vin_{k}_v = {vin:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
