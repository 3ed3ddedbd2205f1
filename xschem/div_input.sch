v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
div_input.sch
divider input coupling and bias
------------------------------------------------} -240 -700 0 0 0.4 0.4 {}
C {iopin.sym} 640 160 0 1 {name=p1 lab=LOP}
C {iopin.sym} 1340 160 0 1 {name=p2 lab=LON}
C {iopin.sym} -240 -240 0 1 {name=p3 lab=IBDIV}
C {iopin.sym} 1080 220 0 0 {name=p4 lab=CKP}
C {iopin.sym} 1780 220 0 0 {name=p5 lab=CKN}
C {iopin.sym} 400 0 0 1 {name=p6 lab=VBN}
C {iopin.sym} -240 -400 0 1 {name=p7 lab=VDDT}
C {iopin.sym} -240 400 0 1 {name=p8 lab=VSS}
N -240 -400 1800 -400 {lab=VDDT}
N -240 400 1800 400 {lab=VSS}
C {sg13g2_pr/rppd.sym} -120 -310 0 0 {name=RPU w=0.5u l=780u model=rppd body=VSS spiceprefix=X b=0 m=1}
N -120 -400 -120 -340 {lab=VDDT}
N -120 -280 -120 -240 {lab=IBDIV}
T {about 400 kohm: holds MI2
off while the sink is off,
2 uA taken from 100} -400 -560 0 0 0.25 0.25 {}
N -240 -240 -120 -240 {lab=IBDIV}
N -120 -240 -60 -240 {lab=IBDIV}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MI1 l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -400 20 -330 {lab=VDDT}
C {lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VDDT}
N -60 -300 -20 -300 {lab=IBDIV}
N -60 -300 -60 -240 {lab=IBDIV}
N 20 -270 20 -240 {lab=IBDIV}
N -60 -240 20 -240 {lab=IBDIV}
N 20 -240 100 -240 {lab=IBDIV}
N 100 -240 100 -300 {lab=IBDIV}
N 100 -300 140 -300 {lab=IBDIV}
T {input diode of the
100 uA sink, wide for
a low VSG} -60 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 -300 0 0 {name=MI2 l=1u w=100u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 180 -400 180 -330 {lab=VDDT}
C {lab_pin.sym} 180 -300 0 1 {name=l2 sig_type=std_logic lab=VDDT}
T {2.5 x copy:
250 uA reference} 230 -370 0 0 0.25 0.25 {}
N 180 -270 180 -200 {lab=REFC}
C {lab_wire.sym} 220 -200 0 0 {name=l3 sig_type=std_logic lab=REFC}
N 180 -200 260 -200 {lab=REFC}
C {sg13g2_pr/rppd.sym} 180 -170 0 0 {name=RREFC w=1u l=11.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {3 kohm: holds QREF
under 1.5 V Vce} 30 -160 0 0 0.25 0.25 {}
N 180 -140 180 -110 {lab=REFQ}
C {lab_wire.sym} 180 -125 3 0 {name=l16 sig_type=std_logic lab=REFQ}
C {sg13g2_pr/npn13G2.sym} 160 -80 0 0 {name=QREF model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 180 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 180 -50 180 400 {lab=VSS}
T {reference, Nx 1
at 250 uA} 30 -40 0 0 0.25 0.25 {}
N 140 -80 100 -80 {lab=VBN}
N 100 -80 100 0 {lab=VBN}
N 260 -200 260 -160 {lab=REFC}
C {sg13g2_pr/rppd.sym} 260 -130 0 0 {name=RPD w=0.5u l=950u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 260 -100 260 400 {lab=VSS}
T {about 0.5 Mohm: sinks MI2's
leakage while the sink is off,
so MHELP stays off hot} 200 80 0 0 0.25 0.25 {}
N 260 -200 380 -200 {lab=REFC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MHELP l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 420 -400 420 -230 {lab=VDDT}
C {lab_pin.sym} 420 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {base-current helper,
stands off VDDT; wide,
so MI2 keeps 0.6 V} 450 -170 0 0 0.25 0.25 {}
N 420 -170 420 0 {lab=VBN}
N 100 0 400 0 {lab=VBN}
N 400 0 420 0 {lab=VBN}
N 420 0 480 0 {lab=VBN}
N 420 0 420 30 {lab=VBN}
C {sg13g2_pr/rppd.sym} 420 60 0 0 {name=RHELP w=0.5u l=35u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 420 90 420 400 {lab=VSS}
T {18 kohm: about
50 uA of helper bias} 440 100 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 560 -330 0 0 {name=RREF w=1u l=1.65u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 560 -400 560 -360 {lab=VDDT}
T {500 ohm: VREF
half the CML swing
below VDDT} 590 -360 0 0 0.25 0.25 {}
N 560 -300 560 -260 {lab=VREF}
C {lab_wire.sym} 700 -260 0 0 {name=l6 sig_type=std_logic lab=VREF}
N 560 -260 560 -200 {lab=VREF}
C {sg13g2_pr/rppd.sym} 560 -170 0 0 {name=RREFS w=1u l=21.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {5.6 kohm: holds QREFS
near 1.1 V Vce} 590 -200 0 0 0.25 0.25 {}
N 560 -140 560 -110 {lab=REFS}
C {lab_wire.sym} 560 -125 3 0 {name=l17 sig_type=std_logic lab=REFS}
C {sg13g2_pr/npn13G2.sym} 540 -80 0 0 {name=QREFS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -80 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 560 -50 560 400 {lab=VSS}
T {250 uA
through RREF} 590 -70 0 0 0.25 0.25 {}
N 520 -80 480 -80 {lab=VBN}
N 480 -80 480 0 {lab=VBN}
N 560 -260 840 -260 {lab=VREF}
N 840 -260 1540 -260 {lab=VREF}
N 700 160 730 160 {lab=LOP}
N 640 160 700 160 {lab=LOP}
N 700 160 700 190 {lab=LOP}
C {sg13g2_pr/cap_cpara.sym} 700 220 0 0 {name=CWLP model=cparasitic C=1f spiceprefix=X}
N 700 250 700 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 160 3 0 {name=CCP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {38 fF, bottom
plate on LOP} 700 90 0 0 0.25 0.25 {}
N 790 160 820 160 {lab=BP}
N 820 160 840 160 {lab=BP}
N 840 160 880 160 {lab=BP}
C {lab_wire.sym} 865 160 0 0 {name=l14 sig_type=std_logic lab=BP}
N 820 160 820 220 {lab=BP}
C {sg13g2_pr/cap_cpara.sym} 820 250 0 0 {name=CWBP model=cparasitic C=0.5f spiceprefix=X}
N 820 280 820 400 {lab=VSS}
T {wire loads,
estimate} 700 300 0 0 0.25 0.25 {}
N 840 -260 840 30 {lab=VREF}
C {sg13g2_pr/rppd.sym} 840 60 0 0 {name=RBP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 840 90 840 160 {lab=BP}
T {5 kohm
base bias} 740 0 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 160 0 0 {name=QFP model=npn13G2 spiceprefix=X Nx=2}
N 920 -400 920 130 {lab=VDDT}
C {lab_pin.sym} 920 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {input follower,
bootstraps Cbe} 950 80 0 0 0.25 0.25 {}
N 920 190 920 220 {lab=CKP}
N 920 220 1000 220 {lab=CKP}
N 1000 220 1080 220 {lab=CKP}
N 920 220 920 240 {lab=CKP}
C {sg13g2_pr/rppd.sym} 920 270 0 0 {name=RFPS w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {560 ohm: holds the
sink near 1.1 V Vce} 940 250 0 0 0.25 0.25 {}
N 920 300 920 310 {lab=FSP}
C {lab_wire.sym} 920 305 3 0 {name=l18 sig_type=std_logic lab=FSP}
C {sg13g2_pr/npn13G2.sym} 900 340 0 0 {name=QFPS model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 880 340 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 340 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 920 370 920 400 {lab=VSS}
T {sink 1 mA, gain 0.58
at 63 GHz slow_hot} 940 310 0 0 0.25 0.25 {}
N 1000 220 1000 240 {lab=CKP}
C {sg13g2_pr/cap_cpara.sym} 1000 270 0 0 {name=CWCP model=cparasitic C=3f spiceprefix=X}
N 1000 300 1000 400 {lab=VSS}
N 1400 160 1430 160 {lab=LON}
N 1340 160 1400 160 {lab=LON}
N 1400 160 1400 190 {lab=LON}
C {sg13g2_pr/cap_cpara.sym} 1400 220 0 0 {name=CWLN model=cparasitic C=1f spiceprefix=X}
N 1400 250 1400 400 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1460 160 3 0 {name=CCN model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
N 1490 160 1520 160 {lab=BN}
N 1520 160 1540 160 {lab=BN}
N 1540 160 1580 160 {lab=BN}
C {lab_wire.sym} 1565 160 0 0 {name=l15 sig_type=std_logic lab=BN}
N 1520 160 1520 220 {lab=BN}
C {sg13g2_pr/cap_cpara.sym} 1520 250 0 0 {name=CWBN model=cparasitic C=0.5f spiceprefix=X}
N 1520 280 1520 400 {lab=VSS}
N 1540 -260 1540 30 {lab=VREF}
C {sg13g2_pr/rppd.sym} 1540 60 0 0 {name=RBN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1540 90 1540 160 {lab=BN}
C {sg13g2_pr/npn13G2.sym} 1600 160 0 0 {name=QFN model=npn13G2 spiceprefix=X Nx=2}
N 1620 -400 1620 130 {lab=VDDT}
C {lab_pin.sym} 1620 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1620 190 1620 220 {lab=CKN}
N 1620 220 1700 220 {lab=CKN}
N 1700 220 1780 220 {lab=CKN}
N 1620 220 1620 240 {lab=CKN}
C {sg13g2_pr/rppd.sym} 1620 270 0 0 {name=RFNS w=1u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1620 300 1620 310 {lab=FSN}
C {lab_wire.sym} 1620 305 3 0 {name=l19 sig_type=std_logic lab=FSN}
C {sg13g2_pr/npn13G2.sym} 1600 340 0 0 {name=QFNS model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 1580 340 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1620 340 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1620 370 1620 400 {lab=VSS}
N 1700 220 1700 240 {lab=CKN}
C {sg13g2_pr/cap_cpara.sym} 1700 270 0 0 {name=CWCN model=cparasitic C=3f spiceprefix=X}
N 1700 300 1700 400 {lab=VSS}
T {IBDIV sinks 100 uA only in test mode, so every divider current stops with it.
The LON side repeats the LOP side.} -240 480 0 0 0.3 0.3 {}
