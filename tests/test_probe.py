"""Tests of tools/probe.py, the loop probe points of the integrator, on small netlists with known answers."""

import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import probe  # noqa: E402

# a flat netlist shaped like the extraction: the OTA's cascodes (drain on an output, in both orders of drain and
# source), the reset switch across the outputs, a CMFB device with its gate on an output, Ci, wiring capacitance
FLAT = """* extracted
.subckt integrator VDDA VSS OUTP OUTN
X0 OUTP xota_vcn xota_fb VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X1 xota_pb xota_vcp OUTP VDDA sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.5
X2 xota_fa xota_vcn OUTN VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.5
X3 OUTN xota_vcp xota_pa VDDA sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=6 l=0.5
X4 OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X5 xcmfb_s1a OUTP xcmfb_x VSS sky130_fd_pr__nfet_01v8_lvt
+ ad=1 pd=1 as=1 ps=1 w=4 l=1
X6 inn OUTP sky130_fd_pr__cap_mim_m3_1 l=3 w=3
X8 ru P2 inn VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X9 VMIN P1 rl VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X10 xsl_cm_enb ru VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15
X7 inp OUTN sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw1 IB_CMFB OUTN 5.6e-16
.ends integrator
"""

HIER = """.subckt integrator VDDA VSS OUTP OUTN
xota VDDA VSS INP INN OUTP OUTN CMC IB_OTA ota
xcmfb VDDA VSS OUTP OUTN VCMO CMC IB_CMFB cmfb
xrs_o OUTP OUTN RST VDDA VSS tgate
xci1 INN OUTP sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xci5 INP OUTN sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
xsu_in  VIN  LU P1D VDDA VSS tgate
xsl_sum RL INP P2 VDDA VSS tgate
.ends integrator
.subckt tgate A B EN VDDA VSS
XM1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 B ENB A VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM3 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
"""


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.split("\n") if line.split()}


class Probed(unittest.TestCase):
    def test_flat_cascodes_split_loads_kept(self):
        out = lines_of(probe.probed(FLAT))
        self.assertEqual(out[".subckt"], [".subckt", "integrator_probe", "VDDA", "VSS", "OUTP", "OUTN",
                                          "OUTP_O", "OUTN_O", "INP", "INN"])
        # drain on OUTP, and source on OUTP (the other order): each moved to the OTA's side, the other nodes kept
        self.assertEqual(out["X0"][1:5], ["OUTP_O", "xota_vcn", "xota_fb", "VSS"])
        self.assertEqual(out["X1"][1:5], ["xota_pb", "xota_vcp", "OUTP_O", "VDDA"])
        self.assertEqual(out["X2"][1:5], ["xota_fa", "xota_vcn", "OUTN_O", "VSS"])
        self.assertEqual(out["X3"][1:5], ["OUTN_O", "xota_vcp", "xota_pa", "VDDA"])
        # the switch across the outputs, the CMFB gate (joined from its continuation), Ci and wiring stay
        self.assertEqual(out["X4"][1:5], ["OUTP", "RST", "OUTN", "VSS"])
        self.assertEqual(out["X5"][1:5], ["xcmfb_s1a", "OUTP", "xcmfb_x", "VSS"])
        self.assertIn("w=4", out["X5"])
        self.assertEqual(out["X6"][1:3], ["inn", "OUTP"])
        self.assertEqual(out["Cw1"][1:3], ["IB_CMFB", "OUTN"])
        self.assertEqual(out[".ends"], [".ends", "integrator_probe"])

    def test_hierarchical_ota_pins(self):
        out = lines_of(probe.probed(HIER))
        self.assertEqual(out["xota"][1:], ["VDDA", "VSS", "INP", "INN", "OUTP_O", "OUTN_O", "CMC", "IB_OTA", "ota"])
        self.assertEqual(out["xcmfb"][3:5], ["OUTP", "OUTN"])
        self.assertEqual(out["xrs_o"][1:3], ["OUTP", "OUTN"])

    def test_one_side_missing_fails(self):
        # OUTN's PMOS cascode left out: the split would be lopsided
        text = "\n".join(line for line in FLAT.split("\n") if not line.startswith("X3 "))
        with self.assertRaises(probe.ProbeError):
            probe.probed(text)

    def test_no_devices_or_no_cell_fails(self):
        with self.assertRaises(probe.ProbeError):
            probe.probed(HIER.replace(" ota\n", " notota\n"))
        with self.assertRaises(probe.ProbeError):
            probe.probed(FLAT.replace(".subckt integrator", ".subckt other"))
        with self.assertRaises(probe.ProbeError):
            probe.probed(FLAT.replace(".ends integrator", ""))

    def test_missing_summing_node_and_garbled_fail(self):
        with self.assertRaises(probe.ProbeError):
            probe.probed(FLAT.replace("inp OUTN", "xyz OUTN"))
        with self.assertRaises(probe.ProbeError):
            probe.probed("+ w=1\n" + FLAT)
        with self.assertRaises(probe.ProbeError):
            probe.probed(FLAT.replace("X0 OUTP xota_vcn xota_fb VSS", "X0 OUTP xota_vcn"))


class SwitchNoise(unittest.TestCase):
    def test_flat_switches_by_their_channels(self):
        # X8 (RU to INN) and X9 (VMIN to RL) are switches; X10 has only its gate on RU, the cascodes none
        self.assertEqual(probe.switch_noise(FLAT), ["m.xint.x8.msky130_fd_pr__nfet_01v8_lvt",
                                                    "m.xint.x9.msky130_fd_pr__nfet_01v8_lvt"])

    def test_hierarchical_through_tgates(self):
        # each tgate's pass pair (a quoted parameter with spaces after it), not its inverter (XM3)
        self.assertEqual(probe.switch_noise(HIER, inst="xdut"), [
            "m.xdut.xsu_in.xm1.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xsu_in.xm2.msky130_fd_pr__pfet_01v8_lvt",
            "m.xdut.xsl_sum.xm1.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xsl_sum.xm2.msky130_fd_pr__pfet_01v8_lvt"])

    def test_none_or_wrong_ports_fail(self):
        with self.assertRaises(probe.ProbeError):
            probe.switch_noise(FLAT.replace("ru P2", "xx P2").replace("rl VSS", "yy VSS"))
        with self.assertRaises(probe.ProbeError):
            probe.switch_noise(HIER.replace("xsl_sum RL INP P2 VDDA VSS tgate", "xsl_sum RL INP P2 VDDA tgate"))

    def test_probe_text_names_them_for_the_referral(self):
        text = probe.probe_text(FLAT)
        self.assertIn(".subckt integrator_probe", text)
        self.assertIn("set noise_switches = ( m.xint.x8.msky130_fd_pr__nfet_01v8_lvt "
                      "m.xint.x9.msky130_fd_pr__nfet_01v8_lvt )", text)


if __name__ == "__main__":
    unittest.main()
