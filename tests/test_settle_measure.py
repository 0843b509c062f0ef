"""Tests of benches/inc/settle_measure.inc, the settle bench's measurement, on single-pole steps with known answers."""

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(__file__))
from toolrun import run_deck  # noqa: E402

INC = os.path.join(os.path.dirname(__file__), "..", "benches", "inc", "settle_measure.inc")
TOL = 0.001 * 0.35
NORMAL = 46e-9                      # the normal phi2 before each test
STARTS = [1.06e-6, 1.76e-6, 2.46e-6, 2.96e-6]   # each test's long phi2 (250 ns)


def measure(steps, taus, long_phi2=250e-9, drift=0.0, p2="P2"):
    """The figures the measurement prints for four tests: in test k, OUTP - OUTN steps by steps[k] with one pole of
    taus[k] from its long phi2's rise (plus drift V/s from then on), on P2 pulses as the bench's timeline has them."""
    points = [(0.0, 0.0)]
    for start in STARTS:
        for rise, length in ((start - 100e-9, NORMAL), (start, long_phi2)):
            points += [(rise - 0.5e-9, 0.0), (rise + 0.5e-9, 1.8), (rise + length - 0.5e-9, 1.8),
                       (rise + length + 0.5e-9, 0.0)]
    pwl = " ".join(f"{t:.4e} {v}" for t, v in points)
    terms = " + ".join(f"u(time - {t0:.4e})*u({t0 + 0.4e-6:.4e} - time)*({s}*(1 - exp(-(time - {t0:.4e})/{tau}))"
                       f" + {drift}*(time - {t0:.4e}))" for t0, s, tau in zip(STARTS, steps, taus))
    deck = f"""* settle measurement on known steps
vdd VDDA 0 1.8
vp2 {p2} 0 pwl({pwl})
bd d 0 V = {terms}
bop OUTP 0 V = 0.9 + v(d)/2
bon OUTN 0 V = 0.9 - v(d)/2
.tran 0.1n 3.22u 0 0.2n
.control
run
.endc
.include {os.path.abspath(INC)}
.end
"""
    return run_deck(deck)


def settle_ns(step, tau):
    return 1e9 * tau * math.log(abs(step) / TOL)


class SettleMeasure(unittest.TestCase):
    def test_known_times_and_residual(self):
        steps, taus = [0.35, -0.35, -0.17, 0.17], [7.5e-9, 5e-9, 6e-9, 4e-9]
        f = measure(steps, taus)
        for k, name in enumerate("abcd"):
            self.assertAlmostEqual(f[f"t_settle_{name}_ns"], settle_ns(steps[k], taus[k]), delta=0.3)
        self.assertAlmostEqual(f["t_settle_ns"], settle_ns(0.35, 7.5e-9), delta=0.3)
        # the error left where a normal phi2 ends: exp(-46 ns / 7.5 ns) of the step
        self.assertAlmostEqual(f["residual_ppm"], 1e6 * math.exp(-NORMAL / 7.5e-9), delta=30)
        self.assertAlmostEqual(f["tphi2_ns"], 1e9 * NORMAL, delta=0.2)

    def test_worst_in_either_place_and_twice_the_pole(self):
        steps = [0.35, -0.35, -0.17, 0.17]
        first = measure(steps, [3e-9, 3e-9, 3e-9, 6e-9])
        last = measure(steps, [6e-9, 3e-9, 3e-9, 3e-9])
        self.assertAlmostEqual(first["t_settle_ns"], settle_ns(0.17, 6e-9), delta=0.3)
        self.assertAlmostEqual(last["t_settle_ns"], settle_ns(0.35, 6e-9), delta=0.3)
        self.assertAlmostEqual(last["t_settle_ns"], 2 * settle_ns(0.35, 3e-9), delta=0.5)

    def test_untrusted_reference_fails(self):
        # a settled value still moving (2 mV/us: 200 uV over the last 100 ns, 570 ppm) and a phi2 that is not long
        self.assertEqual(measure([0.35] * 4, [5e-9] * 4, drift=2e3)["t_settle_ns"], 1000)
        self.assertEqual(measure([0.35] * 4, [5e-9] * 4, long_phi2=150e-9)["t_settle_ns"], 1000)

    def test_missing_node_fails(self):
        with self.assertRaises(RuntimeError):
            measure([0.35] * 4, [5e-9] * 4, p2="P2X")


if __name__ == "__main__":
    unittest.main()
