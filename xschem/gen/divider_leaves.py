#!/usr/bin/env python3
# ============================================================================
# divider_leaves.py      Writes the divider leaf schematics
# ============================================================================
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sch import Sch

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
P = dict(RL_L="0.47u", TAIL_NX=6, EF_NX=2, CC="5u")


def cml_div2():
    s = Sch("cml_div2", "CML static divide-by-two stage")
    s.port("CKP", "CKN", "QP", "QN", "VBN", "VDDT", "VSS")
    s.note("Master follows the inverted slave, so the pair divides by two.\n"
           "Latch outputs drive the next data pair directly, without followers,\n"
           "to keep two levels plus a tail inside the 2.4 V rail.")
    for latch, ck, ckb, data, out in (("M", "CKP", "CKN", ("SN", "SP"), ("MP", "MN")),
                                      ("S", "CKN", "CKP", ("MP", "MN"), ("SP", "SN"))):
        pos, neg = out
        s.add("npn", "Q%sC1" % latch, dict(C="%sD" % latch, B=ck, E="%sT" % latch, S="VSS"), "clock pair, 1.5 mA near peak fT")
        s.add("npn", "Q%sC2" % latch, dict(C="%sL" % latch, B=ckb, E="%sT" % latch, S="VSS"))
        s.add("npn", "Q%sT" % latch, dict(C="%sT" % latch, B="VBN", E="VSS", S="VSS"), "tail, 6x the 250 uA reference, so stage 1 locks at 63 GHz slow_hot", Nx=P["TAIL_NX"])
        s.add("npn", "Q%sD1" % latch, dict(C=neg, B=data[0], E="%sD" % latch, S="VSS"), "data pair")
        s.add("npn", "Q%sD2" % latch, dict(C=pos, B=data[1], E="%sD" % latch, S="VSS"))
        s.add("npn", "Q%sL1" % latch, dict(C=neg, B=pos, E="%sL" % latch, S="VSS"), "regenerative pair")
        s.add("npn", "Q%sL2" % latch, dict(C=pos, B=neg, E="%sL" % latch, S="VSS"))
        s.add("rppd", "R%s1" % latch, dict(P="VDDT", M=pos), "190 ohm, 290 mV swing at 1.5 mA", w="1u", l=P["RL_L"])
        s.add("rppd", "R%s2" % latch, dict(P="VDDT", M=neg), w="1u", l=P["RL_L"])
        for node in (pos, neg):
            s.add("cpar", "CW%s" % node, dict(c0=node, c1="VSS"), C="2f")
    for side, node in (("P", "SP"), ("N", "SN")):
        s.add("npn", "QE%s" % side, dict(C="VDDT", B=node, E="Q" + side, S="VSS"), "output follower, one Vbe shift for the next clock pair")
        s.add("rppd", "RE%sS" % side, dict(P="Q" + side, M="ES" + side), "1 kohm, holds the sink near 1.1 V Vce", w="1u", l="3.6u")
        s.add("npn", "QE%sS" % side, dict(C="ES" + side, B="VBN", E="VSS", S="VSS"), "follower sink 0.5 mA", Nx=P["EF_NX"])
        s.add("cpar", "CWQ%s" % side, dict(c0="Q" + side, c1="VSS"), C="3f")
    return s


