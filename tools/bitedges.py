#!/usr/bin/env python3
"""BIT-edge and DAC-overlap counter of the whole-column benches."""

import argparse
import bisect
import sys

from words import DecodeError, column, read_table, value_at

BIT_VALID = 8e-9          # BIT is valid from P1's rise + 8 ns (ports table)
ROUNDING = 1e-15          # an edge within 1 fs of the window's end is on it (rounding of interpolated times)
OVERLAP_LEVEL = 0.3       # volts: below any DAC tgate's conduction onset (about 0.58 V at ff_hot)
P1_PERIOD_SLACK = 1e-9    # P1 rises one clock period apart, within this
P1_DUTY = (0.35, 0.55)    # P1's high time as a share of the period (about 0.49)


def crossings(time, values, levels):
    """[(time, rising)] where values cross levels (one level a point), interpolated; rising is True for upwards."""
    found = []
    for i in range(1, len(values)):
        before, after = values[i - 1] - levels[i - 1], values[i] - levels[i]
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((time[i - 1] + share * (time[i] - time[i - 1]), after >= 0))
    return found


def check_p1(rises, falls, period):
    """Refuse a P1 column that is not a clock-period phase (for instance BIT under P1's name)."""
    for earlier, later in zip(rises, rises[1:]):
        if abs(later - earlier - period) > P1_PERIOD_SLACK:
            raise DecodeError(f"P1 rises at {earlier * 1e6:.4f} and {later * 1e6:.4f} us: not one clock period apart")
    for rise in rises:
        after = [fall for fall in falls if fall > rise]
        if after and not P1_DUTY[0] * period < after[0] - rise < P1_DUTY[1] * period:
            raise DecodeError(f"P1 rising at {rise * 1e6:.4f} us is high for {(after[0] - rise) * 1e9:.2f} ns, not a phase")


# Stray BIT edges. The comparator is clocked by P1: it decides after P1 rises, and the ports table gives BIT as
# valid from that rise + 8 ns to the next one. The phase generator closes the phi1 DAC switch only after that time
# and the logic samples BIT at CLK fall, so an edge in (rise, rise + 8 ns] is the comparator's decision, and any
# other edge is a flip of a held latch: it moves the DAC level within a phase, or makes the DAC and the decimator
# disagree.
def stray_edges(table, period):
    """(stray edges as [(time, time since the last P1 rise or None)], late edges in reset, all BIT edges, P1 rises,
    P1 rises out of reset)."""
    time = table["time"]
    vdda = column(table, "vdda")
    if not (1.4 < min(vdda) and max(vdda) < 2.2):
        raise DecodeError(f"vdda reads {min(vdda):.4g} to {max(vdda):.4g} V")
    half = [value / 2 for value in vdda]
    p1 = crossings(time, column(table, "xdut.xmod.p1"), half)
    rises = [edge for edge, rising in p1 if rising]
    check_p1(rises, [edge for edge, rising in p1 if not rising], period)
    rst = column(table, "xdut.xmod.rst")
    # an edge is a crossing of VDDA/2 (the gates that read BIT switch near half their supply), in either
    # direction, interpolated between the solver's points
    edges = [edge for edge, _ in crossings(time, column(table, "bit"), half)]
    stray, in_reset = [], 0
    for edge in edges:
        last = bisect.bisect_right(rises, edge)
        since = edge - rises[last - 1] if last else None
        # one exactly at rise + 8 ns is still legal
        if since is None or since > BIT_VALID + ROUNDING:
            # while the integrator is held in reset (RST, the phase generator's output, above VDDA/2) the reset
            # holds the comparator's input at zero, so a decision may come late (metastable, resolved by the
            # solver's rounding); there BIT moves nothing, as the phi1 DAC stays open and the logic starts no
            # window, so such an edge is counted apart (bit_edges_reset), not as stray
            if value_at(time, rst, edge) > value_at(time, vdda, edge) / 2:
                in_reset += 1
            else:
                stray.append((edge, since))
    running = sum(1 for rise in rises if value_at(time, rst, rise) <= value_at(time, vdda, rise) / 2)
    return stray, in_reset, len(edges), len(rises), running


def above(t0, t1, v0, v1, level):
    """The part of [t0, t1] where the straight line from v0 to v1 lies above level, as (start, stop) or None."""
    if v0 > level and v1 > level:
        return t0, t1
    if v0 <= level and v1 <= level:
        return None
    at = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
    return (at, t1) if v1 > level else (t0, at)


# DAC overlap (--overlap): the time during which P1H and P1L, or P2H and P2L, are both above 0.3 V, interpolated
# between the solver's points. A DAC transmission gate whose EN sits at 0.3 V conducts no more than its off leakage
# at any corner; it first conducts a millionth of its on-conductance at about 0.58 V (ff_hot), so a gate partly on
# is counted.
def overlap(time, first, second, level=OVERLAP_LEVEL):
    """Total time that first and second both lie above level, with both interpolated between points."""
    total = 0.0
    for i in range(1, len(time)):
        a = above(time[i - 1], time[i], first[i - 1], first[i], level)
        b = above(time[i - 1], time[i], second[i - 1], second[i], level)
        if a and b:
            total += max(0.0, min(a[1], b[1]) - max(a[0], b[0]))
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table")
    parser.add_argument("--period", type=float, default=100e-9, help="CLK period in s")
    parser.add_argument("--overlap", action="store_true", help="also the DAC gates' overlap (P1H/P1L, P2H/P2L)")
    args = parser.parse_args(argv)
    try:
        # a table written by ngspice's wrdata (with `set wr_singlescale` and `set wr_vecnames`) from the solver's
        # own time points, not linearized, so that edge times keep their precision (two points may print at one
        # time); it holds at least the columns time, v(vdda), v(bit), v(xdut.xmod.p1) and v(xdut.xmod.rst); with
        # --overlap also v(xdut.xmod.p1h), p1l, p2h and p2l
        table = read_table(args.table, equal_times=True)
        stray, in_reset, edges, rises, running = stray_edges(table, args.period)
        if args.overlap:
            time = table["time"]
            gates = {name: column(table, f"xdut.xmod.{name}") for name in ("p1h", "p1l", "p2h", "p2l")}
            overlaps = (overlap(time, gates["p1h"], gates["p1l"]), overlap(time, gates["p2h"], gates["p2l"]))
    except DecodeError as error:
        # exits non-zero on a missing or garbled table, a missing column, a supply out of range, or a P1 that is
        # not the clock-period phase it should be (a table whose P1 and BIT are swapped)
        print(f"error: {error}", file=sys.stderr)
        return 1
    # prints one line a stray edge (its time and its distance from the last P1 rise), then bit_edges_stray,
    # bit_edges_reset, bit_edges, p1_rises and p1_rises_running (out of reset)
    for edge, since in stray:
        where = "before any P1 rise" if since is None else f"P1 rise + {since * 1e9:.3f} ns"
        print(f"stray BIT edge at {edge * 1e6:.6f} us ({where})")
    print(f"bit_edges_stray = {len(stray)}")
    print(f"bit_edges_reset = {in_reset}")
    print(f"bit_edges = {edges}")
    print(f"p1_rises = {rises}")
    print(f"p1_rises_running = {running}")
    # with --overlap: dac_overlap_p1_ns, dac_overlap_p2_ns and dac_overlap_ns (the larger)
    if args.overlap:
        print(f"dac_overlap_p1_ns = {overlaps[0] * 1e9:.4f}")
        print(f"dac_overlap_p2_ns = {overlaps[1] * 1e9:.4f}")
        print(f"dac_overlap_ns = {max(overlaps) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
