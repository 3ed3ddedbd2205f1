v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
tail.sch
top-fed pMOS tail with enable and replica
------------------------------------------------} 100 -120 0 0 0.4 0.4 {}
T {RD  rppd 0.5u x 3u
lifts VCN above ND
for the cascode} 120 195 0 0 0.2 0.2 {}
T {MD  4u/0.5u
IREF diode} 130 440 0 0 0.2 0.2 {}
T {RF  rppd 0.5u x 10u
CF  cmim 40u x 40u
NBIAS filter} 310 700 0 0 0.2 0.2 {}
T {RC  rppd 0.5u x 10u
CC  cmim 10u x 10u
cascode gate filter} 535 720 0 0 0.2 0.2 {}
T {MN  4u/0.5u
copy of IREF; the band
trim's sinks join at NX} 830 540 0 0 0.2 0.2 {}
T {MNC  16u/1u
cascode of MN} 830 465 0 0 0.2 0.2 {}
T {MC  40u/1u ng 20
copies the filtered
CT level onto R} 560 290 0 0 0.2 0.2 {}
T {MR  16u/1u
one MT unit at
the same Vsd} 585 160 0 0 0.2 0.2 {}
T {MSR  8u/0.13u
one MS finger, on} 590 45 0 0 0.2 0.2 {}
T {MG  2u/1u
replica diode
on CTF} 850 200 0 0 0.2 0.2 {}
T {MNG  0.25u/1u
bias of MG} 1135 400 0 0 0.2 0.2 {}
T {RCT  rppd 0.5u x 4u
CCT  cmim 8u x 8u
CT filter for MG} 1140 520 0 0 0.2 0.2 {}
T {RFT  rppd 0.5u x 10u
CFT  cmim 30u x 30u
MT gate filter,
referenced to VDD} 1320 240 0 0 0.2 0.2 {}
T {MT  16u/1u m 64
64 units from VDD
through MS into CT} 1645 225 0 0 0.2 0.2 {}
T {MS  512u/0.13u ng 64
enable switch} 1610 25 0 0 0.2 0.2 {}
T {MIP  8u/0.13u ng 2
MIN  4u/0.13u
enable inverter} 1960 240 0 0 0.2 0.2 {}
T {MCD  16u/1u m 36
returns the charge that
MT draws from GT when
EN closes MS; sized to
reach t90 at slow_cold} 1640 440 0 0 0.2 0.2 {}
C {iopin.sym} 1580 820 1 1 {name=p1 lab=CT}
C {iopin.sym} 100 160 0 1 {name=p2 lab=IREF}
C {iopin.sym} 2000 200 0 0 {name=p3 lab=EN}
C {iopin.sym} 600 620 1 1 {name=p4 lab=NBIAS}
C {iopin.sym} 880 500 0 0 {name=p7 lab=NX}
C {iopin.sym} 100 0 0 1 {name=p5 lab=VDD}
C {iopin.sym} 100 900 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 230 0 0 {name=RD w=0.5e-6 l=3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 380 0 0 {name=MD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 370 0 0 {name=RF w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 440 630 0 0 {name=CF model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 460 230 0 0 {name=RC w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 520 510 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 0 0 {name=MN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=MNC l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 1 {name=MC l=1u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 260 0 0 {name=MG l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 440 0 0 {name=MNG l=1u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1120 560 2 0 {name=RCT w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1080 550 0 0 {name=CCT model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 200 0 0 {name=MR l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=MSR l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1200 380 3 0 {name=RFT w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1300 300 2 0 {name=CFT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 220 0 0 {name=MT l=1u w=16u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 1 {name=MS l=0.13u w=512u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 140 0 1 {name=MIP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 260 0 1 {name=MIN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 380 0 0 {name=MCD l=1u w=16u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_wire.sym} 240 300 0 0 {name=l1 sig_type=std_logic lab=ND}
C {lab_wire.sym} 620 440 0 0 {name=l2 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 720 80 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 440 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 780 140 0 0 {name=l5 sig_type=std_logic lab=SR}
C {lab_wire.sym} 780 260 0 0 {name=l6 sig_type=std_logic lab=R}
C {lab_wire.sym} 900 380 0 0 {name=l7 sig_type=std_logic lab=GR}
C {lab_wire.sym} 780 500 0 0 {name=l8 sig_type=std_logic lab=NX}
C {lab_wire.sym} 900 320 0 0 {name=l9 sig_type=std_logic lab=VCG}
C {lab_wire.sym} 1120 240 0 0 {name=l10 sig_type=std_logic lab=CTF}
C {lab_wire.sym} 1400 380 0 0 {name=l11 sig_type=std_logic lab=GT}
C {lab_wire.sym} 1580 160 0 0 {name=l12 sig_type=std_logic lab=TS}
C {lab_wire.sym} 1820 150 0 0 {name=l13 sig_type=std_logic lab=ENB}
N 100 160 300 160 {lab=}
N 300 160 460 160 {lab=}
N 300 160 300 200 {lab=}
N 300 260 300 300 {lab=}
N 300 300 300 350 {lab=}
N 260 380 240 380 {lab=}
N 240 380 240 300 {lab=}
N 240 300 300 300 {lab=}
N 300 300 380 300 {lab=}
N 380 300 380 340 {lab=}
N 300 410 300 420 {lab=}
N 300 420 300 900 {lab=}
N 300 380 330 380 {lab=}
N 330 380 330 420 {lab=}
N 330 420 300 420 {lab=}
N 380 400 380 560 {lab=}
N 380 560 440 560 {lab=}
N 440 560 440 600 {lab=}
N 440 660 440 900 {lab=}
N 440 560 600 560 {lab=}
N 600 560 600 620 {lab=}
N 600 560 700 560 {lab=}
N 700 560 740 560 {lab=}
N 460 160 460 200 {lab=}
N 460 260 460 440 {lab=}
N 460 440 520 440 {lab=}
N 520 440 520 480 {lab=}
N 520 540 520 900 {lab=}
N 520 440 740 440 {lab=}
N 780 0 780 50 {lab=}
N 780 110 780 140 {lab=}
N 780 140 780 170 {lab=}
N 780 200 820 200 {lab=}
N 820 200 820 140 {lab=}
N 820 140 780 140 {lab=}
N 780 80 820 80 {lab=}
N 820 80 820 30 {lab=}
N 820 30 780 30 {lab=}
N 740 80 720 80 {lab=}
N 780 230 780 260 {lab=}
N 780 260 780 290 {lab=}
N 780 320 740 320 {lab=}
N 740 320 740 260 {lab=}
N 740 260 780 260 {lab=}
N 780 350 780 380 {lab=}
N 780 380 780 410 {lab=}
N 740 200 700 200 {lab=}
N 700 200 700 380 {lab=}
N 700 380 780 380 {lab=}
N 780 470 780 500 {lab=}
N 780 500 780 530 {lab=}
N 780 500 880 500 {lab=}
N 780 440 800 440 {lab=}
N 780 590 780 620 {lab=}
N 780 620 780 900 {lab=}
N 780 560 810 560 {lab=}
N 810 560 810 620 {lab=}
N 810 620 780 620 {lab=}
N 820 320 960 320 {lab=}
N 960 320 1020 320 {lab=}
N 980 260 960 260 {lab=}
N 960 260 960 320 {lab=}
N 1020 290 1020 320 {lab=}
N 1020 320 1020 410 {lab=}
N 1020 230 1020 200 {lab=}
N 1020 200 1020 160 {lab=}
N 1020 160 1120 160 {lab=}
N 1020 260 1060 260 {lab=}
N 1060 260 1060 200 {lab=}
N 1060 200 1020 200 {lab=}
N 700 560 700 660 {lab=}
N 700 660 940 660 {lab=}
N 940 660 940 440 {lab=}
N 940 440 980 440 {lab=}
N 1020 470 1020 500 {lab=}
N 1020 500 1020 900 {lab=}
N 1020 440 1045 440 {lab=}
N 1045 440 1045 500 {lab=}
N 1045 500 1020 500 {lab=}
N 1120 160 1120 480 {lab=}
N 1120 480 1120 530 {lab=}
N 1120 480 1080 480 {lab=}
N 1080 480 1080 520 {lab=}
N 1080 580 1080 900 {lab=}
N 780 380 1170 380 {lab=}
N 1170 380 1170 380 {lab=}
N 1230 380 1300 380 {lab=}
N 1300 380 1300 330 {lab=}
N 1300 270 1300 0 {lab=}
N 1300 380 1500 380 {lab=}
N 1500 380 1500 220 {lab=}
N 1500 220 1540 220 {lab=}
N 1500 380 1740 380 {lab=}
N 1580 0 1580 40 {lab=}
N 1580 40 1580 70 {lab=}
N 1580 100 1550 100 {lab=}
N 1550 100 1550 40 {lab=}
N 1550 40 1580 40 {lab=}
N 1580 130 1580 160 {lab=}
N 1580 160 1580 190 {lab=}
N 1580 220 1620 220 {lab=}
N 1620 220 1620 160 {lab=}
N 1620 160 1580 160 {lab=}
N 1580 250 1580 760 {lab=}
N 1580 760 1580 820 {lab=}
N 1580 760 1120 760 {lab=}
N 1120 760 1120 590 {lab=}
N 1880 0 1880 80 {lab=}
N 1880 80 1880 110 {lab=}
N 1880 140 1850 140 {lab=}
N 1850 140 1850 80 {lab=}
N 1850 80 1880 80 {lab=}
N 1880 170 1880 200 {lab=}
N 1880 200 1880 230 {lab=}
N 1880 290 1880 320 {lab=}
N 1880 320 1880 900 {lab=}
N 1880 260 1850 260 {lab=}
N 1850 260 1850 320 {lab=}
N 1850 320 1880 320 {lab=}
N 1920 140 1940 140 {lab=}
N 1940 140 1940 200 {lab=}
N 1940 200 1940 260 {lab=}
N 1940 260 1920 260 {lab=}
N 1940 200 2000 200 {lab=}
N 1880 200 1820 200 {lab=}
N 1620 100 1820 100 {lab=}
N 1820 100 1820 200 {lab=}
N 1820 200 1820 350 {lab=}
N 1780 350 1820 350 {lab=}
N 1820 350 1820 380 {lab=}
N 1780 380 1820 380 {lab=}
N 1820 380 1820 410 {lab=}
N 1820 410 1780 410 {lab=}
N 100 0 780 0 {lab=}
N 780 0 1300 0 {lab=}
N 1300 0 1580 0 {lab=}
N 1580 0 1880 0 {lab=}
N 100 900 300 900 {lab=}
N 300 900 440 900 {lab=}
N 440 900 520 900 {lab=}
N 520 900 780 900 {lab=}
N 780 900 1020 900 {lab=}
N 1020 900 1080 900 {lab=}
N 1080 900 1880 900 {lab=}
