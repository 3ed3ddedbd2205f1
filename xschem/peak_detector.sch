v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
peak_detector.sch
LO amplitude detector, replica and comparator
------------------------------------------------} -200 -820 0 0 0.4 0.4 {}
C {iopin.sym} 760 100 0 1 {name=p1 lab=LOP}
C {iopin.sym} 1360 100 0 1 {name=p2 lab=LON}
C {iopin.sym} -200 -300 0 1 {name=p3 lab=IBPD}
C {iopin.sym} 5620 250 0 1 {name=p4 lab=ENT}
C {iopin.sym} 3300 -40 0 0 {name=p5 lab=AMP}
C {iopin.sym} 3600 -40 0 0 {name=p6 lab=AMPREF}
C {iopin.sym} 5560 0 0 0 {name=p7 lab=AMPOK}
C {iopin.sym} -200 -500 0 1 {name=p8 lab=VDDT}
C {iopin.sym} 5800 -500 0 0 {name=p9 lab=VDDD}
C {iopin.sym} -200 500 0 1 {name=p10 lab=VSS}
N -200 -500 4300 -500 {lab=VDDT}
N 4800 -500 5800 -500 {lab=VDDD}
N -200 500 5800 500 {lab=VSS}
T {bias from the 50 uA sink} 0 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -400 0 0 {name=MB1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -500 120 -430 {lab=VDDT}
C {lab_pin.sym} 120 -400 0 1 {name=l1 sig_type=std_logic lab=VDDT}
N 120 -370 120 -300 {lab=IBPD}
N 120 -300 40 -300 {lab=IBPD}
N 40 -300 40 -400 {lab=IBPD}
N 40 -400 80 -400 {lab=IBPD}
N -200 -300 40 -300 {lab=IBPD}
N 120 -300 200 -300 {lab=IBPD}
N 200 -300 200 -400 {lab=IBPD}
N 200 -400 240 -400 {lab=IBPD}
N 200 -300 360 -300 {lab=IBPD}
T {input diode of
the 50 uA sink} -100 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -400 0 0 {name=MB2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 280 -500 280 -430 {lab=VDDT}
C {lab_pin.sym} 280 -400 0 1 {name=l2 sig_type=std_logic lab=VDDT}
N 280 -370 280 -230 {lab=VBP}
N 280 -230 280 -200 {lab=VBP}
C {lab_wire.sym} 280 -255 3 0 {name=l3 sig_type=std_logic lab=VBP}
N 280 -230 220 -230 {lab=VBP}
N 220 -230 220 -170 {lab=VBP}
N 220 -170 240 -170 {lab=VBP}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -170 0 0 {name=MB3 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -170 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 280 -140 280 500 {lab=VSS}
T {50 uA copy into the
sink reference, two
25 uA units} 110 -120 0 0 0.25 0.25 {}
N 360 -300 360 -400 {lab=IBPD}
N 360 -400 400 -400 {lab=IBPD}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -400 0 0 {name=MVBS l=0.45u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
N 440 -500 440 -430 {lab=VDDT}
C {lab_pin.sym} 440 -400 0 1 {name=l5 sig_type=std_logic lab=VDDT}
T {test-rail switch, off
while IBPD idles at VDDT} 470 -470 0 0 0.25 0.25 {}
N 440 -370 440 -350 {lab=VBT}
N 440 -350 440 -330 {lab=VBT}
N 440 -350 540 -350 {lab=VBT}
N 540 -350 600 -350 {lab=VBT}
N 600 -350 1840 -350 {lab=VBT}
C {lab_wire.sym} 760 -350 0 0 {name=l6 sig_type=std_logic lab=VBT}
N 600 -350 600 -330 {lab=VBT}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=CVBT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N 600 -270 600 500 {lab=VSS}
T {600 fF: VBT rises with the
hold capacitors, so the
rectifiers never take VDDT
across them} 620 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 440 -300 0 0 {name=RVB w=0.5u l=11.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {6 kohm: VBIAS
150 mV below VDDT} 470 -290 0 0 0.25 0.25 {}
N 440 -270 440 -100 {lab=VBIAS}
N 440 -100 660 -100 {lab=VBIAS}
N 660 -100 960 -100 {lab=VBIAS}
C {lab_wire.sym} 800 -100 0 0 {name=l7 sig_type=std_logic lab=VBIAS}
N 960 -100 1160 -100 {lab=VBIAS}
N 1160 -100 1560 -100 {lab=VBIAS}
N 1560 -100 1760 -100 {lab=VBIAS}
N 540 -350 540 -30 {lab=VBT}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MVBOFF l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l8 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 540 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 540 30 540 500 {lab=VSS}
T {holds VBT and, through
RVB, the rectifier bases
low with ENT low; wide,
since IBPD still flows
for a while after ENT
falls} 380 60 0 0 0.25 0.25 {}
N 660 -100 660 -30 {lab=VBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 0 0 0 {name=MSVB l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 660 30 660 500 {lab=VSS}
T {25 uA unit sink} 590 220 0 0 0.25 0.25 {}
T {detector and replica} 900 -620 0 0 0.3 0.3 {}
N 760 100 820 100 {lab=LOP}
N 820 100 850 100 {lab=LOP}
N 820 100 820 130 {lab=LOP}
C {sg13g2_pr/cap_cpara.sym} 820 160 0 0 {name=CWLP model=cparasitic C=3f spiceprefix=X}
N 820 190 820 500 {lab=VSS}
T {coupler bottom plate
and wire, estimate} 700 260 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 880 100 3 0 {name=CCP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {150 fF: lifts the slow_hot
drop from 46 to 52 mV} 780 -60 0 0 0.25 0.25 {}
N 910 100 960 100 {lab=DP}
N 960 100 1000 100 {lab=DP}
C {lab_wire.sym} 935 100 0 0 {name=l12 sig_type=std_logic lab=DP}
N 960 -100 960 -10 {lab=VBIAS}
C {sg13g2_pr/rppd.sym} 960 20 0 0 {name=RDP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 960 50 960 100 {lab=DP}
T {5 kohm
base bias} 860 10 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1020 100 0 0 {name=QDP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1040 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 1040 -350 1040 70 {lab=VBT}
T {rectifier, collector
on VBT} 1050 150 0 0 0.25 0.25 {}
N 1040 130 1040 200 {lab=DET}
N 1160 -100 1160 -10 {lab=VBIAS}
C {sg13g2_pr/rppd.sym} 1160 20 0 0 {name=RRP w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1160 50 1160 100 {lab=RP}
N 1160 100 1200 100 {lab=RP}
C {lab_wire.sym} 1180 100 0 0 {name=l14 sig_type=std_logic lab=RP}
C {sg13g2_pr/npn13G2.sym} 1220 100 0 0 {name=QRP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1240 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 1240 -350 1240 70 {lab=VBT}
T {replica, same
bias, no LO} 1250 -60 0 0 0.25 0.25 {}
N 1240 130 1240 260 {lab=REP}
N 1360 100 1420 100 {lab=LON}
N 1420 100 1450 100 {lab=LON}
N 1420 100 1420 130 {lab=LON}
C {sg13g2_pr/cap_cpara.sym} 1420 160 0 0 {name=CWLN model=cparasitic C=3f spiceprefix=X}
N 1420 190 1420 500 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1480 100 3 0 {name=CCN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 1510 100 1560 100 {lab=DN}
N 1560 100 1600 100 {lab=DN}
C {lab_wire.sym} 1535 100 0 0 {name=l16 sig_type=std_logic lab=DN}
N 1560 -100 1560 -10 {lab=VBIAS}
C {sg13g2_pr/rppd.sym} 1560 20 0 0 {name=RDN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1560 50 1560 100 {lab=DN}
C {sg13g2_pr/npn13G2.sym} 1620 100 0 0 {name=QDN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1640 100 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 1640 -350 1640 70 {lab=VBT}
N 1640 130 1640 200 {lab=DET}
N 1760 -100 1760 -10 {lab=VBIAS}
C {sg13g2_pr/rppd.sym} 1760 20 0 0 {name=RRN w=0.5u l=9.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1760 50 1760 100 {lab=RN}
N 1760 100 1800 100 {lab=RN}
C {lab_wire.sym} 1780 100 0 0 {name=l18 sig_type=std_logic lab=RN}
C {sg13g2_pr/npn13G2.sym} 1820 100 0 0 {name=QRN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1840 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1840 -350 1840 70 {lab=VBT}
N 1840 130 1840 260 {lab=REP}
N 1040 200 1100 200 {lab=DET}
N 1100 200 1300 200 {lab=DET}
N 1300 200 1500 200 {lab=DET}
N 1500 200 1580 200 {lab=DET}
N 1580 200 1640 200 {lab=DET}
N 1640 200 2300 200 {lab=DET}
C {lab_wire.sym} 2000 200 0 0 {name=l20 sig_type=std_logic lab=DET}
N 2300 200 3040 200 {lab=DET}
N 1240 260 1840 260 {lab=REP}
N 1840 260 1900 260 {lab=REP}
N 1900 260 2000 260 {lab=REP}
N 2000 260 2100 260 {lab=REP}
N 2100 260 2180 260 {lab=REP}
N 2180 260 2960 260 {lab=REP}
C {lab_wire.sym} 2400 260 0 0 {name=l21 sig_type=std_logic lab=REP}
N 2960 260 3340 260 {lab=REP}
N 3340 260 3980 260 {lab=REP}
N 1100 200 1100 370 {lab=DET}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CHD model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1100 430 1100 500 {lab=VSS}
T {200 fF hold: 1 mV
droop per LO period} 1000 520 0 0 0.25 0.25 {}
N 1300 200 1300 370 {lab=DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 400 0 0 {name=MSD l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 400 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 400 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1300 430 1300 500 {lab=VSS}
T {25 uA} 1310 320 0 0 0.25 0.25 {}
N 1500 200 1500 370 {lab=DET}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 400 0 0 {name=MDOFF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 400 0 0 {name=l24 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 1500 400 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1500 430 1500 500 {lab=VSS}
T {hold DET and REP low
with ENT low, so no
node floats} 1440 520 0 0 0.25 0.25 {}
N 1580 200 1580 370 {lab=DET}
C {sg13g2_pr/cap_cpara.sym} 1580 400 0 0 {name=CWDET model=cparasitic C=2f spiceprefix=X}
N 1580 430 1580 500 {lab=VSS}
N 1900 260 1900 370 {lab=REP}
C {sg13g2_pr/cap_cmim.sym} 1900 400 0 0 {name=CHR model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1900 430 1900 500 {lab=VSS}
N 2000 260 2000 370 {lab=REP}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 400 0 0 {name=MSR l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 400 0 0 {name=l26 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2000 400 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 2000 430 2000 500 {lab=VSS}
N 2100 260 2100 370 {lab=REP}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 400 0 0 {name=MROFF l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 400 0 0 {name=l28 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 2100 400 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 2100 430 2100 500 {lab=VSS}
N 2180 260 2180 370 {lab=REP}
C {sg13g2_pr/cap_cpara.sym} 2180 400 0 0 {name=CWREP model=cparasitic C=2f spiceprefix=X}
N 2180 430 2180 500 {lab=VSS}
T {wire loads,
estimate} 2200 320 0 0 0.25 0.25 {}
T {threshold current, Vbe over an rppd} 2300 -620 0 0 0.3 0.3 {}
N 2300 200 2300 180 {lab=DET}
C {sg13g2_pr/rppd.sym} 2300 150 2 0 {name=RT w=0.5u l=2.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {1.37 kohm: AMPOK near
0.34 V p-p of LO} 2320 110 0 0 0.25 0.25 {}
N 2300 120 2300 0 {lab=THR}
N 2300 0 2380 0 {lab=THR}
N 2380 0 2700 0 {lab=THR}
C {lab_wire.sym} 2340 0 0 0 {name=l30 sig_type=std_logic lab=THR}
N 2700 0 3860 0 {lab=THR}
N 2380 0 2380 30 {lab=THR}
C {sg13g2_pr/cap_cpara.sym} 2380 60 0 0 {name=CWTHR model=cparasitic C=1f spiceprefix=X}
N 2380 90 2380 500 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -400 0 0 {name=MBX l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -400 0 0 {name=l31 sig_type=std_logic lab=IBPD}
N 2500 -500 2500 -430 {lab=VDDT}
C {lab_pin.sym} 2500 -400 0 1 {name=l32 sig_type=std_logic lab=VDDT}
T {50 uA into the
Vbe reference} 2530 -470 0 0 0.25 0.25 {}
N 2500 -370 2500 -300 {lab=XC}
N 2500 -300 2560 -300 {lab=XC}
N 2560 -300 2600 -300 {lab=XC}
N 2600 -300 2720 -300 {lab=XC}
C {lab_wire.sym} 2650 -300 0 0 {name=l33 sig_type=std_logic lab=XC}
N 2720 -300 2840 -300 {lab=XC}
N 2500 -300 2500 -280 {lab=XC}
C {sg13g2_pr/rppd.sym} 2500 -250 0 0 {name=RXC w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {10 kohm: QX
under 1.1 V Vce} 2360 -280 0 0 0.25 0.25 {}
N 2500 -220 2500 -200 {lab=XQ}
C {lab_wire.sym} 2500 -210 3 0 {name=l34 sig_type=std_logic lab=XQ}
C {sg13g2_pr/npn13G2.sym} 2480 -170 0 0 {name=QX model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2500 -170 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 2500 -140 2500 500 {lab=VSS}
T {Vbe at
50 uA} 2380 -140 0 0 0.25 0.25 {}
N 2460 -170 2420 -170 {lab=XB}
N 2420 -170 2420 140 {lab=XB}
N 2420 140 2700 140 {lab=XB}
N 2700 140 2800 140 {lab=XB}
C {lab_wire.sym} 2750 140 0 0 {name=l36 sig_type=std_logic lab=XB}
N 2800 140 2900 140 {lab=XB}
N 2560 -300 2560 -270 {lab=XC}
C {sg13g2_pr/cap_cmim.sym} 2560 -240 0 0 {name=CXC model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
N 2560 -210 2560 500 {lab=VSS}
T {100 fF: dominant
pole of the Vbe loop} 2580 -200 0 0 0.25 0.25 {}
N 2720 -300 2720 -260 {lab=XC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -230 0 0 {name=MXOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -230 0 0 {name=l37 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 2720 -230 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 2720 -200 2720 500 {lab=VSS}
T {QY1 and QY2 off
with ENT low} 2740 -280 0 0 0.25 0.25 {}
N 2600 -300 2600 80 {lab=XC}
N 2600 80 2660 80 {lab=XC}
N 2840 -300 2840 80 {lab=XC}
N 2840 80 2860 80 {lab=XC}
N 2700 0 2700 50 {lab=THR}
C {sg13g2_pr/npn13G2.sym} 2680 80 0 0 {name=QY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2700 80 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 2700 110 2700 140 {lab=XB}
T {27.5 uA
through RT} 2640 170 0 0 0.25 0.25 {}
N 2960 260 2960 20 {lab=REP}
N 2960 20 2900 20 {lab=REP}
N 2900 20 2900 50 {lab=REP}
C {sg13g2_pr/npn13G2.sym} 2880 80 0 0 {name=QY2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2900 80 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2900 110 2900 140 {lab=XB}
T {same current
on REP} 2880 170 0 0 0.25 0.25 {}
N 2800 140 2800 330 {lab=XB}
C {sg13g2_pr/rppd.sym} 2800 360 0 0 {name=RX w=0.5u l=27u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2800 390 2800 500 {lab=VSS}
T {14 kohm: Vbe / RX
shared by QY1, QY2} 2820 380 0 0 0.25 0.25 {}
T {pin followers} 3040 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 -300 0 0 {name=MCA l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3100 -500 3100 -330 {lab=VDDT}
N 3060 -300 3040 -300 {lab=VDDT}
N 3040 -300 3040 -500 {lab=VDDT}
C {lab_pin.sym} 3100 -300 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {hv cascode: the
follower's Vce stays
near 0.6 V} 3120 -420 0 0 0.25 0.25 {}
N 3100 -270 3100 -130 {lab=KA}
C {lab_wire.sym} 3100 -200 3 0 {name=l42 sig_type=std_logic lab=KA}
N 3040 200 3040 -100 {lab=DET}
N 3040 -100 3060 -100 {lab=DET}
C {sg13g2_pr/npn13G2.sym} 3080 -100 0 0 {name=QFA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3100 -100 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {HBT follower: gain
near 1, no body effect} 3120 -180 0 0 0.25 0.25 {}
N 3100 -70 3100 -40 {lab=AMP}
N 3100 -40 3200 -40 {lab=AMP}
N 3200 -40 3300 -40 {lab=AMP}
N 3200 -40 3200 50 {lab=AMP}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 80 0 0 {name=MSA l=2u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 80 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3200 80 0 1 {name=l45 sig_type=std_logic lab=VSS}
N 3200 110 3200 500 {lab=VSS}
T {0.5 mA: the 10 pF
pin settles within 1.2 ns} 3210 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3380 -300 0 0 {name=MCR l=0.45u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
N 3400 -500 3400 -330 {lab=VDDT}
N 3360 -300 3340 -300 {lab=VDDT}
N 3340 -300 3340 -500 {lab=VDDT}
C {lab_pin.sym} 3400 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 3400 -270 3400 -130 {lab=KR}
C {lab_wire.sym} 3400 -200 3 0 {name=l47 sig_type=std_logic lab=KR}
N 3340 260 3340 -100 {lab=REP}
N 3340 -100 3360 -100 {lab=REP}
C {sg13g2_pr/npn13G2.sym} 3380 -100 0 0 {name=QFR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3400 -100 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 3400 -70 3400 -40 {lab=AMPREF}
N 3400 -40 3500 -40 {lab=AMPREF}
N 3500 -40 3600 -40 {lab=AMPREF}
N 3500 -40 3500 50 {lab=AMPREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 80 0 0 {name=MSAR l=2u w=50u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 80 0 0 {name=l49 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3500 80 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 3500 110 3500 500 {lab=VSS}
T {comparator, read ahead of the 10 pF pins} 3860 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 -300 0 0 {name=MDA l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 3920 -500 3920 -330 {lab=VDDT}
C {lab_pin.sym} 3920 -300 0 1 {name=l51 sig_type=std_logic lab=VDDT}
N 3880 -300 3860 -300 {lab=CA}
N 3860 -300 3860 -220 {lab=CA}
N 3860 -220 3920 -220 {lab=CA}
N 3920 -270 3920 -220 {lab=CA}
N 3920 -220 3960 -220 {lab=CA}
N 3920 -220 3920 70 {lab=CA}
C {lab_wire.sym} 3920 -60 3 0 {name=l52 sig_type=std_logic lab=CA}
N 3960 -220 3960 -300 {lab=CA}
N 3960 -300 3980 -300 {lab=CA}
T {hv diode loads
and mirrors} 3700 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MMA l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4020 -500 4020 -330 {lab=VDDT}
C {lab_pin.sym} 4020 -300 0 1 {name=l53 sig_type=std_logic lab=VDDT}
N 4020 -270 4020 -240 {lab=NA}
N 4020 -240 4420 -240 {lab=NA}
C {lab_wire.sym} 4340 -240 0 0 {name=l54 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 4140 -300 0 0 {name=MDB l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4160 -500 4160 -330 {lab=VDDT}
C {lab_pin.sym} 4160 -300 0 1 {name=l55 sig_type=std_logic lab=VDDT}
N 4120 -300 4100 -300 {lab=CB}
N 4100 -300 4100 -220 {lab=CB}
N 4100 -220 4160 -220 {lab=CB}
N 4160 -270 4160 -220 {lab=CB}
N 4160 -220 4200 -220 {lab=CB}
N 4160 -220 4160 70 {lab=CB}
C {lab_wire.sym} 4160 -60 3 0 {name=l56 sig_type=std_logic lab=CB}
N 4200 -220 4200 -300 {lab=CB}
N 4200 -300 4220 -300 {lab=CB}
C {sg13g2_pr/sg13_hv_pmos.sym} 4240 -300 0 0 {name=MMB l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4260 -500 4260 -330 {lab=VDDT}
C {lab_pin.sym} 4260 -300 0 1 {name=l57 sig_type=std_logic lab=VDDT}
N 4260 -270 4260 -200 {lab=NB}
N 4260 -200 4720 -200 {lab=NB}
C {lab_wire.sym} 4340 -200 0 0 {name=l58 sig_type=std_logic lab=NB}
N 4720 -200 4800 -200 {lab=NB}
N 3860 0 3860 100 {lab=THR}
N 3860 100 3880 100 {lab=THR}
C {sg13g2_pr/npn13G2.sym} 3900 100 0 0 {name=QCA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3920 100 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4140 100 0 0 {name=QCB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4160 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {comparator pair} 3960 60 0 0 0.25 0.25 {}
N 3980 260 3980 190 {lab=REP}
N 3980 190 4100 190 {lab=REP}
N 4100 190 4100 100 {lab=REP}
N 4100 100 4120 100 {lab=REP}
N 3920 130 3920 160 {lab=CE}
N 4160 130 4160 160 {lab=CE}
N 3920 160 4040 160 {lab=CE}
N 4040 160 4160 160 {lab=CE}
C {lab_wire.sym} 3960 160 0 0 {name=l61 sig_type=std_logic lab=CE}
N 4040 160 4040 220 {lab=CE}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 250 0 0 {name=MSC l=2u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4000 250 0 0 {name=l62 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4040 250 0 1 {name=l63 sig_type=std_logic lab=VSS}
N 4040 280 4040 500 {lab=VSS}
T {hv tail: the emitters
sit near 0.4 V} 4070 290 0 0 0.25 0.25 {}
N 4420 -240 4500 -240 {lab=NA}
N 4420 -240 4420 40 {lab=NA}
N 4420 40 4420 70 {lab=NA}
N 4420 40 4360 40 {lab=NA}
N 4360 40 4360 100 {lab=NA}
N 4360 100 4380 100 {lab=NA}
N 4360 40 4320 40 {lab=NA}
N 4320 40 4320 70 {lab=NA}
C {sg13g2_pr/rppd.sym} 4320 100 0 0 {name=RNA w=0.5u l=385u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4320 130 4320 500 {lab=VSS}
T {200 kohm: keeps NA
and NB from going
negative when VDDT falls} 4300 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=MNA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 4420 130 4420 500 {lab=VSS}
T {lv diodes clamp NA and NB} 4360 -160 0 0 0.25 0.25 {}
N 4500 -240 4500 100 {lab=NA}
N 4500 100 4540 100 {lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 100 0 0 {name=MNO l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 100 0 1 {name=l65 sig_type=std_logic lab=VSS}
N 4580 130 4580 500 {lab=VSS}
N 4720 -200 4720 40 {lab=NB}
N 4720 40 4720 70 {lab=NB}
N 4720 40 4660 40 {lab=NB}
N 4660 40 4660 100 {lab=NB}
N 4660 100 4680 100 {lab=NB}
N 4660 40 4620 40 {lab=NB}
N 4620 40 4620 70 {lab=NB}
C {sg13g2_pr/rppd.sym} 4620 100 0 0 {name=RNB w=0.5u l=385u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 4620 130 4620 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 100 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4720 100 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 4720 130 4720 500 {lab=VSS}
N 4800 -200 4800 100 {lab=NB}
N 4800 100 4840 100 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 4860 100 0 0 {name=MNP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4880 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 4880 130 4880 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 -300 0 0 {name=MPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4880 -500 4880 -330 {lab=VDDD}
C {lab_pin.sym} 4880 -300 0 1 {name=l68 sig_type=std_logic lab=VDDD}
N 4880 -270 4880 -220 {lab=PD}
N 4880 -220 4820 -220 {lab=PD}
N 4820 -220 4820 -300 {lab=PD}
N 4820 -300 4840 -300 {lab=PD}
N 4880 -220 4880 -160 {lab=PD}
N 4880 -160 4880 70 {lab=PD}
C {lab_wire.sym} 4880 -60 3 0 {name=l69 sig_type=std_logic lab=PD}
N 4880 -160 4940 -160 {lab=PD}
N 4940 -160 4940 -300 {lab=PD}
N 4940 -300 4980 -300 {lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 -300 0 0 {name=MPO l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5020 -500 5020 -330 {lab=VDDD}
C {lab_pin.sym} 5020 -300 0 1 {name=l70 sig_type=std_logic lab=VDDD}
N 4580 70 4580 0 {lab=OX}
N 4580 0 5020 0 {lab=OX}
C {lab_wire.sym} 4650 0 0 0 {name=l71 sig_type=std_logic lab=OX}
N 5020 0 5020 -270 {lab=OX}
N 5020 0 5060 0 {lab=OX}
N 5060 0 5240 0 {lab=OX}
N 5060 0 5060 30 {lab=OX}
C {sg13g2_pr/cap_cpara.sym} 5060 60 0 0 {name=CWOX model=cparasitic C=1f spiceprefix=X}
N 5060 90 5060 500 {lab=VSS}
T {AMPOK = ENT and not OX} 5200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -300 0 0 {name=MPNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5280 -300 0 0 {name=l72 sig_type=std_logic lab=ENTB}
N 5320 -500 5320 -330 {lab=VDDD}
C {lab_pin.sym} 5320 -300 0 1 {name=l73 sig_type=std_logic lab=VDDD}
N 5320 -270 5320 -180 {lab=NN}
C {lab_wire.sym} 5320 -225 3 0 {name=l74 sig_type=std_logic lab=NN}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -150 0 0 {name=MPNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5320 -150 0 1 {name=l75 sig_type=std_logic lab=VDDD}
N 5240 -150 5240 0 {lab=OX}
N 5240 0 5240 150 {lab=OX}
N 5240 -150 5280 -150 {lab=OX}
N 5240 150 5280 150 {lab=OX}
N 5320 -120 5320 0 {lab=AMPOK}
N 5320 0 5320 120 {lab=AMPOK}
N 5320 0 5440 0 {lab=AMPOK}
N 5440 0 5440 120 {lab=AMPOK}
N 5440 0 5500 0 {lab=AMPOK}
N 5500 0 5560 0 {lab=AMPOK}
N 5500 0 5500 30 {lab=AMPOK}
C {sg13g2_pr/cap_cpara.sym} 5500 60 0 0 {name=CWAMPOK model=cparasitic C=1f spiceprefix=X}
N 5500 90 5500 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 150 0 0 {name=MNNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 150 0 1 {name=l76 sig_type=std_logic lab=VSS}
N 5320 180 5320 500 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5420 150 0 0 {name=MNNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5400 150 0 0 {name=l77 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 5440 150 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 5440 180 5440 500 {lab=VSS}
N 5620 250 5660 250 {lab=ENT}
N 5660 250 5660 150 {lab=ENT}
N 5660 -150 5660 150 {lab=ENT}
N 5660 -150 5680 -150 {lab=ENT}
N 5660 150 5680 150 {lab=ENT}
C {sg13g2_pr/sg13_lv_pmos.sym} 5700 -150 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5720 -500 5720 -180 {lab=VDDD}
C {lab_pin.sym} 5720 -150 0 1 {name=l79 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5700 150 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5720 150 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 5720 180 5720 500 {lab=VSS}
N 5720 -120 5720 0 {lab=ENTB}
N 5720 0 5720 120 {lab=ENTB}
N 5720 0 5800 0 {lab=ENTB}
C {lab_pin.sym} 5800 0 0 1 {name=l81 sig_type=std_logic lab=ENTB}
T {ENT low forces AMPOK low} 5600 -60 0 0 0.25 0.25 {}
T {The detector and its replica carry equal currents, so V(AMP) - V(AMPREF) is the rectified LO level
alone. RT shifts the detector down by the AMPOK threshold, Vbe x RT / 2 RX (about 68 mV, 0.5 V p-p
at LOP/LON at tt). The shift tracks the detector, because the rppd spread cancels in the ratio and Vbe
falls with temperature. The comparator reads the internal nodes, ahead of the 10 pF pins.} -200 640 0 0 0.3 0.3 {}
