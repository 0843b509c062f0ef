"""Tests of tools/words.py, the whole-column benches' word decoder, on tables with known answers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import words  # noqa: E402
from toolrun import run_main  # noqa: E402

PERIOD = 100e-9
STEP = 5e-9
VDDD = 1.8
VMAX, VMIN = 1.25, 0.55
CLOCK = 10e-9               # CLK rises at 10 ns + k PERIOD, as in the benches; windows start on those rises
HEADER = (["time", "v(vddd)", "v(vin)", "v(vmax)", "v(vmin)", "v(ready)", "v(xdut.first)", "v(xdut.xmod.p1d)",
           "v(xdut.xmod.p2d)"] + [f"v(word{b})" for b in range(16)])


def phase(t):
    """Time since the last CLK rise, to the grid (whole STEPs)."""
    return round((t - CLOCK) / STEP) % round(PERIOD / STEP) * STEP


def p1d_at(t):
    # high from 10 to 50 ns after CLK rise: it rises at 7.5 ns and falls at 52.5 ns on the 5 ns grid
    return VDDD if 10e-9 - 1e-12 < phase(t) < 50e-9 + 1e-12 else 0.0


def p2d_at(t):
    # high from 60 ns to the next CLK rise: it rises at 57.5 ns and falls 2.5 ns after the next CLK rise
    return VDDD if phase(t) > 60e-9 - 1e-12 or phase(t) < 1e-12 else 0.0


def table_text(rows, vin_of=None, first_width=PERIOD, header=None, garble=None, first_shift=0.0, p1d_of=p1d_at):
    """A wrdata-like table on a 5 ns grid. rows: [(window start, word, vin)]; READY rises 511.5 periods after each
    start. FIRST rises 2.5 ns before the start (between grid points); in cycle n P1D falls 52.5 ns after the CLK
    rise at start + n PERIOD and P2D 2.5 ns after the next one, and the pins are read 5 ns before each."""
    names = header or HEADER
    stop = rows[-1][0] + 515 * PERIOD
    lines = [" ".join(names)]
    n = 0
    while n * STEP <= stop:
        t = n * STEP
        n += 1
        current = [row for row in rows if row[0] <= t]
        word = 0
        for start, value, _ in rows:
            if t >= start + 511.5 * PERIOD:
                word = value
        vin = vin_of(t) if vin_of else (current[-1][2] if current else rows[0][2])
        first = VDDD if any(start + first_shift <= t < start + first_shift + first_width for start, _, _ in rows) else 0.0
        ready = VDDD if any(start + 511.5 * PERIOD <= t < start + 512.5 * PERIOD for start, _, _ in rows) else 0.0
        values = [t, VDDD, vin, VMAX, VMIN, ready, first, p1d_of(t), p2d_at(t)] + [VDDD * (word >> b & 1) for b in range(16)]
        lines.append(" ".join(f"{v:.9e}" for v in values[:len(names)]))
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def vin_at(share):
    return VMIN + share * (VMAX - VMIN)


def share_of(vin):
    return (vin - VMIN) / (VMAX - VMIN)


def weight(n):
    """The decimator's coefficient of cycle n, written out from its definition (rtl/coef_gen.sv)."""
    return n + 1 if n < 256 else (511 - n if n < 511 else 0)


def by_hand(vin_of, start):
    """The triangular-weighted ideal: for cycle n, the mean of VIN's share of the span 5 ns before P1D falls
    (start + n PERIOD + 52.5 ns) and 5 ns before P2D falls (start + (n + 1) PERIOD + 2.5 ns)."""
    upper = lambda n: share_of(vin_of(start + n * PERIOD + 47.5e-9))
    lower = lambda n: share_of(vin_of(start + (n + 1) * PERIOD - 2.5e-9))
    total = sum(weight(n) * (upper(n) + lower(n)) / 2 for n in range(512))
    return min(max(total, 0.0), 65535.0)


def plain_average(vin_of, start):
    """The former ideal: VIN's time average over the window's 512 periods, on the grid."""
    points = [vin_of(start + k * STEP) for k in range(512 * 20)]
    return 65536 * share_of(sum(points) / len(points))


