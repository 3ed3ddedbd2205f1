v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
lo_buffer.sch
push-pull emitter followers
------------------------------------------------} -160 -620 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=P}
C {iopin.sym} 1300 0 0 0 {name=p2 lab=N}
C {iopin.sym} 1100 120 0 1 {name=p3 lab=LOP}
C {iopin.sym} 2400 120 0 1 {name=p4 lab=LON}
C {iopin.sym} -160 400 0 0 {name=p5 lab=VSNK}
C {iopin.sym} -160 -360 0 0 {name=p6 lab=VDD}
C {iopin.sym} -160 480 0 0 {name=p7 lab=VSS}
N -160 -360 2420 -360 {lab=VDD}
N -160 480 2420 480 {lab=VSS}
N -160 400 -20 400 {lab=VSNK}
C {lab_pin.sym} -20 400 0 1 {name=l0 sig_type=std_logic lab=VSNK}
N 0 0 120 0 {lab=P}
C {sg13g2_pr/cap_cmim.sym} 150 0 3 0 {name=CBP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {10 x 10 um, 150 fF:
0.88 of the tank
swing at the base} 20 -170 0 0 0.25 0.25 {}
N 180 0 200 0 {lab=BP}
N 200 0 240 0 {lab=BP}
C {lab_wire.sym} 270 0 0 0 {name=l5 sig_type=std_logic lab=BP}
N 240 0 300 0 {lab=BP}
C {sg13g2_pr/rppd.sym} 240 -160 0 0 {name=RBP w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 240 -360 240 -190 {}
N 240 -130 240 0 {lab=BP}
T {480 ohm: base current
drop under 10 mV
at slow_hot} 60 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 200 90 0 0 {name=CWBP model=cparasitic C=4f spiceprefix=X}
N 200 0 200 60 {lab=BP}
N 200 120 200 480 {}
T {coupler bottom plate
3 fF, base wire 1 fF,
estimate} 20 160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 320 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=4}
N 340 -360 340 -30 {}
C {lab_pin.sym} 340 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {Nx 4: Vbe at 3.5 mA
keeps the port above
0.2 V at slow_cold} 420 -110 0 0 0.25 0.25 {}
N 340 30 340 120 {lab=LOP}
N 340 120 760 120 {lab=LOP}
N 760 120 960 120 {lab=LOP}
N 960 120 1100 120 {lab=LOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 220 0 0 {name=MSP l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 760 120 760 190 {lab=LOP}
N 760 250 760 480 {}
C {lab_pin.sym} 760 220 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {minimum L, 38 x the
bias diode: 3.5 mA
at VSNK 0.87 V, triode
at the trough} 780 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1000 360 0 0 {name=CWP model=cparasitic C=4f spiceprefix=X}
N 960 120 960 300 {lab=LOP}
N 960 300 1000 300 {lab=LOP}
N 1000 300 1000 330 {lab=LOP}
N 1000 390 1000 480 {}
T {route to the
port, estimate} 1030 410 0 0 0.25 0.25 {}
C {lab_pin.sym} 560 220 0 0 {name=l3 sig_type=std_logic lab=LON}
C {sg13g2_pr/cap_cmim.sym} 590 220 3 0 {name=CGP model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {3 x 3 um, 14 fF: light
drive, a larger coupler
loads LON and costs swing} 400 270 0 0 0.25 0.25 {}
N 620 220 650 220 {lab=GP}
N 650 220 700 220 {lab=GP}
C {lab_wire.sym} 675 220 0 0 {name=l6 sig_type=std_logic lab=GP}
N 700 220 720 220 {lab=GP}
C {sg13g2_pr/rppd.sym} 650 370 0 0 {name=RGP w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 650 220 650 340 {lab=GP}
C {lab_pin.sym} 650 400 0 0 {name=l4 sig_type=std_logic lab=VSNK}
T {10 kohm} 520 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 300 0 0 {name=CWGP model=cparasitic C=1.6f spiceprefix=X}
N 700 220 700 270 {lab=GP}
N 700 330 700 480 {}
N 1300 0 1420 0 {lab=N}
C {sg13g2_pr/cap_cmim.sym} 1450 0 3 0 {name=CBN model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {10 x 10 um, 150 fF:
0.88 of the tank
swing at the base} 1320 -170 0 0 0.25 0.25 {}
N 1480 0 1500 0 {lab=BN}
N 1500 0 1540 0 {lab=BN}
C {lab_wire.sym} 1570 0 0 0 {name=l15 sig_type=std_logic lab=BN}
N 1540 0 1600 0 {lab=BN}
C {sg13g2_pr/rppd.sym} 1540 -160 0 0 {name=RBN w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1540 -360 1540 -190 {}
N 1540 -130 1540 0 {lab=BN}
T {480 ohm: base current
drop under 10 mV
at slow_hot} 1360 -300 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1500 90 0 0 {name=CWBN model=cparasitic C=4f spiceprefix=X}
N 1500 0 1500 60 {lab=BN}
N 1500 120 1500 480 {}
T {coupler bottom plate
3 fF, base wire 1 fF,
estimate} 1320 160 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1620 0 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=4}
N 1640 -360 1640 -30 {}
C {lab_pin.sym} 1640 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {Nx 4: Vbe at 3.5 mA
keeps the port above
0.2 V at slow_cold} 1720 -110 0 0 0.25 0.25 {}
N 1640 30 1640 120 {lab=LON}
N 1640 120 2060 120 {lab=LON}
N 2060 120 2260 120 {lab=LON}
N 2260 120 2400 120 {lab=LON}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 220 0 0 {name=MSN l=0.13u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2060 120 2060 190 {lab=LON}
N 2060 250 2060 480 {}
C {lab_pin.sym} 2060 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {minimum L, 38 x the
bias diode: 3.5 mA
at VSNK 0.87 V, triode
at the trough} 2080 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2300 360 0 0 {name=CWN model=cparasitic C=4f spiceprefix=X}
N 2260 120 2260 300 {lab=LON}
N 2260 300 2300 300 {lab=LON}
N 2300 300 2300 330 {lab=LON}
N 2300 390 2300 480 {}
T {route to the
port, estimate} 2330 410 0 0 0.25 0.25 {}
C {lab_pin.sym} 1860 220 0 0 {name=l13 sig_type=std_logic lab=LOP}
C {sg13g2_pr/cap_cmim.sym} 1890 220 3 0 {name=CGN model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
T {3 x 3 um, 14 fF: light
drive, a larger coupler
loads LOP and costs swing} 1700 270 0 0 0.25 0.25 {}
N 1920 220 1950 220 {lab=GN}
N 1950 220 2000 220 {lab=GN}
C {lab_wire.sym} 1975 220 0 0 {name=l16 sig_type=std_logic lab=GN}
N 2000 220 2020 220 {lab=GN}
C {sg13g2_pr/rppd.sym} 1950 370 0 0 {name=RGN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1950 220 1950 340 {lab=GN}
C {lab_pin.sym} 1950 400 0 0 {name=l14 sig_type=std_logic lab=VSNK}
T {10 kohm} 1820 420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=CWGN model=cparasitic C=1.6f spiceprefix=X}
N 2000 220 2000 270 {lab=GN}
N 2000 330 2000 480 {}
T {Each sink is driven from the opposite output, so it pulls hardest at its own trough.
The bases are coupled, so the tank's DC level never reaches the followers.} -160 560 0 0 0.3 0.3 {}