def div_input():
    s = Sch("div_input", "Divider input coupling and bias")
    s.port("LOP", "LON", "IBDIV", "CKP", "CKN", "VBN", "VDDT", "VSS")
    s.note("IBDIV sinks 100 uA only in test mode, so every divider current stops with it.")
    s.add("phv", "MI1", dict(S="VDDT", G="IBDIV", D="IBDIV", B="VDDT"), "input diode for the 100 uA sink, wide for a low VSG", w="40u", l="1u", ng=8)
    s.add("phv", "MI2", dict(S="VDDT", G="IBDIV", D="REFC", B="VDDT"), "2.5x copy, 250 uA reference", w="100u", l="1u", ng=20)
    s.add("rppd", "RPU", dict(P="VDDT", M="IBDIV"), "about 400 kohm, turns MI2 fully off while the sink is off (2 uA taken from 100)", w="0.5u", l="780u")
    s.add("rppd", "RREFC", dict(P="REFC", M="REFQ"), "3 kohm, holds QREF under 1.5 V Vce", w="1u", l="11.4u")
    s.add("npn", "QREF", dict(C="REFQ", B="VBN", E="VSS", S="VSS"), "reference, Nx 1 at 250 uA")
    s.add("nhv", "MHELP", dict(D="VDDT", G="REFC", S="VBN", B="VSS"), "base-current helper, stands off VDDT; wide, so REFC leaves MI2 0.6 V", w="10u", l="0.5u")
    s.add("rppd", "RPD", dict(P="REFC", M="VSS"), "about 0.5 Mohm, sinks MI2's leakage while the sink is off, so MHELP stays off hot (4 uA taken from 250)", w="0.5u", l="950u")
    s.add("rppd", "RHELP", dict(P="VBN", M="VSS"), "18 kohm, about 50 uA helper bias", w="0.5u", l="35u")
    s.add("rppd", "RREF", dict(P="VDDT", M="VREF"), "500 ohm, half the CML swing", w="1u", l="1.65u")
    s.add("npn", "QREFS", dict(C="REFS", B="VBN", E="VSS", S="VSS"), "250 uA through RREF")
    s.add("rppd", "RREFS", dict(P="VREF", M="REFS"), "5.6 kohm, holds QREFS near 1.1 V Vce", w="1u", l="21.5u")
    for side in ("P", "N"):
        s.add("cmim", "CC" + side, dict(c0="LO" + side, c1="B" + side), "38 fF coupler, bottom plate on LO side", w=P["CC"], l=P["CC"])
        s.add("cpar", "CWL" + side, dict(c0="LO" + side, c1="VSS"), C="1f")
        s.add("rppd", "RB" + side, dict(P="VREF", M="B" + side), "5 kohm base bias", w="0.5u", l="9.5u")
        s.add("npn", "QF" + side, dict(C="VDDT", B="B" + side, E="CK" + side, S="VSS"), "input follower, bootstraps Cbe", Nx=2)
        s.add("rppd", "RF%sS" % side, dict(P="CK" + side, M="FS" + side), "560 ohm, holds the sink near 1.1 V Vce", w="1u", l="2u")
        s.add("npn", "QF%sS" % side, dict(C="FS" + side, B="VBN", E="VSS", S="VSS"), "follower sink 1 mA, gain 0.58 at 63 GHz slow_hot", Nx=4)
        s.add("cpar", "CWB" + side, dict(c0="B" + side, c1="VSS"), C="0.5f")
        s.add("cpar", "CWC" + side, dict(c0="CK" + side, c1="VSS"), C="3f")
    return s


