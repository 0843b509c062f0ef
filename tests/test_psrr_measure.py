"""Tests of benches/inc/psrr_measure.inc, the psrr bench's ripple measurement, on outputs with a known ripple share."""

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(__file__))
from toolrun import run_deck  # noqa: E402

INC = os.path.join(os.path.dirname(__file__), "..", "benches", "inc", "psrr_measure.inc")


def measure(share_dm, share_cm, drift=10.0, quadrature=0.8, outn="OUTN"):
    """psrr_db and psrr_cm_db that the measurement reads when OUTP - OUTN carries share_dm of the VDDA ripple (a part
    quadrature of it 90 degrees out of phase) on a linear drift of `drift` V/s, and the common mode share_cm."""
    inphase = (1 - quadrature ** 2) ** 0.5
    deck = f"""* psrr measurement on known outputs
vsup VDDA 0 dc 1.8 sin(1.8 10m 10k 10u 0 0)
vq q 0 dc 0 sin(0 10m 10k 10u 0 90)
bd d 0 V = {share_dm}*({inphase}*(v(VDDA) - 1.8) + {quadrature}*v(q)) + {drift}*time
bop OUTP 0 V = 0.9 + {share_cm}*(v(VDDA) - 1.8) + v(d)/2
bon {outn} 0 V = 0.9 + {share_cm}*(v(VDDA) - 1.8) - v(d)/2
rl {outn} 0 1k
.tran 0.1u 212u 0 0.2u
.control
run
.endc
.include {os.path.abspath(INC)}
.end
"""
    figures = run_deck(deck)
    return figures["psrr_db"], figures["psrr_cm_db"]


class PsrrMeasure(unittest.TestCase):
    def test_known_shares(self):
        # 1% of the ripple differential (40 dB), 5% common (26.02 dB), on a drift 20 times the ripple's share
        dm, cm = measure(0.01, 0.05)
        self.assertAlmostEqual(dm, 40.0, delta=0.05)
        self.assertAlmostEqual(cm, 26.02, delta=0.05)

    def test_factor_two_and_phase(self):
        # twice the share reads 6.02 dB less, whatever its phase
        dm, _ = measure(0.02, 0.05, quadrature=0.0)
        self.assertAlmostEqual(dm, 40.0 - 6.02, delta=0.05)
        dm, _ = measure(0.02, 0.05, quadrature=1.0)
        self.assertAlmostEqual(dm, 40.0 - 6.02, delta=0.05)

    def test_drift_is_not_ripple(self):
        still, _ = measure(0.001, 0.05, drift=0.0)
        drifting, _ = measure(0.001, 0.05, drift=50.0)
        self.assertAlmostEqual(still, 60.0, delta=0.05)
        self.assertAlmostEqual(drifting, still, delta=0.05)

    def test_missing_node_fails(self):
        with self.assertRaises((RuntimeError, KeyError)):
            measure(0.01, 0.05, outn="OUTX")


if __name__ == "__main__":
    unittest.main()
