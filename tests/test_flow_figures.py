"""Tests of flow/figures.py, the flow's figures, on reports with known answers."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402


def sta_text(setup, hold, antennas=0, area=2918, die=(20.0, 280.0), check_setup=(), end=True):
    """A report as figures.tcl writes it (OpenROAD's own lines, cut to those read)."""
    lines = ['OpenROAD 26Q2', '== liberty x.lib', '== slack', f'worst slack max {setup}', f'worst slack min {hold}',
             '== check_setup', *check_setup, '== antennas', f'[INFO ANT-0002] Found {antennas} net violations.',
             f'[INFO ANT-0001] Found {antennas} pin violations.', '== area',
             f'Design area {area} um^2 60% utilization.', f'die {die[0]:.3f} x {die[1]:.3f} um', '== paths']
    return '\n'.join(lines + (['== end'] if end else [])) + '\n'


DRC_TWO = ('violation type: Metal Spacing\n\tsrcs: net:a net:VDD\n\tbbox = (1, 2) - (3, 4) on Layer met3\n'
           'violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1, 2) - (3, 4) on Layer met2\n')


class Figures(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.TemporaryDirectory()
        self.addCleanup(self.dir.cleanup)

    def write(self, name, text):
        path = os.path.join(self.dir.name, name)
        with open(path, 'w') as f:
            f.write(text)
        return path

    def run_main(self, args):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = figures.main(args)
        return code, out.getvalue(), err.getvalue()

    def two_blocks(self, a_slow, a_fast, b_slow, b_fast, drc_a='', drc_b='', ant_b=0):
        """Block a (20 x 280 um) and block b (40 x 50 um) at two corners; each pair is (setup, hold)."""
        return ['--block', 'a', self.write('a.drc', drc_a),
                'slow=' + self.write('a_slow', sta_text(*a_slow)), 'fast=' + self.write('a_fast', sta_text(*a_fast)),
                '--block', 'b', self.write('b.drc', drc_b),
                'slow=' + self.write('b_slow', sta_text(*b_slow, antennas=ant_b, area=700, die=(40, 50))),
                'fast=' + self.write('b_fast', sta_text(*b_fast, antennas=ant_b, area=700, die=(40, 50)))]

    def values(self, out):
        return {k: float(v) for k, v in (line.split(' = ') for line in out.splitlines())}

    def test_known_answer(self):
        code, out, err = self.run_main(self.two_blocks((1.5, 0.6), (3.8, 0.12), (40.2, 0.3), (44.0, 0.2),
                                                       drc_a=DRC_TWO, ant_b=3))
        self.assertEqual(code, 0, err)
        got = self.values(out)
        self.assertAlmostEqual(got['setup_slack_ns'], 1.5)
        self.assertAlmostEqual(got['hold_slack_ns'], 0.12)
        self.assertEqual(got['route_violations'], 5)              # two DRC markers in a, three antenna nets in b
        self.assertAlmostEqual(got['a_area_um2'], 5600)           # the die, 20 x 280
        self.assertAlmostEqual(got['a_width_um'], 20)
        self.assertAlmostEqual(got['b_area_um2'], 2000)
        self.assertAlmostEqual(got['a_cell_area_um2'], 2918)

    def test_worst_in_either_order(self):
        # the worst setup and hold sit once in the first block and corner, once in the last
        for slack, where in ((-0.7, 0), (-0.7, 3)):
            pairs = [(5.0, 1.0), (6.0, 2.0), (7.0, 3.0), (8.0, 4.0)]
            pairs[where] = (slack, slack)
            code, out, err = self.run_main(self.two_blocks(*pairs))
            self.assertEqual(code, 0, err)
            self.assertAlmostEqual(self.values(out)['setup_slack_ns'], -0.7)
            self.assertAlmostEqual(self.values(out)['hold_slack_ns'], -0.7)

    def test_missing_report_fails(self):
        args = self.two_blocks((1, 1), (1, 1), (1, 1), (1, 1))
        os.remove(args[4].split('=', 1)[1])
        self.assertEqual(self.run_main(args)[0], 1)

    def test_missing_drc_report_fails(self):
        args = self.two_blocks((1, 1), (1, 1), (1, 1), (1, 1))
        os.remove(args[2])
        self.assertEqual(self.run_main(args)[0], 1)

    def test_garbled_or_cut_report_fails(self):
        for text in (sta_text('abc', 1.0), sta_text(1.0, 1.0).replace('worst slack min', 'worst slak min'),
                     sta_text(1.0, 1.0, end=False), sta_text(1.0, 1.0) + 'worst slack max 2.0\n== end\n'):
            args = self.two_blocks((1, 1), (1, 1), (1, 1), (1, 1))
            self.write('a_fast', text)
            self.assertEqual(self.run_main(args)[0], 1, text)

    def test_check_setup_warning_fails(self):
        args = self.two_blocks((1, 1), (1, 1), (1, 1), (1, 1))
        self.write('b_slow', sta_text(1, 1, check_setup=['Warning: There is 1 unconstrained endpoint.', '  word[3]']))
        code, _, err = self.run_main(args)
        self.assertEqual(code, 1)
        self.assertIn('unconstrained', err)


if __name__ == '__main__':
    unittest.main()
