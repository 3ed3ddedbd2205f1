#!/usr/bin/env python3
# ============================================================================
# peak_leaf.py      Writes the peak detector schematic
# ============================================================================
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch
from divider_leaves import inverter

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
P = dict(CC="10u", RT_L="4.6u", HOLD="11.5u", RVB_L="11.3u", RX_L="27u", RXC_L="19.2u")


def unit_sink(s, name, drain, reason="", units=1):
    s.add("nhv", name, dict(D=drain, G="VBP", S="VSS", B="VSS"), reason, w="%gu" % (2.5 * units), l="2u")


def peak_detector():
    s = Sch("peak_detector", "LO amplitude detector with replica and comparator")
    s.port("LOP", "LON", "IBPD", "ENT", "AMP", "AMPREF", "AMPOK", "VDDT", "VDDD", "VSS")
    s.note("The detector and its replica carry equal currents, so V(AMP) - V(AMPREF)\n"
           "is the rectified LO level alone. RT shifts the detector down by the\n"
           "AMPOK threshold, Vbe x RT / 2 RX (about 68 mV, 0.5 V p-p at LOP/LON at tt).\n"
           "The shift tracks the detector, as rppd cancels in the ratio and Vbe falls\n"
           "with temperature.\n"
           "The comparator reads the internal nodes, ahead of the 10 pF pins.")

    # bias from the 50 uA sink
    s.add("phv", "MB1", dict(S="VDDT", G="IBPD", D="IBPD", B="VDDT"), "input diode for the 50 uA sink", w="10u", l="1u", ng=2)
    s.add("phv", "MB2", dict(S="VDDT", G="IBPD", D="VBP", B="VDDT"), "50 uA copy", w="10u", l="1u", ng=2)
    s.add("nhv", "MB3", dict(D="VBP", G="VBP", S="VSS", B="VSS"), "sink reference, two units", w="5u", l="2u")
    s.add("phv", "MVBS", dict(S="VDDT", G="IBPD", D="VBT", B="VDDT"), "test-rail switch, off while IBPD idles at VDDT", w="80u", l="0.45u", ng=8)
    s.add("rppd", "RVB", dict(P="VBT", M="VBIAS"), "6 kohm, VBIAS 150 mV below VDDT", w="0.5u", l=P["RVB_L"])
    s.add("nhv", "MVBOFF", dict(D="VBIAS", G="ENTB", S="VSS", B="VSS"), "holds the rectifier bases low with ENT low; wide, so the coupler and switch drain discharge in about 1 ns", w="10u", l="0.45u")
    unit_sink(s, "MSVB", "VBIAS", "25 uA unit sinks")

    # detector and replica
    for side in ("P", "N"):
        s.add("cmim", "CC" + side, dict(c0="LO" + side, c1="D" + side), "150 fF coupler, lifts the slow_hot drop from 46 to 52 mV", w=P["CC"], l=P["CC"])
        s.add("cpar", "CWL" + side, dict(c0="LO" + side, c1="VSS"), "coupler bottom plate and wire, estimate", C="3f")
        s.add("rppd", "RD" + side, dict(P="VBIAS", M="D" + side), "5 kohm base bias", w="0.5u", l="9.5u")
        s.add("npn", "QD" + side, dict(C="VDDT", B="D" + side, E="DET", S="VSS"), "rectifier")
        s.add("rppd", "RR" + side, dict(P="VBIAS", M="R" + side), "replica base bias", w="0.5u", l="9.5u")
        s.add("npn", "QR" + side, dict(C="VDDT", B="R" + side, E="REP", S="VSS"), "replica rectifier")
    s.add("cmim", "CHD", dict(c0="DET", c1="VSS"), "200 fF hold, 1 mV droop per LO period", w=P["HOLD"], l=P["HOLD"])
    s.add("cmim", "CHR", dict(c0="REP", c1="VSS"), w=P["HOLD"], l=P["HOLD"])
    unit_sink(s, "MSD", "DET")
    unit_sink(s, "MSR", "REP")
    s.add("rppd", "RT", dict(P="DET", M="THR"), "2.48 kohm threshold shift", w="0.5u", l=P["RT_L"])
    s.add("nhv", "MDOFF", dict(D="DET", G="ENTB", S="VSS", B="VSS"), "holds DET and REP low with ENT low, so no node floats", w="4u", l="0.45u")
    s.add("nhv", "MROFF", dict(D="REP", G="ENTB", S="VSS", B="VSS"), w="4u", l="0.45u")

    # threshold current, Vbe over an rppd
    s.add("phv", "MBX", dict(S="VDDT", G="IBPD", D="XC", B="VDDT"), "50 uA into the Vbe reference", w="10u", l="1u", ng=2)
    s.add("rppd", "RXC", dict(P="XC", M="XQ"), "10 kohm, keeps QX under 1.1 V Vce", w="0.5u", l=P["RXC_L"])
    s.add("npn", "QX", dict(C="XQ", B="XB", E="VSS", S="VSS"), "Vbe at 50 uA")
    s.add("rppd", "RX", dict(P="XB", M="VSS"), "14 kohm, Vbe/RX split over QY1 and QY2", w="0.5u", l=P["RX_L"])
    s.add("npn", "QY1", dict(C="THR", B="XC", E="XB", S="VSS"), "27.5 uA through RT at tt")
    s.add("npn", "QY2", dict(C="REP", B="XC", E="XB", S="VSS"), "matches the RT current on REP")
    s.add("cmim", "CXC", dict(c0="XC", c1="VSS"), "100 fF, dominant pole of the Vbe loop", w="8u", l="8u")
    s.add("nhv", "MXOFF", dict(D="XC", G="ENTB", S="VSS", B="VSS"), "holds QY1 and QY2 off with ENT low", w="2u", l="0.45u")

    # pin followers
    s.add("nhv", "MCA", dict(D="VDDT", G="VDDT", S="KA", B="VSS"), "hv cascode, keeps the follower's Vce near 0.6 V", w="60u", l="0.45u", ng=6)
    s.add("npn", "QFA", dict(C="KA", B="DET", E="AMP", S="VSS"), "HBT follower, gain near 1 without body effect")
    s.add("nhv", "MCR", dict(D="VDDT", G="VDDT", S="KR", B="VSS"), w="60u", l="0.45u", ng=6)
    s.add("npn", "QFR", dict(C="KR", B="REP", E="AMPREF", S="VSS"))
    unit_sink(s, "MSA", "AMP", "0.5 mA, the 10 pF pin settles with 1.2 ns", units=20)
    unit_sink(s, "MSAR", "AMPREF", units=20)

    # comparator
    s.add("npn", "QCA", dict(C="CA", B="THR", E="CE", S="VSS"), "comparator pair")
    s.add("npn", "QCB", dict(C="CB", B="REP", E="CE", S="VSS"))
    unit_sink(s, "MSC", "CE", "hv tail, the emitters sit near 0.4 V")
    for side, col, mir in (("A", "CA", "NA"), ("B", "CB", "NB")):
        s.add("phv", "MD" + side, dict(S="VDDT", G=col, D=col, B="VDDT"), "hv diode load", w="10u", l="1u", ng=2)
        s.add("phv", "MM" + side, dict(S="VDDT", G=col, D=mir, B="VDDT"), w="10u", l="1u", ng=2)
    s.add("nlv", "MNA", dict(D="NA", G="NA", S="VSS", B="VSS"), "lv diodes clamp NA and NB", w="1u", l="0.5u")
    s.add("rppd", "RNA", dict(P="NA", M="VSS"), "200 kohm, keeps NA from going negative when VDDT falls", w="0.5u", l="385u")
    s.add("rppd", "RNB", dict(P="NB", M="VSS"), w="0.5u", l="385u")
    s.add("nlv", "MNO", dict(D="OX", G="NA", S="VSS", B="VSS"), w="1u", l="0.5u")
    s.add("nlv", "MNB", dict(D="NB", G="NB", S="VSS", B="VSS"), w="1u", l="0.5u")
    s.add("nlv", "MNP", dict(D="PD", G="NB", S="VSS", B="VSS"), w="1u", l="0.5u")
    s.add("plv", "MPD", dict(S="VDDD", G="PD", D="PD", B="VDDD"), w="2u", l="0.5u")
    s.add("plv", "MPO", dict(S="VDDD", G="PD", D="OX", B="VDDD"), w="2u", l="0.5u")

    # output gating, AMPOK = not OX and ENT
    inverter(s, "EN", "ENT", "ENTB", reason="ENT low forces AMPOK low")
    s.add("nlv", "MNNA", dict(D="AMPOK", G="OX", S="VSS", B="VSS"), "NOR output", w="0.5u")
    s.add("nlv", "MNNB", dict(D="AMPOK", G="ENTB", S="VSS", B="VSS"), w="0.5u")
    s.add("plv", "MPNA", dict(S="VDDD", G="ENTB", D="NN", B="VDDD"), w="2u")
    s.add("plv", "MPNB", dict(S="NN", G="OX", D="AMPOK", B="VDDD"), w="2u")
    for node, c in (("DET", "2f"), ("REP", "2f"), ("THR", "1f"), ("OX", "1f"), ("AMPOK", "1f")):
        s.add("cpar", "CW" + node, dict(c0=node, c1="VSS"), C=c)
    return s


if __name__ == "__main__":
    peak_detector().write(OUT)
