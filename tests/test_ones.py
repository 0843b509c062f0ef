"""Tests of tools/ones.py, the agreement bench's ones-count, on tables with known answers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import ones  # noqa: E402
from toolrun import run_main  # noqa: E402

VDDA = 1.62


def table_text(bits_at_rise, last_rise, vin_of=lambda t: 0.9, header="time v(bit) v(vin) v(vdda)"):
    """BIT takes bits_at_rise[r] (default 0) from CLK rise r + 8 ns on, with 0.5 ns edges; points every 5 ns and
    at each edge."""
    points = set()
    for r in range(last_rise + 2):
        t0 = ones.T_RISE0 + r * ones.TCLK
        points.update({t0, t0 + 8e-9, t0 + 8.5e-9})
        points.update(t0 + k * 5e-9 for k in range(20))
    lines = [header]
    for t in sorted(points):
        r = int((t - ones.T_RISE0 - 8e-9) // ones.TCLK) if t >= ones.T_RISE0 + 8e-9 else -1
        into = t - (ones.T_RISE0 + r * ones.TCLK + 8e-9)
        now, before = bits_at_rise.get(r, 0), bits_at_rise.get(r - 1, 0)
        level = now if into >= 0.5e-9 else before + (now - before) * into / 0.5e-9
        lines.append(f"{t:.6e} {VDDA * level:.4f} {vin_of(t):.6f} {VDDA:.4f}")
    return "\n".join(lines) + "\n"


class Counts(unittest.TestCase):
    def test_known_count_and_its_edges(self):
        start = 3
        # counted: rises 4 .. 259. Ones at the first and last counted rise and at 100 others; the rises just
        # outside (3 and 260) are ones too and must not count
        bits = {r: 1 for r in range(10, 110)}
        bits.update({start: 1, start + 1: 1, start + ones.COUNT: 1, start + ones.COUNT + 1: 1})
        code, values, err = run_main(ones.main, table_text(bits, start + ones.COUNT + 2), ["--starts", str(start)])
        self.assertEqual(code, 0, err)
        self.assertEqual(int(values["ones_1"]), 102)

    def test_read_at_the_fall_not_the_rise(self):
        # one 1 at the last counted rise: read at the fall it counts; read at a rise it would fall outside
        start = 0
        bits = {ones.COUNT: 1}
        code, values, _ = run_main(ones.main, table_text(bits, ones.COUNT + 2), ["--starts", "0"])
        self.assertEqual(int(values["ones_1"]), 1)

    def test_two_windows_and_vin_mean(self):
        bits = {r: 1 for r in range(0, 600, 2)}       # every other rise
        ramp = lambda t: 0.6 + 1e3 * t                # 0.1 V per 100 us
        code, values, _ = run_main(ones.main, table_text(bits, 600, ramp), ["--starts", "10", "300"])
        self.assertEqual(code, 0)
        self.assertEqual(int(values["ones_1"]), 128)
        self.assertEqual(int(values["ones_2"]), 128)
        mean_t = sum(ones.fall_after(r) for r in range(11, 267)) / 256
        self.assertAlmostEqual(float(values["vin_1_v"]), ramp(mean_t), places=5)

    def test_worst_difference_either_order(self):
        self.assertEqual(ones.worst_difference([37, 121, 219], [36, 121, 222]), 3)
        self.assertEqual(ones.worst_difference([36, 121, 222], [37, 121, 219]), 3)
        self.assertEqual(ones.worst_difference([40, 121, 219], [37, 121, 220]), 3)
        with self.assertRaises(ones.DecodeError):
            ones.worst_difference([1, 2], [1, 2, 3])


class BadTables(unittest.TestCase):
    def test_missing_table_fails(self):
        code, values, _ = run_main(ones.main, None, ["--starts", "0"])
        self.assertEqual(code, 1)
        self.assertEqual(values, {})

    def test_window_past_the_table_fails(self):
        code, values, _ = run_main(ones.main, table_text({}, 100), ["--starts", "0"])
        self.assertEqual(code, 1)

    def test_missing_column_fails(self):
        text = table_text({}, 300, header="time v(bitx) v(vin) v(vdda)")
        code, _, err = run_main(ones.main, text, ["--starts", "0"])
        self.assertEqual(code, 1)
        self.assertIn("no column", err)

    def test_garbled_table_fails(self):
        text = table_text({}, 300).replace("1.6200", "1.6x00", 1)
        code, _, _ = run_main(ones.main, text, ["--starts", "0"])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
