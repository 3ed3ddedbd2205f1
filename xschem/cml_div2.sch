v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
cml_div2.sch
CML static divide-by-two stage
------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 330 0 1 {name=p1 lab=CKP}
C {iopin.sym} -200 300 0 1 {name=p2 lab=CKN}
C {iopin.sym} 2300 -20 0 0 {name=p3 lab=QP}
C {iopin.sym} 2300 60 0 0 {name=p4 lab=QN}
C {iopin.sym} -200 220 0 1 {name=p5 lab=VBN}
C {iopin.sym} -200 -400 0 1 {name=p6 lab=VDDT}
C {iopin.sym} -200 400 0 1 {name=p7 lab=VSS}
N -200 -400 2320 -400 {lab=VDDT}
N -200 400 2320 400 {lab=VSS}
T {master} 160 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 -330 0 0 {name=RM1 w=1u l=0.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 -400 200 -360 {lab=VDDT}
T {190 ohm: 290 mV
swing at 1.5 mA} 20 -380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 400 -330 0 0 {name=RM2 w=1u l=0.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 400 -400 400 -360 {lab=VDDT}
N 200 -300 200 -260 {lab=MP}
N 200 -260 200 -180 {lab=MP}
N 400 -300 400 -230 {lab=MN}
N 400 -230 400 -180 {lab=MN}
N 200 -260 560 -260 {lab=MP}
N 560 -260 680 -260 {lab=MP}
C {lab_wire.sym} 620 -260 0 0 {name=l1 sig_type=std_logic lab=MP}
N 680 -260 840 -260 {lab=MP}
N 840 -260 1320 -260 {lab=MP}
N 400 -230 480 -230 {lab=MN}
N 480 -230 760 -230 {lab=MN}
C {lab_wire.sym} 620 -230 0 0 {name=l2 sig_type=std_logic lab=MN}
N 760 -230 900 -230 {lab=MN}
N 900 -230 1120 -230 {lab=MN}
C {sg13g2_pr/npn13G2.sym} 180 -150 0 0 {name=QMD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 200 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 380 -150 0 0 {name=QMD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 400 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {data pair} 230 -210 0 0 0.25 0.25 {}
N 200 -120 200 -90 {lab=MD}
N 400 -120 400 -90 {lab=MD}
N 200 -90 300 -90 {lab=MD}
N 300 -90 400 -90 {lab=MD}
C {lab_wire.sym} 250 -90 0 0 {name=l5 sig_type=std_logic lab=MD}
N 300 -90 300 30 {lab=MD}
C {sg13g2_pr/npn13G2.sym} 540 -150 0 0 {name=QML2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 560 -150 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 740 -150 0 0 {name=QML1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 760 -150 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {regenerative pair} 580 -210 0 0 0.25 0.25 {}
N 560 -180 560 -260 {lab=MP}
N 760 -180 760 -230 {lab=MN}
N 480 -230 480 -150 {lab=MN}
N 480 -150 520 -150 {lab=MN}
N 680 -260 680 -150 {lab=MP}
N 680 -150 720 -150 {lab=MP}
N 560 -120 560 -90 {lab=ML}
N 760 -120 760 -90 {lab=ML}
N 560 -90 660 -90 {lab=ML}
N 660 -90 760 -90 {lab=ML}
C {lab_wire.sym} 710 -90 0 0 {name=l8 sig_type=std_logic lab=ML}
N 660 -90 660 30 {lab=ML}
C {sg13g2_pr/npn13G2.sym} 280 60 0 0 {name=QMC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 300 60 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 640 60 0 0 {name=QMC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {clock pair, 1.5 mA
near peak fT} 360 20 0 0 0.25 0.25 {}
N 300 90 300 120 {lab=MT}
N 660 90 660 120 {lab=MT}
N 300 120 480 120 {lab=MT}
N 480 120 660 120 {lab=MT}
C {lab_wire.sym} 390 120 0 0 {name=l11 sig_type=std_logic lab=MT}
N 480 120 480 190 {lab=MT}
C {sg13g2_pr/npn13G2.sym} 460 220 0 0 {name=QMT model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 480 220 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 480 250 480 400 {lab=VSS}
T {tail, 6 x the 250 uA
reference: stage 1 locks
at 63 GHz slow_hot} 510 150 0 0 0.25 0.25 {}
N -200 220 440 220 {lab=VBN}
N -200 330 240 330 {lab=CKP}
N 240 330 1600 330 {lab=CKP}
N 240 330 240 60 {lab=CKP}
N 240 60 260 60 {lab=CKP}
N -200 300 600 300 {lab=CKN}
N 600 300 1240 300 {lab=CKN}
N 600 300 600 60 {lab=CKN}
N 600 60 620 60 {lab=CKN}
N 840 -260 840 -200 {lab=MP}
C {sg13g2_pr/cap_cpara.sym} 840 -170 0 0 {name=CWMP model=cparasitic C=2f spiceprefix=X}
N 840 -140 840 400 {lab=VSS}
N 900 -230 900 -200 {lab=MN}
C {sg13g2_pr/cap_cpara.sym} 900 -170 0 0 {name=CWMN model=cparasitic C=2f spiceprefix=X}
N 900 -140 900 400 {lab=VSS}
T {wire loads,
estimate} 850 -120 0 0 0.25 0.25 {}
T {slave} 1160 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -330 0 0 {name=RS1 w=1u l=0.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1200 -400 1200 -360 {lab=VDDT}
C {sg13g2_pr/rppd.sym} 1400 -330 0 0 {name=RS2 w=1u l=0.47u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1400 -400 1400 -360 {lab=VDDT}
N 1200 -300 1200 -280 {lab=SP}
N 1200 -280 1200 -180 {lab=SP}
N 1400 -300 1400 -250 {lab=SN}
N 1400 -250 1400 -180 {lab=SN}
N 1200 -280 1560 -280 {lab=SP}
N 1560 -280 1680 -280 {lab=SP}
C {lab_wire.sym} 1620 -280 0 0 {name=l13 sig_type=std_logic lab=SP}
N 1680 -280 1800 -280 {lab=SP}
N 1800 -280 1840 -280 {lab=SP}
N 1400 -250 1480 -250 {lab=SN}
N 1480 -250 1760 -250 {lab=SN}
C {lab_wire.sym} 1620 -250 0 0 {name=l14 sig_type=std_logic lab=SN}
N 1760 -250 1960 -250 {lab=SN}
N 1960 -250 2040 -250 {lab=SN}
N 1120 -230 1120 -150 {lab=MN}
N 1120 -150 1160 -150 {lab=MN}
N 1320 -260 1320 -150 {lab=MP}
N 1320 -150 1360 -150 {lab=MP}
C {sg13g2_pr/npn13G2.sym} 1180 -150 0 0 {name=QSD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1200 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1380 -150 0 0 {name=QSD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1400 -150 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 1200 -120 1200 -90 {lab=SD}
N 1400 -120 1400 -90 {lab=SD}
N 1200 -90 1300 -90 {lab=SD}
N 1300 -90 1400 -90 {lab=SD}
C {lab_wire.sym} 1250 -90 0 0 {name=l17 sig_type=std_logic lab=SD}
N 1300 -90 1300 30 {lab=SD}
C {sg13g2_pr/npn13G2.sym} 1540 -150 0 0 {name=QSL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1560 -150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1740 -150 0 0 {name=QSL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1760 -150 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1560 -180 1560 -280 {lab=SP}
N 1760 -180 1760 -250 {lab=SN}
N 1480 -250 1480 -150 {lab=SN}
N 1480 -150 1520 -150 {lab=SN}
N 1680 -280 1680 -150 {lab=SP}
N 1680 -150 1720 -150 {lab=SP}
N 1560 -120 1560 -90 {lab=SL}
N 1760 -120 1760 -90 {lab=SL}
N 1560 -90 1660 -90 {lab=SL}
N 1660 -90 1760 -90 {lab=SL}
C {lab_wire.sym} 1710 -90 0 0 {name=l20 sig_type=std_logic lab=SL}
N 1660 -90 1660 30 {lab=SL}
C {sg13g2_pr/npn13G2.sym} 1280 60 0 0 {name=QSC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1300 60 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1640 60 0 0 {name=QSC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1660 60 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1240 300 1240 60 {lab=CKN}
N 1240 60 1260 60 {lab=CKN}
N 1600 330 1600 60 {lab=CKP}
N 1600 60 1620 60 {lab=CKP}
N 1300 90 1300 120 {lab=ST}
N 1660 90 1660 120 {lab=ST}
N 1300 120 1480 120 {lab=ST}
N 1480 120 1660 120 {lab=ST}
C {lab_wire.sym} 1390 120 0 0 {name=l23 sig_type=std_logic lab=ST}
N 1480 120 1480 190 {lab=ST}
C {sg13g2_pr/npn13G2.sym} 1460 220 0 0 {name=QST model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1440 220 0 0 {name=l24 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 220 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1480 250 1480 400 {lab=VSS}
N 1800 -280 1800 -200 {lab=SP}
C {sg13g2_pr/cap_cpara.sym} 1800 -170 0 0 {name=CWSP model=cparasitic C=2f spiceprefix=X}
N 1800 -140 1800 400 {lab=VSS}
N 1960 -250 1960 -200 {lab=SN}
C {sg13g2_pr/cap_cpara.sym} 1960 -170 0 0 {name=CWSN model=cparasitic C=2f spiceprefix=X}
N 1960 -140 1960 400 {lab=VSS}
N 1840 -280 1840 -150 {lab=SP}
N 1840 -150 1880 -150 {lab=SP}
N 1840 -150 1840 -20 {lab=SP}
N 1840 -20 120 -20 {lab=SP}
N 120 -20 120 -150 {lab=SP}
N 120 -150 160 -150 {lab=SP}
N 2040 -250 2040 -150 {lab=SN}
N 2040 -150 2080 -150 {lab=SN}
N 2040 -150 2040 -50 {lab=SN}
N 2040 -50 340 -50 {lab=SN}
N 340 -50 340 -150 {lab=SN}
N 340 -150 360 -150 {lab=SN}
T {The master follows the inverted slave, so the pair divides by two. The latch
outputs drive the next data pair directly, without followers, to keep two
levels and a tail inside the 2.4 V rail.} -200 480 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 1900 -150 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -150 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1920 -400 1920 -180 {lab=VDDT}
T {output followers: one Vbe
shift for the next clock pair} 2000 -340 0 0 0.25 0.25 {}
N 1920 -120 1920 -20 {lab=QP}
N 1920 -20 1980 -20 {lab=QP}
N 1980 -20 2300 -20 {lab=QP}
N 1920 -20 1920 30 {lab=QP}
C {sg13g2_pr/rppd.sym} 1920 60 0 0 {name=REPS w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1920 90 1920 120 {lab=ESP}
C {lab_wire.sym} 1920 105 3 0 {name=l27 sig_type=std_logic lab=ESP}
C {sg13g2_pr/npn13G2.sym} 1900 150 0 0 {name=QEPS model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1880 150 0 0 {name=l28 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1920 150 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 1920 180 1920 400 {lab=VSS}
N 1980 -20 1980 10 {lab=QP}
C {sg13g2_pr/cap_cpara.sym} 1980 40 0 0 {name=CWQP model=cparasitic C=3f spiceprefix=X}
N 1980 70 1980 400 {lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 -150 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 2120 -400 2120 -180 {lab=VDDT}
N 2120 -120 2120 0 {lab=QN}
N 2120 0 2180 0 {lab=QN}
N 2180 0 2260 0 {lab=QN}
N 2260 0 2260 60 {lab=QN}
N 2260 60 2300 60 {lab=QN}
N 2120 0 2120 30 {lab=QN}
C {sg13g2_pr/rppd.sym} 2120 60 0 0 {name=RENS w=1u l=3.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 2120 90 2120 120 {lab=ESN}
C {lab_wire.sym} 2120 105 3 0 {name=l31 sig_type=std_logic lab=ESN}
C {sg13g2_pr/npn13G2.sym} 2100 150 0 0 {name=QENS model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2080 150 0 0 {name=l32 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2120 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 2120 180 2120 400 {lab=VSS}
N 2180 0 2180 10 {lab=QN}
C {sg13g2_pr/cap_cpara.sym} 2180 40 0 0 {name=CWQN model=cparasitic C=3f spiceprefix=X}
N 2180 70 2180 400 {lab=VSS}
T {1 kohm: holds each
0.5 mA sink near
1.1 V Vce} 2160 110 0 0 0.25 0.25 {}
