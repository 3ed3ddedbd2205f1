v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
cml2cmos.sch
CML to CMOS level converter
------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 100 0 1 {name=p1 lab=INP}
C {iopin.sym} -200 190 0 1 {name=p2 lab=INN}
C {iopin.sym} 1760 0 0 0 {name=p3 lab=OUT}
C {iopin.sym} -200 250 0 1 {name=p4 lab=VBN}
C {iopin.sym} -200 -400 0 1 {name=p5 lab=VDDT}
C {iopin.sym} 1780 -400 0 0 {name=p6 lab=VDDD}
C {iopin.sym} -200 400 0 1 {name=p7 lab=VSS}
N -200 -400 500 -400 {lab=VDDT}
N 1000 -400 1780 -400 {lab=VDDD}
N -200 400 1780 400 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MDA l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 120 -400 120 -330 {lab=VDDT}
C {lab_pin.sym} 120 -300 0 1 {name=l1 sig_type=std_logic lab=VDDT}
N 80 -300 60 -300 {lab=CA}
N 60 -300 60 -220 {lab=CA}
N 60 -220 120 -220 {lab=CA}
N 120 -270 120 -220 {lab=CA}
N 120 -220 160 -220 {lab=CA}
N 120 -220 120 -100 {lab=CA}
N 120 -100 120 70 {lab=CA}
C {lab_wire.sym} 120 -10 3 0 {name=l2 sig_type=std_logic lab=CA}
N 160 -220 160 -300 {lab=CA}
N 160 -300 180 -300 {lab=CA}
T {hv diode loads and
mirrors: the pair's
currents cross into
VDDD, so no lv node
can follow VDDT} -180 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MMA l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 220 -400 220 -330 {lab=VDDT}
C {lab_pin.sym} 220 -300 0 1 {name=l3 sig_type=std_logic lab=VDDT}
N 220 -270 220 -240 {lab=NA}
N 220 -240 620 -240 {lab=NA}
C {lab_wire.sym} 540 -240 0 0 {name=l4 sig_type=std_logic lab=NA}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -300 0 0 {name=MDB l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 360 -400 360 -330 {lab=VDDT}
C {lab_pin.sym} 360 -300 0 1 {name=l5 sig_type=std_logic lab=VDDT}
N 320 -300 300 -300 {lab=CB}
N 300 -300 300 -220 {lab=CB}
N 300 -220 360 -220 {lab=CB}
N 360 -270 360 -220 {lab=CB}
N 360 -220 400 -220 {lab=CB}
N 360 -220 360 -100 {lab=CB}
N 360 -100 360 70 {lab=CB}
C {lab_wire.sym} 360 -10 3 0 {name=l6 sig_type=std_logic lab=CB}
N 400 -220 400 -300 {lab=CB}
N 400 -300 420 -300 {lab=CB}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -300 0 0 {name=MMB l=0.45u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 460 -400 460 -330 {lab=VDDT}
C {lab_pin.sym} 460 -300 0 1 {name=l7 sig_type=std_logic lab=VDDT}
N 460 -270 460 -200 {lab=NB}
N 460 -200 920 -200 {lab=NB}
C {lab_wire.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=NB}
N 920 -200 1000 -200 {lab=NB}
N 120 -100 40 -100 {lab=CA}
N 40 -100 40 -70 {lab=CA}
C {sg13g2_pr/cap_cpara.sym} 40 -40 0 0 {name=CWCA model=cparasitic C=2f spiceprefix=X}
N 40 -10 40 400 {lab=VSS}
N 360 -100 440 -100 {lab=CB}
N 440 -100 440 -70 {lab=CB}
C {sg13g2_pr/cap_cpara.sym} 440 -40 0 0 {name=CWCB model=cparasitic C=2f spiceprefix=X}
N 440 -10 440 400 {lab=VSS}
T {wire loads,
estimate} 460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 100 100 0 0 {name=QA model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 340 100 0 0 {name=QB model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 360 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {input pair} 170 60 0 0 0.25 0.25 {}
N -200 100 80 100 {lab=INP}
N -200 190 300 190 {lab=INN}
N 300 190 300 100 {lab=INN}
N 300 100 320 100 {lab=INN}
N 120 130 120 160 {lab=CT}
N 360 130 360 160 {lab=CT}
N 120 160 240 160 {lab=CT}
N 240 160 360 160 {lab=CT}
C {lab_wire.sym} 180 160 0 0 {name=l11 sig_type=std_logic lab=CT}
N 240 160 240 220 {lab=CT}
C {sg13g2_pr/npn13G2.sym} 220 250 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 240 250 0 1 {name=l12 sig_type=std_logic lab=VSS}
N -200 250 200 250 {lab=VBN}
N 240 280 240 400 {lab=VSS}
T {tail 0.5 mA} 270 240 0 0 0.25 0.25 {}
N 620 -240 700 -240 {lab=NA}
N 620 -240 620 40 {lab=NA}
N 620 40 620 70 {lab=NA}
N 620 40 560 40 {lab=NA}
N 560 40 560 100 {lab=NA}
N 560 100 580 100 {lab=NA}
N 560 40 520 40 {lab=NA}
N 520 40 520 70 {lab=NA}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RNA w=0.5u l=385u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 520 130 520 400 {lab=VSS}
T {200 kohm: keeps NA
and NB from going
negative when VDDT falls} 500 160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNA l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 620 130 620 400 {lab=VSS}
T {lv diodes clamp NA and NB} 560 -160 0 0 0.25 0.25 {}
N 700 -240 700 100 {lab=NA}
N 700 100 740 100 {lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=MNO l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 780 130 780 400 {lab=VSS}
N 920 -200 920 40 {lab=NB}
N 920 40 920 70 {lab=NB}
N 920 40 860 40 {lab=NB}
N 860 40 860 100 {lab=NB}
N 860 100 880 100 {lab=NB}
N 860 40 820 40 {lab=NB}
N 820 40 820 70 {lab=NB}
C {sg13g2_pr/rppd.sym} 820 100 0 0 {name=RNB w=0.5u l=385u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 820 130 820 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNB l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 100 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 920 130 920 400 {lab=VSS}
N 1000 -200 1000 100 {lab=NB}
N 1000 100 1040 100 {lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 100 0 0 {name=MNP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 1080 130 1080 400 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MPD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -400 1080 -330 {lab=VDDD}
C {lab_pin.sym} 1080 -300 0 1 {name=l17 sig_type=std_logic lab=VDDD}
N 1080 -270 1080 -220 {lab=PD}
N 1080 -220 1020 -220 {lab=PD}
N 1020 -220 1020 -300 {lab=PD}
N 1020 -300 1040 -300 {lab=PD}
N 1080 -220 1080 -160 {lab=PD}
N 1080 -160 1080 70 {lab=PD}
C {lab_wire.sym} 1080 -60 3 0 {name=l18 sig_type=std_logic lab=PD}
N 1080 -160 1140 -160 {lab=PD}
N 1140 -160 1140 -300 {lab=PD}
N 1140 -300 1180 -300 {lab=PD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MPO l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1220 -400 1220 -330 {lab=VDDD}
C {lab_pin.sym} 1220 -300 0 1 {name=l19 sig_type=std_logic lab=VDDD}
T {VDDD mirror turns
the NB current into
the pull-up of OX} 1160 -480 0 0 0.25 0.25 {}
N 780 70 780 0 {lab=OX}
N 780 0 1220 0 {lab=OX}
C {lab_wire.sym} 850 0 0 0 {name=l20 sig_type=std_logic lab=OX}
N 1220 0 1220 -270 {lab=OX}
N 1220 0 1260 0 {lab=OX}
N 1260 0 1300 0 {lab=OX}
N 1260 0 1260 30 {lab=OX}
C {sg13g2_pr/cap_cpara.sym} 1260 60 0 0 {name=CWOX model=cparasitic C=1f spiceprefix=X}
N 1260 90 1260 400 {lab=VSS}
N 1300 -150 1300 0 {lab=OX}
N 1300 0 1300 150 {lab=OX}
N 1300 -150 1340 -150 {lab=OX}
N 1300 150 1340 150 {lab=OX}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -150 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1380 -400 1380 -180 {lab=VDDD}
C {lab_pin.sym} 1380 -150 0 1 {name=l21 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 150 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1380 180 1380 400 {lab=VSS}
T {restoring
inverters} 1400 -60 0 0 0.25 0.25 {}
N 1380 -120 1380 0 {lab=OB}
N 1380 0 1380 120 {lab=OB}
N 1380 0 1500 0 {lab=OB}
C {lab_wire.sym} 1440 0 0 0 {name=l23 sig_type=std_logic lab=OB}
N 1500 -150 1500 0 {lab=OB}
N 1500 0 1500 150 {lab=OB}
N 1500 -150 1540 -150 {lab=OB}
N 1500 150 1540 150 {lab=OB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -400 1580 -180 {lab=VDDD}
C {lab_pin.sym} 1580 -150 0 1 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 150 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1580 180 1580 400 {lab=VSS}
N 1580 -120 1580 0 {lab=OUT}
N 1580 0 1580 120 {lab=OUT}
N 1580 0 1660 0 {lab=OUT}
N 1660 0 1760 0 {lab=OUT}
N 1660 0 1660 30 {lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1660 60 0 0 {name=CWOUT model=cparasitic C=2f spiceprefix=X}
N 1660 90 1660 400 {lab=VSS}
