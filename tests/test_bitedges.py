"""Tests of tools/bitedges.py, the stray-BIT-edge and DAC-overlap counter, on tables with known answers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bitedges  # noqa: E402
from toolrun import run_main  # noqa: E402

NS = 1e-9
VDD = 1.8
PERIOD = 100 * NS
EDGE = 0.2 * NS          # every edge is a straight ramp this long, centred on its time
RISES = [10 * NS + k * PERIOD for k in range(6)]   # P1 rises; high for 49 ns
NAMES = ["time", "v(vdda)", "v(bit)", "v(xdut.xmod.p1)", "v(xdut.xmod.rst)", "v(xdut.xmod.p1h)", "v(xdut.xmod.p1l)",
         "v(xdut.xmod.p2h)", "v(xdut.xmod.p2l)"]


def pulses(edges, start_high=False):
    """Breakpoints of a 0/VDD signal that changes at each time in edges (ramps centred on them)."""
    level = VDD if start_high else 0.0
    points = [(0.0, level)]
    for when in sorted(edges):
        points.append((when - EDGE / 2, level))
        level = VDD - level
        points.append((when + EDGE / 2, level))
    return points


def value(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (t - t0) / (t1 - t0) * (v1 - v0)
    return points[-1][1]


def table_text(bit_edges, gates=None, names=None, garble=None, stop=6 * PERIOD + 20 * NS, reset=()):
    """A wrdata-like table: P1 from RISES, BIT changing at bit_edges, gates {name: edges} for the DAC gates, RST
    changing at the times in reset."""
    p1 = pulses([edge for rise in RISES for edge in (rise, rise + 49 * NS)])
    signals = {"v(vdda)": [(0.0, VDD)], "v(bit)": pulses(bit_edges), "v(xdut.xmod.p1)": p1,
               "v(xdut.xmod.rst)": pulses(reset)}
    for gate in ("p1h", "p1l", "p2h", "p2l"):
        signals[f"v(xdut.xmod.{gate})"] = pulses((gates or {}).get(gate, []))
    times = {n * 5 * NS for n in range(int(stop / (5 * NS)) + 1)}
    for points in signals.values():
        times |= {t for t, _ in points if 0 <= t <= stop}
    times = {round(t / 1e-15) * 1e-15 for t in times}      # on a 1 fs grid, so that no two print alike
    names = names or NAMES
    lines = [" ".join(names)]
    for t in sorted(times):
        lines.append(" ".join(f"{x:.15e}" for x in [t] + [value(signals[name], t) for name in NAMES[1:]][:len(names) - 1]))
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


class Counter(unittest.TestCase):
    def run_tool(self, text, *options):
        return run_main(bitedges.main, text, options)

    def test_known_stray_count(self):
        # Legal decisions 3 ns after rises 1, 2 and 4; stray flips at CLK fall + 0.45 ns (rise + 50.45 ns), at
        # rise + 20 ns and just before the next rise (rise + 99 ns): 3 stray of 6.
        edges = [RISES[1] + 3 * NS, RISES[2] + 3 * NS, RISES[2] + 50.45 * NS, RISES[3] + 20 * NS,
                 RISES[3] + 99 * NS, RISES[4] + 3 * NS]
        code, values, _ = self.run_tool(table_text(edges))
        self.assertEqual(code, 0)
        self.assertEqual(values["bit_edges_stray"], "3")
        self.assertEqual(values["bit_edges"], "6")
        self.assertEqual(values["p1_rises"], "6")

    def test_window_edges(self):
        # Exactly at rise + 8 ns is legal; 1 ps later is stray; 1 ps before a rise belongs to the cycle before.
        code, values, _ = self.run_tool(table_text([RISES[1] + 8 * NS]))
        self.assertEqual((code, values["bit_edges_stray"]), (0, "0"))
        code, values, _ = self.run_tool(table_text([RISES[1] + 8.001 * NS]))
        self.assertEqual((code, values["bit_edges_stray"]), (0, "1"))
        code, values, _ = self.run_tool(table_text([RISES[2] - 0.001 * NS]))
        self.assertEqual((code, values["bit_edges_stray"]), (0, "1"))

    def test_legal_edges_in_window(self):
        edges = [RISES[1] + 0.5 * NS, RISES[2] + 4 * NS, RISES[3] + 7.9 * NS]
        code, values, _ = self.run_tool(table_text(edges))
        self.assertEqual(code, 0)
        self.assertEqual((values["bit_edges_stray"], values["bit_edges"]), ("0", "3"))

    def test_edge_before_any_rise_is_stray(self):
        code, values, out = self.run_tool(table_text([5 * NS]))
        self.assertEqual((code, values["bit_edges_stray"]), (0, "1"))

    def test_late_edges_in_reset_counted_apart(self):
        # RST high over cycles 0-2 (falling at CLK rise, 1 ns before rise 3): a late edge at rise 1 + 20 ns is a reset
        # edge, not stray; the same late edge in cycle 3, out of reset, is stray; a legal edge counts as neither.
        reset = [0.5 * NS, RISES[3] - 1 * NS]
        edges = [RISES[1] + 20 * NS, RISES[2] + 3 * NS, RISES[3] + 20 * NS]
        code, values, _ = self.run_tool(table_text(edges, reset=reset))
        self.assertEqual(code, 0)
        self.assertEqual((values["bit_edges_stray"], values["bit_edges_reset"]), ("1", "1"))
        self.assertEqual((values["p1_rises"], values["p1_rises_running"]), ("6", "3"))
        code, values, _ = self.run_tool(table_text(edges))
        self.assertEqual((values["bit_edges_stray"], values["bit_edges_reset"]), ("2", "0"))

    def test_columns_in_another_order(self):
        # The same columns in another order, each under its own name, give the same answer.
        edges = [RISES[1] + 3 * NS, RISES[2] + 50 * NS]
        text = table_text(edges)
        lines = [line.split() for line in text.strip().split("\n")]
        order = [0, 3, 4, 2, 1, 8, 7, 6, 5]
        shuffled = "\n".join(" ".join(line[i] for i in order) for line in lines) + "\n"
        code, values, _ = self.run_tool(shuffled)
        self.assertEqual((code, values["bit_edges_stray"]), (0, "1"))

    def test_p1_and_bit_swapped_fails(self):
        # BIT's data under P1's name (and P1's under BIT's) is not a clock-period phase: refused, not counted.
        edges = [RISES[1] + 3 * NS, RISES[2] + 3 * NS, RISES[4] + 3 * NS]
        names = list(NAMES)
        names[2], names[3] = names[3], names[2]
        code, values, err = self.run_tool(table_text(edges, names=names))
        self.assertNotEqual(code, 0)
        self.assertNotIn("bit_edges_stray", values)
        self.assertIn("P1", err)

    def test_missing_columns_fail(self):
        for dropped in ("v(bit)", "v(xdut.xmod.p1)", "v(vdda)", "v(xdut.xmod.rst)"):
            names = [name if name != dropped else "v(other)" for name in NAMES]
            code, values, err = self.run_tool(table_text([RISES[1] + 3 * NS], names=names))
            self.assertNotEqual(code, 0, dropped)
            self.assertIn("no column", err)

    def test_repeated_time_accepted_falling_time_refused(self):
        # The solver's points can print at one time (10 fs apart): a repeated line gives the same answer; a time that
        # falls is a garbled table and fails.
        edges = [RISES[1] + 3 * NS, RISES[2] + 50.45 * NS]
        lines = table_text(edges).strip().split("\n")
        repeated = "\n".join(lines[:40] + [lines[39]] + lines[40:]) + "\n"
        code, values, _ = self.run_tool(repeated)
        self.assertEqual((code, values["bit_edges_stray"], values["bit_edges"]), (0, "1", "2"))
        swapped = "\n".join(lines[:40] + [lines[41], lines[40]] + lines[42:]) + "\n"
        code, values, err = self.run_tool(swapped)
        self.assertNotEqual(code, 0)
        self.assertIn("time does not rise", err)

    def test_value_at_repeated_time(self):
        time, values = [0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 3.0, 5.0]
        self.assertEqual(bitedges.value_at(time, values, 1.0), 3.0)
        self.assertEqual(bitedges.value_at(time, values, 1.5), 4.0)
        self.assertEqual(bitedges.value_at(time, values, 0.5), 0.5)
        self.assertEqual(bitedges.value_at(time, values, 2.0), 5.0)
        with self.assertRaises(bitedges.DecodeError):
            bitedges.value_at(time, values, 2.5)

    def test_garbled_line_fails(self):
        code, values, err = self.run_tool(table_text([RISES[1] + 3 * NS], garble=30))
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", err)

    def test_missing_file_fails(self):
        code, _, err = self.run_tool(None)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", err)

    def test_overlap_known_and_worst_in_both_orders(self):
        # P1H falls 0.5 ns after P1L rises (both straight 0.2 ns ramps): above 0.3 V together for 0.5 ns plus the
        # ramps' parts above 0.3 V (2 x 0.2 ns x (1 - 0.3/1.8) / 2 ... computed exactly below). P2H/P2L: 0.2 ns.
        ramp_above = EDGE * (1 - 0.3 / VDD) - EDGE / 2      # how far above-0.3 V reaches past an edge's centre
        rise = RISES[1] + 12 * NS
        gates_a = {"p1h": [RISES[1] + 11 * NS, rise + 0.5 * NS], "p1l": [rise, RISES[1] + 50 * NS],
                   "p2h": [RISES[1] + 60 * NS, RISES[1] + 70.2 * NS], "p2l": [RISES[1] + 70 * NS, RISES[1] + 90 * NS]}
        want_1 = 0.5 * NS + 2 * ramp_above
        want_2 = 0.2 * NS + 2 * ramp_above
        code, values, _ = self.run_tool(table_text([], gates=gates_a), "--overlap")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["dac_overlap_p1_ns"]), want_1 / NS, delta=1e-3)
        self.assertAlmostEqual(float(values["dac_overlap_p2_ns"]), want_2 / NS, delta=1e-3)
        self.assertAlmostEqual(float(values["dac_overlap_ns"]), want_1 / NS, delta=1e-3)
        gates_b = {"p1h": gates_a["p2h"], "p1l": gates_a["p2l"], "p2h": gates_a["p1h"], "p2l": gates_a["p1l"]}
        code, values, _ = self.run_tool(table_text([], gates=gates_b), "--overlap")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["dac_overlap_p1_ns"]), want_2 / NS, delta=1e-3)
        self.assertAlmostEqual(float(values["dac_overlap_ns"]), want_1 / NS, delta=1e-3)

    def test_break_before_make_reads_zero(self):
        # P1H opens 1 ns before P1L closes: no time with both above 0.3 V.
        gates = {"p1h": [RISES[1] + 11 * NS, RISES[1] + 20 * NS], "p1l": [RISES[1] + 21 * NS, RISES[1] + 50 * NS]}
        code, values, _ = self.run_tool(table_text([], gates=gates), "--overlap")
        self.assertEqual((code, values["dac_overlap_ns"]), (0, "0.0000"))

    def test_overlap_needs_its_columns(self):
        names = NAMES[:5]
        code, _, err = self.run_tool(table_text([RISES[1] + 3 * NS], names=names), "--overlap")
        self.assertNotEqual(code, 0)
        self.assertIn("no column", err)
        code, values, _ = self.run_tool(table_text([RISES[1] + 3 * NS], names=names))
        self.assertEqual((code, values["bit_edges_stray"]), (0, "0"))


if __name__ == "__main__":
    unittest.main()
