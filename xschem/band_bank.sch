v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
band_bank.sch
binary switched capacitor bank
------------------------------------------------} 60 20 0 0 0.4 0.4 {}
T {C0P  cmim 4u x 4u
bit 0 unit} 130 250 0 0 0.2 0.2 {}
T {C0N  as C0P} 520 250 0 0 0.2 0.2 {}
T {C1P  cmim 5.7u x 5.7u
bit 1, twice the area
of C0P} 730 250 0 0 0.2 0.2 {}
T {C1N  as C1P} 1120 250 0 0 0.2 0.2 {}
T {M0  46u/0.13u ng 23
2u fingers, on-state loss
low enough for slow_hot} 330 290 0 0 0.2 0.2 {}
T {M1  90u/0.13u ng 45
as M0, twice the width} 930 290 0 0 0.2 0.2 {}
T {R0P, R0N
rppd 0.5u x 40u
switch nodes on VSS
for the largest
gate drive} 520 430 0 0 0.2 0.2 {}
T {R1P, R1N
rppd 0.5u x 40u
as R0P} 1120 430 0 0 0.2 0.2 {}
C {iopin.sym} 100 160 0 1 {name=p1 lab=P}
C {iopin.sym} 1300 200 0 0 {name=p2 lab=N}
C {iopin.sym} 1000 540 1 1 {name=p3 lab=TRIM1}
C {iopin.sym} 400 540 1 1 {name=p4 lab=TRIM0}
C {iopin.sym} 100 700 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 270 0 0 {name=C0P model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 500 270 0 0 {name=C0N model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 3 0 {name=M0 l=0.13u w=46u ng=23 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=R0P w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 500 450 0 0 {name=R0N w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 900 270 0 0 {name=C1P model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1100 270 0 0 {name=C1N model=cap_cmim w=5.7e-6 l=5.7e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 3 0 {name=M1 l=0.13u w=90u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 900 450 0 0 {name=R1P w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 1100 450 0 0 {name=R1N w=0.5e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_wire.sym} 300 340 0 0 {name=l1 sig_type=std_logic lab=X0P}
C {lab_wire.sym} 500 340 0 0 {name=l2 sig_type=std_logic lab=X0N}
C {lab_pin.sym} 400 360 1 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 900 340 0 0 {name=l4 sig_type=std_logic lab=X1P}
C {lab_wire.sym} 1100 340 0 0 {name=l5 sig_type=std_logic lab=X1N}
C {lab_pin.sym} 1000 360 1 0 {name=l6 sig_type=std_logic lab=VSS}
N 300 300 300 380 {lab=}
N 300 380 300 420 {lab=}
N 300 480 300 700 {lab=}
N 500 300 500 380 {lab=}
N 500 380 500 420 {lab=}
N 500 480 500 700 {lab=}
N 300 380 370 380 {lab=}
N 430 380 500 380 {lab=}
N 400 420 400 540 {lab=}
N 400 380 400 360 {lab=}
N 900 300 900 380 {lab=}
N 900 380 900 420 {lab=}
N 900 480 900 700 {lab=}
N 1100 300 1100 380 {lab=}
N 1100 380 1100 420 {lab=}
N 1100 480 1100 700 {lab=}
N 900 380 970 380 {lab=}
N 1030 380 1100 380 {lab=}
N 1000 420 1000 540 {lab=}
N 1000 380 1000 360 {lab=}
N 100 160 300 160 {lab=}
N 300 160 300 240 {lab=}
N 300 160 900 160 {lab=}
N 900 160 900 240 {lab=}
N 500 240 500 200 {lab=}
N 500 200 1100 200 {lab=}
N 1100 240 1100 200 {lab=}
N 1100 200 1300 200 {lab=}
N 100 700 300 700 {lab=}
N 300 700 500 700 {lab=}
N 500 700 900 700 {lab=}
N 900 700 1100 700 {lab=}