def cml2cmos():
    s = Sch("cml2cmos", "CML to CMOS level converter")
    s.port("INP", "INN", "OUT", "VBN", "VDDT", "VDDD", "VSS")
    s.note("Pair currents cross into the VDDD domain through hv pMOS mirrors\n"
           "into lv nMOS diodes, so no lv node can follow VDDT in any mode.")
    s.add("npn", "QA", dict(C="CA", B="INP", E="CT", S="VSS"), "input pair")
    s.add("npn", "QB", dict(C="CB", B="INN", E="CT", S="VSS"))
    s.add("npn", "QT", dict(C="CT", B="VBN", E="VSS", S="VSS"), "tail 0.5 mA", Nx=2)
    for side, col, mir in (("A", "CA", "NA"), ("B", "CB", "NB")):
        s.add("phv", "MD" + side, dict(S="VDDT", G=col, D=col, B="VDDT"), "hv diode load", w=P.get("PW", "20u"), l="0.45u", ng=4)
        s.add("phv", "MM" + side, dict(S="VDDT", G=col, D=mir, B="VDDT"), w=P.get("PW", "20u"), l="0.45u", ng=4)
    s.add("nlv", "MNA", dict(D="NA", G="NA", S="VSS", B="VSS"), "lv diode clamps NA", w="4u", ng=2)
    s.add("rppd", "RNA", dict(P="NA", M="VSS"), "200 kohm, keeps NA from going negative when VDDT falls", w="0.5u", l="385u")
    s.add("rppd", "RNB", dict(P="NB", M="VSS"), w="0.5u", l="385u")
    s.add("nlv", "MNO", dict(D="OX", G="NA", S="VSS", B="VSS"), w="4u", ng=2)
    s.add("nlv", "MNB", dict(D="NB", G="NB", S="VSS", B="VSS"), w="4u", ng=2)
    s.add("nlv", "MNP", dict(D="PD", G="NB", S="VSS", B="VSS"), w="4u", ng=2)
    s.add("plv", "MPD", dict(S="VDDD", G="PD", D="PD", B="VDDD"), w="8u", ng=2)
    s.add("plv", "MPO", dict(S="VDDD", G="PD", D="OX", B="VDDD"), w="8u", ng=2)
    s.add("nlv", "MN1", dict(D="OB", G="OX", S="VSS", B="VSS"), "restoring inverters", w="1u")
    s.add("plv", "MP1", dict(S="VDDD", G="OX", D="OB", B="VDDD"), w="2u")
    s.add("nlv", "MN2", dict(D="OUT", G="OB", S="VSS", B="VSS"), w="1u")
    s.add("plv", "MP2", dict(S="VDDD", G="OB", D="OUT", B="VDDD"), w="2u")
    for node, c in (("CA", "2f"), ("CB", "2f"), ("OX", "1f"), ("OUT", "2f")):
        s.add("cpar", "CW" + node, dict(c0=node, c1="VSS"), C=c)
    return s


def inverter(s, name, a, y, wn="0.5u", wp="1u", reason=""):
    s.add("nlv", "MN" + name, dict(D=y, G=a, S="VSS", B="VSS"), reason, w=wn)
    s.add("plv", "MP" + name, dict(S="VDDD", G=a, D=y, B="VDDD"), w=wp)


def tgate(s, name, a, y, ngate, pgate):
    s.add("nlv", "MN" + name, dict(D=a, G=ngate, S=y, B="VSS"), w="0.5u")
    s.add("plv", "MP" + name, dict(S=a, G=pgate, D=y, B="VDDD"), w="1u")


def nand(s, name, a, b, y):
    s.add("nlv", "MN%sA" % name, dict(D=y, G=a, S="N" + name, B="VSS"), w="1u")
    s.add("nlv", "MN%sB" % name, dict(D="N" + name, G=b, S="VSS", B="VSS"), w="1u")
    s.add("plv", "MP%sA" % name, dict(S="VDDD", G=a, D=y, B="VDDD"), w="1u")
    s.add("plv", "MP%sB" % name, dict(S="VDDD", G=b, D=y, B="VDDD"), w="1u")


def cmos_div2():
    s = Sch("cmos_div2", "CMOS divide-by-two with enable reset")
    s.port("CK", "ENT", "Q", "VDDD", "VSS")
    s.note("ENT low holds Q low through both NAND gates.")
    inverter(s, "CK1", "CK", "CKB", reason="local clock buffers")
    inverter(s, "CK2", "CKB", "CKI")
    tgate(s, "T1", "D", "A", "CKB", "CKI")
    nand(s, "M", "A", "ENT", "B")
    inverter(s, "MF", "B", "AF", wn="0.3u", wp="0.3u", reason="weak keepers")
    tgate(s, "T2", "AF", "A", "CKI", "CKB")
    tgate(s, "T3", "B", "C", "CKI", "CKB")
    nand(s, "S", "C", "ENT", "QB")
    inverter(s, "SF", "QB", "D", wn="0.5u", wp="1u")
    tgate(s, "T4", "D", "C", "CKB", "CKI")
    inverter(s, "OUT", "QB", "Q", wn="2u", wp="4u", reason="drives the next stage or 100 fF")
    for node in ("A", "C", "Q"):
        s.add("cpar", "CW" + node, dict(c0=node, c1="VSS"), C="1f")
    return s


if __name__ == "__main__":
    for cell in (cml_div2, div_input, cml2cmos, cmos_div2):
        cell().write(OUT)
