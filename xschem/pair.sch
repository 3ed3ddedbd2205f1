v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
pair.sch
cross-coupled npn13G2 pair, capacitive coupling
------------------------------------------------} 0 20 0 0 0.4 0.4 {}
T {Q1  npn13G2 Nx 4
keeps the internal Vbc
under 0.5 V at mid-band} 150 390 0 0 0.2 0.2 {}
T {Q2  npn13G2 Nx 4
matches Q1} 870 400 0 0 0.2 0.2 {}
T {CC1  cmim 6u x 6u
sets the pair's negative
conductance at slow_hot} 392 300 0 0 0.2 0.2 {}
T {CC2  cmim 6u x 6u
as CC1} 690 300 0 0 0.2 0.2 {}
T {RB1  rppd 0.5u x 8u
base bias from
the centre tap} 400 600 0 0 0.2 0.2 {}
T {RB2  rppd 0.5u x 8u
as RB1} 640 600 0 0 0.2 0.2 {}
C {iopin.sym} 160 220 0 1 {name=p1 lab=P}
C {iopin.sym} 1040 260 0 0 {name=p2 lab=N}
C {iopin.sym} 600 580 0 0 {name=p3 lab=CT}
C {iopin.sym} 160 680 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 460 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/npn13G2.sym} 800 460 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=4 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 540 330 0 0 {name=CC1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 660 330 0 0 {name=CC2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 480 520 0 0 {name=RB1 w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 720 520 0 0 {name=RB2 w=0.5e-6 l=8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} 360 460 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 460 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 510 460 0 0 {name=l3 sig_type=std_logic lab=BP}
C {lab_wire.sym} 690 460 0 0 {name=l4 sig_type=std_logic lab=BN}
N 160 220 380 220 {lab=}
N 380 430 380 220 {lab=}
N 380 220 660 220 {lab=}
N 660 220 660 300 {lab=}
N 540 260 820 260 {lab=}
N 540 300 540 260 {lab=}
N 820 430 820 260 {lab=}
N 820 260 1040 260 {lab=}
N 540 360 540 460 {lab=}
N 420 460 480 460 {lab=}
N 480 460 540 460 {lab=}
N 480 460 480 490 {lab=}
N 660 360 660 460 {lab=}
N 780 460 720 460 {lab=}
N 720 460 660 460 {lab=}
N 720 460 720 490 {lab=}
N 480 550 480 580 {lab=}
N 480 580 600 580 {lab=}
N 720 550 720 580 {lab=}
N 720 580 600 580 {lab=}
N 380 490 380 680 {lab=}
N 820 490 820 680 {lab=}
N 160 680 380 680 {lab=}
N 380 680 820 680 {lab=}
N 380 460 360 460 {lab=}
N 820 460 840 460 {lab=}
