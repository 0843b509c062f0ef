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


def table_text(rows, vin_of=None, first_width=PERIOD, header=None, garble=None, first_shift=0.0):
    """A wrdata-like table. rows: [(window start, word, vin)]; READY rises 511.5 periods after each start."""
    names = header or ["time", "v(vddd)", "v(vin)", "v(vmax)", "v(vmin)", "v(ready)", "v(xdut.first)"] + [f"v(word{b})" for b in range(16)]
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
        values = [t, VDDD, vin, VMAX, VMIN, ready, first] + [VDDD * (word >> b & 1) for b in range(16)]
        lines.append(" ".join(f"{v:.9e}" for v in values[:len(names)]))
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    return "\n".join(lines) + "\n"


def vin_at(share):
    return VMIN + share * (VMAX - VMIN)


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

    def test_window_average_not_instant(self):
        # VIN at 0.25 of the span in the first half of the window and 0.75 in the second: the ideal is the
        # window's average, 0.5 of the span (32768), not a value read at READY (49152) or at FIRST (16384).
        start = 2.61e-6
        vin = lambda t: vin_at(0.25) if t < start + 256 * PERIOD else vin_at(0.75)
        code, values, _ = self.run_tool(table_text([(start, 32768, 0)], vin_of=vin), 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(float(values["row1_ideal"]), 32768.0, delta=2)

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
        header = ["time", "v(vddd)", "v(vin)", "v(vmax)", "v(vmin)", "v(ready)", "v(xdut.first)"] + [f"v(word{b})" for b in range(15)]
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)], header=header), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("no column word15", err)

    def test_garbled_number_fails(self):
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)], garble=20), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", err)

    def test_wrong_ready_count_fails(self):
        code, _, err = self.run_tool(table_text([(2.61e-6, 5, VMIN)]), 3)
        self.assertNotEqual(code, 0)
        self.assertIn("3 expected", err)

    def test_repeated_time_fails(self):
        # words.py reads linearized tables, whose time always rises: a repeated time is a garbled table.
        lines = table_text([(2.61e-6, 5, VMIN)]).split("\n")
        code, _, err = self.run_tool("\n".join(lines[:30] + [lines[29]] + lines[30:]), 1)
        self.assertNotEqual(code, 0)
        self.assertIn("time does not rise", err)

    def test_empty_table_fails(self):
        code, _, _ = self.run_tool("time v(vin)\n", 1)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
