v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
varactors.sch
varactor pairs A and B with their couplers
------------------------------------------------} 60 20 0 0 0.4 0.4 {}
T {CA1  cmim 21u x 21u
coupler A} 320 245 0 0 0.2 0.2 {}
T {MA1  28.8u/0.25u ng 8
about 45 fF of swing through
the 21u coupler, which the
extracted wiring needs} 400 380 0 0 0.2 0.2 {}
T {RA1  rppd 0.5u x 10u
coupler bias settles
near 3 ns} 400 500 0 0 0.2 0.2 {}
T {CB1  cmim 9u x 9u
coupler B} 780 245 0 0 0.2 0.2 {}
T {MB1  8u/0.25u ng 4
at its amplitude null} 860 380 0 0 0.2 0.2 {}
T {RB1  rppd 0.5u x 10u
as RA1} 560 500 0 0 0.2 0.2 {}
T {CA2  cmim 21u x 21u
coupler A} 1240 245 0 0 0.2 0.2 {}
T {MA2  as MA1} 1320 380 0 0 0.2 0.2 {}
T {RA2  as RA1} 1320 500 0 0 0.2 0.2 {}
T {CB2  cmim 9u x 9u
coupler B} 1700 245 0 0 0.2 0.2 {}
T {MB2  as MB1} 1780 380 0 0 0.2 0.2 {}
T {RB2  rppd 0.5u x 10u
as RA1} 1480 500 0 0 0.2 0.2 {}
T {CDT, CDF  cmim 20u x 20u
decoupling of VTUNE and VFIX} 1800 560 0 0 0.2 0.2 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=P}
C {iopin.sym} 100 160 0 1 {name=p2 lab=N}
C {iopin.sym} 100 680 0 1 {name=p3 lab=VTUNE}
C {iopin.sym} 100 600 0 1 {name=p4 lab=VCMA}
C {iopin.sym} 100 640 0 1 {name=p5 lab=VCMB}
C {iopin.sym} 100 720 0 1 {name=p6 lab=VFIX}
C {iopin.sym} 100 800 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 270 0 0 {name=CA1 model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 420 0 0 {name=MA1 l=0.25u w=28.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 380 520 0 0 {name=RA1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 760 270 0 0 {name=CB1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 420 0 0 {name=MB1 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 700 520 0 0 {name=RB1 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1220 270 0 0 {name=CA2 model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MA2 l=0.25u w=28.8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RA2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1680 270 0 0 {name=CB2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 420 0 0 {name=MB2 l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 1620 520 0 0 {name=RB2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2100 770 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1950 770 0 0 {name=CDF model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {lab_wire.sym} 300 320 0 0 {name=l1 sig_type=std_logic lab=AP}
C {lab_pin.sym} 320 420 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 760 320 0 0 {name=l3 sig_type=std_logic lab=BP}
C {lab_pin.sym} 780 420 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 320 0 0 {name=l5 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1240 420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1680 320 0 0 {name=l7 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1700 420 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 300 240 300 200 {lab=}
N 300 300 300 340 {lab=}
N 300 340 300 390 {lab=}
N 300 340 380 340 {lab=}
N 380 340 380 450 {lab=}
N 300 450 380 450 {lab=}
N 380 450 380 490 {lab=}
N 380 550 380 600 {lab=}
N 260 420 240 420 {lab=}
N 240 420 240 680 {lab=}
N 300 420 320 420 {lab=}
N 760 240 760 200 {lab=}
N 760 300 760 340 {lab=}
N 760 340 700 340 {lab=}
N 700 340 700 420 {lab=}
N 700 420 720 420 {lab=}
N 700 420 700 490 {lab=}
N 700 550 700 640 {lab=}
N 760 390 840 390 {lab=}
N 840 390 840 450 {lab=}
N 760 450 840 450 {lab=}
N 840 450 840 720 {lab=}
N 760 420 780 420 {lab=}
N 1220 240 1220 160 {lab=}
N 1220 300 1220 340 {lab=}
N 1220 340 1220 390 {lab=}
N 1220 340 1300 340 {lab=}
N 1300 340 1300 450 {lab=}
N 1220 450 1300 450 {lab=}
N 1300 450 1300 490 {lab=}
N 1300 550 1300 600 {lab=}
N 1180 420 1160 420 {lab=}
N 1160 420 1160 680 {lab=}
N 1220 420 1240 420 {lab=}
N 1680 240 1680 160 {lab=}
N 1680 300 1680 340 {lab=}
N 1680 340 1620 340 {lab=}
N 1620 340 1620 420 {lab=}
N 1620 420 1640 420 {lab=}
N 1620 420 1620 490 {lab=}
N 1620 550 1620 640 {lab=}
N 1680 390 1760 390 {lab=}
N 1760 390 1760 450 {lab=}
N 1680 450 1760 450 {lab=}
N 1760 450 1760 720 {lab=}
N 1680 420 1700 420 {lab=}
N 100 200 300 200 {lab=}
N 300 200 760 200 {lab=}
N 100 160 1220 160 {lab=}
N 1220 160 1680 160 {lab=}
N 100 600 380 600 {lab=}
N 380 600 1300 600 {lab=}
N 100 640 700 640 {lab=}
N 700 640 1620 640 {lab=}
N 100 680 240 680 {lab=}
N 240 680 1160 680 {lab=}
N 1160 680 2100 680 {lab=}
N 100 720 840 720 {lab=}
N 840 720 1760 720 {lab=}
N 1760 720 1950 720 {lab=}
N 100 800 1950 800 {lab=}
N 1950 800 2100 800 {lab=}
N 1950 720 1950 740 {lab=}
N 1950 800 1950 800 {lab=}
N 2100 680 2100 740 {lab=}
N 2100 800 2100 800 {lab=}