class Decoder(unittest.TestCase):
    def run_tool(self, text, rows):
        return run_main(words.main, text, ["--rows", str(rows)])

    def test_known_word_and_ideal(self):
        # 0.25 of the span is exactly 16384; the word 16390 is 6 LSB above it.
        code, values, _ = self.run_tool(table_text([(2.61e-6, 16390, vin_at(0.25))]), 1)
        self.assertEqual(code, 0)
        self.assertEqual(values["row1_word"], "16390")
        self.assertAlmostEqual(float(values["row1_ideal"]), 16384.0, delta=0.2)
        self.assertAlmostEqual(float(values["word_err_lsb"]), 6.0, delta=0.2)

    def test_bit_order(self):
        # LSB alone and MSB alone must not be confused (a swapped bus reads 1 as 32768).
        code, values, _ = self.run_tool(table_text([(2.61e-6, 1, VMIN), (53.81e-6, 32768, vin_at(0.5))]), 2)
        self.assertEqual(code, 0)
        self.assertEqual((values["row1_word"], values["row2_word"]), ("1", "32768"))

    def test_window_weighted_not_plain_or_instant(self):
        # VIN at 0.25 of the span up to 20 ns into cycle 256 and 0.75 after: cycles 0..255 weigh 32896 in all and
        # 256..510 weigh 32640, so the ideal is 0.25 * 32896 + 0.75 * 32640 = 32704; the window's plain average
        # would read 32768, a value at READY 49152 and one at FIRST 16384.
        start = 2.61e-6
        vin = lambda t: vin_at(0.25) if t < start + 256 * PERIOD + 20e-9 else vin_at(0.75)
        code, values, _ = self.run_tool(table_text([(start, 32704, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 32704.0, delta=0.1)
        self.assertAlmostEqual(float(values["word_err_lsb"]), 0.0, delta=0.1)

    def test_ramp_in_the_first_half(self):
        # VIN ramps from 0.2 to 0.8 of the span over the first 256 periods and then holds: the triangular weights
        # put the ramp's centre of weight near cycle 170 (plain average: 128), so the two ideals differ by some
        # 2000 LSB; the tool must give the weighted one, computed here cycle by cycle.
        start = 2.61e-6
        vin = lambda t: vin_at(0.2 + 0.6 * min(max((t - start) / (256 * PERIOD), 0.0), 1.0))
        want, plain = by_hand(vin, start), plain_average(vin, start)
        self.assertGreater(abs(want - plain), 1000)
        code, values, _ = self.run_tool(table_text([(start, 40000, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), want, delta=0.1)

    def test_first_cycles_settling(self):
        # The column line still high (0.9 of the span) in the first three cycles, then at 0.1: weights 1, 2 and 3
        # give 65536 * 0.1 + 6 * 0.8 = 6558.4; the plain average would read about 330 LSB more.
        start = 2.61e-6
        vin = lambda t: vin_at(0.9) if t < start + 3 * PERIOD + 20e-9 else vin_at(0.1)
        self.assertAlmostEqual(by_hand(vin, start), 6558.4, delta=0.01)
        self.assertGreater(plain_average(vin, start) - 6558.4, 300)
        code, values, _ = self.run_tool(table_text([(start, 6560, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 6558.4, delta=0.1)
        self.assertAlmostEqual(float(values["row1_dev_lsb"]), 1.6, delta=0.1)

    def test_constant_vin_both_ideals_agree(self):
        # A constant VIN: the weighted ideal is 65536 x exactly, as the plain average is (a factor 2 in the scale
        # or a sum of the two samples in place of their mean would read 2 x).
        start = 2.61e-6
        vin = lambda t: vin_at(0.3)
        code, values, _ = self.run_tool(table_text([(start, 19661, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 0.3 * 65536, delta=0.05)
        self.assertAlmostEqual(plain_average(vin, start), 0.3 * 65536, delta=0.05)

    def test_samples_at_the_falls_not_the_rises(self):
        # VIN at 0.75 of the span only from 40 to 55 ns after each CLK rise, around the upper branch's sample
        # (5 ns before P1D falls at 52.5 ns), and at 0.25 elsewhere: the cycle's mean of 0.75 and 0.25 is 0.5,
        # 32768. Read at P1D's rise (7.5 ns) the ideal would be 16384, and the plain average about 21299.
        start = 2.61e-6
        vin = lambda t: vin_at(0.75) if 40e-9 - 1e-12 < phase(t) < 55e-9 - 1e-12 else vin_at(0.25)
        code, values, _ = self.run_tool(table_text([(start, 32768, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 32768.0, delta=0.1)
        # the same record with P1D's phase turned over (its rise where its fall was) reads the rise's value
        turned = lambda t: VDDD - p1d_at(t + 45e-9)
        code, values, _ = self.run_tool(table_text([(start, 32768, 0)], vin_of=vin, p1d_of=turned), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 16384.0, delta=0.1)

    def test_weights_sum_to_the_full_scale(self):
        self.assertEqual(words.FULL_SCALE, 65536)
        self.assertEqual([words.coefficient(n) for n in (0, 1, 254, 255, 256, 257, 509, 510, 511)],
                         [1, 2, 255, 256, 255, 254, 2, 1, 0])

    def test_ideal_clipped(self):
        code, values, _ = self.run_tool(table_text([(2.61e-6, 65535, VMAX + 0.1)]), 1)
        self.assertEqual(code, 0)
        self.assertEqual(float(values["row1_ideal"]), 65535.0)
        self.assertEqual(float(values["word_err_lsb"]), 0.0)

    def test_worst_in_both_orders(self):
        small, large = (16384 + 5, vin_at(0.25)), (32768 + 100, vin_at(0.5))
        for first, second in ((small, large), (large, small)):
            code, values, _ = self.run_tool(table_text([(2.61e-6, *first), (53.81e-6, *second)]), 2)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(float(values["word_err_lsb"]), 100.0, delta=0.3)

    def test_signed_error_offset_and_difference(self):
        # Row 1 reads 40 LSB high, row 2 100 LSB high: the offset is +70, the difference of the two words is
        # 60 LSB off its ideal. A sign swapped (ideal - word) would give -70; a missed pair would give no figure.
        code, values, _ = self.run_tool(table_text([(2.61e-6, 16384 + 40, vin_at(0.25)), (53.81e-6, 32768 + 100, vin_at(0.5))]), 2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_dev_lsb"]), 40.0, delta=0.3)
        self.assertAlmostEqual(float(values["row2_dev_lsb"]), 100.0, delta=0.3)
        self.assertAlmostEqual(float(values["offset_lsb"]), 70.0, delta=0.3)
        self.assertAlmostEqual(float(values["diff_err_lsb"]), 60.0, delta=0.5)

    def test_offset_negative_and_difference_in_both_orders(self):
        # Both rows 300 LSB low: a pure offset, so the difference error is 0 whichever row comes first.
        low, high = (16384 - 300, vin_at(0.25)), (49152 - 300, vin_at(0.75))
        for first, second in ((low, high), (high, low)):
            code, values, _ = self.run_tool(table_text([(2.61e-6, *first), (53.81e-6, *second)]), 2)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(float(values["offset_lsb"]), -300.0, delta=0.3)
            self.assertAlmostEqual(float(values["diff_err_lsb"]), 0.0, delta=1.0)

    def test_worst_difference_over_pairs(self):
        self.assertEqual(words.difference_error([(100, 100.0), (210, 200.0), (280, 300.0)]), 30.0)
        self.assertEqual(words.difference_error([(280, 300.0), (210, 200.0), (100, 100.0)]), 30.0)

    def test_one_row_has_no_difference(self):
        code, values, _ = self.run_tool(table_text([(2.61e-6, 16390, vin_at(0.25))]), 1)
        self.assertEqual(code, 0)
        self.assertNotIn("diff_err_lsb", values)

    def test_rising_edges_only(self):
        time = [0, 1, 2, 3, 4, 5]
        pulse = [0, 0, 1.8, 1.8, 0, 0]
        self.assertEqual(words.rising_edges(time, pulse, 0.9), [1.5])

    def test_first_edge_must_lead_ready_by_511_5_periods(self):
        # FIRST one period late (as if a window were read from the wrong edge) is refused, not averaged.
        code, _, _ = self.run_tool(table_text([(2.61e-6, 100, VMIN)]), 1)
        self.assertEqual(code, 0)
        code, _, err = self.run_tool(table_text([(2.61e-6, 100, VMIN)], first_shift=PERIOD), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("periods after FIRST", err)

    def test_missing_file_fails(self):
        code, _, err = self.run_tool(None, 1)
        self.assertNotEqual(code, 0)
        self.assertIn("cannot read", err)

    def test_missing_column_fails(self):
        header = HEADER[:-1]
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)], header=header), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("no column word15", err)

    def test_missing_phase_columns_fail(self):
        for name in ("v(xdut.xmod.p1d)", "v(xdut.xmod.p2d)"):
            header = [column for column in HEADER if column != name]
            lines = table_text([(2.61e-6, 5, VMIN)]).split("\n")
            drop = HEADER.index(name)
            text = "\n".join(" ".join(w for i, w in enumerate(line.split()) if i != drop) for line in lines)
            self.assertEqual(text.split("\n")[0].split(), header)
            code, _, err = self.run_tool(text, 1)
            self.assertNotEqual(code, 0)
            self.assertIn("no column " + name[2:-1], err)

    def test_phase_that_stops_fails(self):
        # P1D held high from the middle of the window on: the cycles after it have no sample, which must fail
        start = 2.61e-6
        held = lambda t: VDDD if t > start + 300 * PERIOD else p1d_at(t)
        code, _, err = self.run_tool(table_text([(start, 5, VMIN)], p1d_of=held), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("no P1D fall in cycle 300", err)

    def test_record_ending_before_ready_fails(self):
        lines = table_text([(2.61e-6, 5, VMIN)]).split("\n")
        cut = int((2.61e-6 + 400 * PERIOD) / STEP)
        code, _, err = self.run_tool("\n".join(lines[:cut]) + "\n", 1)
        self.assertNotEqual(code, 0)
        self.assertIn("0 READY pulses, 1 expected", err)

    def test_garbled_number_fails(self):
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)], garble=20), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", err)

    def test_wrong_ready_count_fails(self):
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)]), 3)
        self.assertNotEqual(code, 0)
        self.assertIn("3 expected", err)

    def test_repeated_time_read_falling_time_fails(self):
        # The tables are written at the solver's own points, whose times printed to 10 fs can repeat: a repeated
        # time is read (the later point counts). A time that falls is a garbled table.
        lines = table_text([(2.61e-6, 5, VMIN)]).split("\n")
        code, _, _ = self.run_tool("\n".join(lines[:30] + [lines[29]] + lines[30:]), 1)
        self.assertEqual(code, 0)
        code, _, err = self.run_tool("\n".join(lines[:30] + [lines[28]] + lines[30:]), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("time does not rise", err)

    def test_empty_table_fails(self):
        code, _, _ = self.run_tool("time v(vin)\n", 1)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
