"""Tests of tools/couplings.py, the coupling table of an extracted netlist, on netlists with known capacitors."""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import couplings  # noqa: E402

# INP takes 3 fF from VDDA in two pieces and 0.5 fF from VDDA's bias; INN 1 fF from VDDA; RU (named ru, as an
# extraction names inner nets) 8.7 aF from P2L; values in three notations; a device line is read past and a
# continued capacitor line joined, an inline comment dropped
NETLIST = """* a hand-written extraction
.subckt core VDDA VSS INP INN P2L
X0 a INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=1
Cw0 VDDA INP 2e-15
Cw1 INP VDDA 1f
Cw2 VDDA INN
+ 1.0e-15
Cw3 INN VSS 10fF
Cw4 x_vbp INP 0.5e-15
Cw5 P2L ru 8.7a
Cw6 ru VSS 2e-15 $ **FLOATING
Cw7 INP INP 5e-15
.ends core
"""


def run(text, *options):
    """main on a file holding text (no file when text is None): (exit code, standard output, standard error)."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.spice")
        if text is not None:
            with open(path, "w") as stream:
                stream.write(text)
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = couplings.main([path, *options])
    return code, out.getvalue(), err.getvalue()


def rows(text):
    """{aggressor: [cells]} of a printed table."""
    table = {}
    for line in text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cells[0] != "aggressor":
            table[cells[0]] = cells[1:]
    return table


class KnownTable(unittest.TestCase):
    def test_couplings_and_totals(self):
        caps, nets = couplings.read_text(NETLIST)
        c, totals = couplings.table(caps, nets, ["VDDA", "vbp=x_vbp", "P2L"], ["INP", "INN", "RU"])
        self.assertAlmostEqual(c[("VDDA", "INP")], 3e-15, delta=1e-21)    # two pieces, either order
        self.assertAlmostEqual(c[("VDDA", "INN")], 1e-15, delta=1e-21)    # the continued line
        self.assertAlmostEqual(c[("vbp", "INP")], 0.5e-15, delta=1e-21)
        self.assertAlmostEqual(c[("P2L", "RU")], 8.7e-18, delta=1e-23)
        self.assertEqual(c[("P2L", "INP")], 0.0)                          # a net that is there, with nothing
        self.assertAlmostEqual(totals["INP"], 3.5e-15, delta=1e-21)       # the self-loop is not a coupling
        self.assertAlmostEqual(totals["INN"], 11e-15, delta=1e-21)
        self.assertAlmostEqual(totals["RU"], 2.0087e-15, delta=1e-21)

    def test_printed_table_and_difference_sign(self):
        # INP - INN is +2 fF for VDDA (not -2) whichever order the victims come in, and the supply sum (VDDA
        # and vbp) +2.5 fF
        for victims in (["INP", "INN"], ["INN", "INP"]):
            code, out, err = run(NETLIST, "--aggressors", "VDDA", "vbp=x_vbp", "--victims", *victims)
            self.assertEqual(code, 0, err)
            table = rows(out)
            column = {v: k for k, v in enumerate(victims)}
            self.assertEqual(table["VDDA"][column["INP"]], "3.0000")
            self.assertEqual(table["VDDA"][column["INN"]], "1.0000")
            self.assertEqual(table["VDDA"][2], "+2.0000")
            self.assertEqual(table["vbp"][2], "+0.5000")
            self.assertIn("supply_diff_ff = 2.5000", out)


class BadNetlists(unittest.TestCase):
    def test_missing_net_fails(self):
        code, _, err = run(NETLIST, "--aggressors", "VDDA", "CMC", "--victims", "INP")
        self.assertEqual(code, 1)
        self.assertIn("CMC", err)

    def test_garbled_line_fails(self):
        code, _, err = run(NETLIST.replace("Cw5 P2L ru 8.7a", "Cw5 P2L ru 8.7x"), "--victims", "RU",
                           "--aggressors", "P2L")
        self.assertEqual(code, 1)
        self.assertIn("line", err)
        code, _, _ = run(NETLIST.replace("Cw3 INN VSS 10fF", "Cw3 INN VSS"), "--victims", "INN",
                         "--aggressors", "VDDA")
        self.assertEqual(code, 1)

    def test_ambiguous_net_fails(self):
        code, _, err = run(NETLIST + "Cw8 Ru VSS 1f\n", "--victims", "RU", "--aggressors", "P2L")
        self.assertEqual(code, 1)
        self.assertIn("ambiguous", err)

    def test_missing_file_and_no_capacitors_fail(self):
        code, _, _ = run(None, "--victims", "INP", "--aggressors", "VDDA")
        self.assertEqual(code, 1)
        code, _, _ = run(".subckt core VDDA INP\n.ends\n", "--victims", "INP", "--aggressors", "VDDA")
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
