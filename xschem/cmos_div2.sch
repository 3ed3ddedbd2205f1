v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
cmos_div2.sch
CMOS divide-by-two with enable reset
------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=CK}
C {iopin.sym} -200 250 0 1 {name=p2 lab=ENT}
C {iopin.sym} 2520 0 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -400 0 1 {name=p4 lab=VDDD}
C {iopin.sym} -200 400 0 1 {name=p5 lab=VSS}
N -200 -400 2540 -400 {lab=VDDD}
N -200 400 2540 400 {lab=VSS}
N -200 250 -120 250 {lab=ENT}
C {lab_pin.sym} -120 250 0 1 {name=l1 sig_type=std_logic lab=ENT}
T {local clock buffers} -60 -260 0 0 0.25 0.25 {}
N -200 0 -40 0 {lab=CK}
N -40 -150 -40 0 {lab=CK}
N -40 0 -40 150 {lab=CK}
N -40 -150 -20 -150 {lab=CK}
N -40 150 -20 150 {lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPCK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -400 20 -180 {lab=VDDD}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNCK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 180 20 400 {lab=VSS}
N 20 -120 20 0 {lab=CKB}
N 20 0 20 120 {lab=CKB}
N 20 0 120 0 {lab=CKB}
C {lab_wire.sym} 70 0 0 0 {name=l4 sig_type=std_logic lab=CKB}
N 120 -150 120 0 {lab=CKB}
N 120 0 120 150 {lab=CKB}
N 120 -150 140 -150 {lab=CKB}
N 120 150 140 150 {lab=CKB}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -150 0 0 {name=MPCK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 180 -400 180 -180 {lab=VDDD}
C {lab_pin.sym} 180 -150 0 1 {name=l5 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 150 0 0 {name=MNCK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 180 180 180 400 {lab=VSS}
N 180 -120 180 0 {lab=CKI}
N 180 0 180 120 {lab=CKI}
N 180 0 260 0 {lab=CKI}
C {lab_wire.sym} 230 0 0 0 {name=l7 sig_type=std_logic lab=CKI}
T {master input gate} 330 -130 0 0 0.25 0.25 {}
N 320 -330 320 -60 {lab=D}
N 320 -60 380 -60 {lab=D}
N 380 -60 380 -30 {lab=D}
N 380 -60 480 -60 {lab=D}
N 480 -60 480 -30 {lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 380 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 0 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 480 0 0 1 {name=l11 sig_type=std_logic lab=VDDD}
N 380 30 380 60 {lab=A}
N 380 60 480 60 {lab=A}
N 480 30 480 60 {lab=A}
N 480 60 560 60 {lab=A}
N 560 60 640 60 {lab=A}
C {lab_wire.sym} 600 60 0 0 {name=l12 sig_type=std_logic lab=A}
N 560 60 560 300 {lab=A}
N 560 300 600 300 {lab=A}
N 600 300 1120 300 {lab=A}
N 600 300 600 310 {lab=A}
C {sg13g2_pr/cap_cpara.sym} 600 340 0 0 {name=CWA model=cparasitic C=1f spiceprefix=X}
N 600 370 600 400 {lab=VSS}
T {wire loads on A, C
and Q, estimate} 420 430 0 0 0.25 0.25 {}
T {ENT low holds
B and QB high} 700 -300 0 0 0.25 0.25 {}
N 640 -150 640 60 {lab=A}
N 640 60 640 100 {lab=A}
N 640 -150 680 -150 {lab=A}
N 640 100 680 100 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MPMA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -400 720 -180 {lab=VDDD}
C {lab_pin.sym} 720 -150 0 1 {name=l13 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=MPMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l14 sig_type=std_logic lab=ENT}
N 820 -400 820 -180 {lab=VDDD}
C {lab_pin.sym} 820 -150 0 1 {name=l15 sig_type=std_logic lab=VDDD}
N 720 -120 720 -80 {lab=B}
N 820 -120 820 -80 {lab=B}
N 720 -80 820 -80 {lab=B}
N 720 -80 720 0 {lab=B}
N 720 0 720 70 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNMA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 720 130 720 160 {lab=NM}
N 720 160 720 190 {lab=NM}
N 720 160 790 160 {lab=NM}
N 790 160 790 220 {lab=NM}
C {sg13g2_pr/cap_cmim.sym} 790 250 0 0 {name=CNM model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
N 790 280 790 400 {lab=VSS}
T {9 fF: holds NM near
VSS when ENT falls
with MNMA off} 810 180 0 0 0.25 0.25 {}
C {lab_wire.sym} 720 160 3 0 {name=l17 sig_type=std_logic lab=NM}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 220 0 0 {name=MNMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 220 0 0 {name=l18 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 720 220 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 720 250 720 400 {lab=VSS}
N 720 0 920 0 {lab=B}
C {lab_wire.sym} 800 0 0 0 {name=l20 sig_type=std_logic lab=B}
N 820 -80 860 -80 {lab=B}
N 860 -80 860 -240 {lab=B}
N 860 -240 1300 -240 {lab=B}
N 1300 -240 1300 -60 {lab=B}
N 1300 -60 1360 -60 {lab=B}
T {weak keeper} 940 -260 0 0 0.25 0.25 {}
N 920 -150 920 0 {lab=B}
N 920 0 920 150 {lab=B}
N 920 -150 940 -150 {lab=B}
N 920 150 940 150 {lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -150 0 0 {name=MPMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 -400 980 -180 {lab=VDDD}
C {lab_pin.sym} 980 -150 0 1 {name=l21 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 150 0 0 {name=MNMF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 980 180 980 400 {lab=VSS}
N 980 -120 980 0 {lab=AF}
N 980 0 980 120 {lab=AF}
N 980 0 1060 0 {lab=AF}
C {lab_wire.sym} 1020 0 0 0 {name=l23 sig_type=std_logic lab=AF}
N 1060 0 1060 -60 {lab=AF}
N 1060 -60 1120 -60 {lab=AF}
N 1120 -60 1120 -30 {lab=AF}
N 1120 -60 1220 -60 {lab=AF}
N 1220 -60 1220 -30 {lab=AF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l24 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1120 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=VDDD}
N 1120 30 1120 60 {lab=A}
N 1120 60 1220 60 {lab=A}
N 1220 30 1220 60 {lab=A}
N 1120 60 1120 300 {lab=A}
T {slave input gate} 1310 -130 0 0 0.25 0.25 {}
N 1360 -60 1360 -30 {lab=B}
N 1360 -60 1460 -60 {lab=B}
N 1460 -60 1460 -30 {lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 0 0 0 {name=MNT3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 0 0 0 {name=l28 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 1360 0 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MPT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 0 0 0 {name=l30 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1460 0 0 1 {name=l31 sig_type=std_logic lab=VDDD}
N 1360 30 1360 60 {lab=C}
N 1360 60 1460 60 {lab=C}
N 1460 30 1460 60 {lab=C}
N 1460 60 1540 60 {lab=C}
N 1540 60 1620 60 {lab=C}
C {lab_wire.sym} 1580 60 0 0 {name=l32 sig_type=std_logic lab=C}
N 1540 60 1540 300 {lab=C}
N 1540 300 1580 300 {lab=C}
N 1580 300 2100 300 {lab=C}
N 1580 300 1580 310 {lab=C}
C {sg13g2_pr/cap_cpara.sym} 1580 340 0 0 {name=CWC model=cparasitic C=1f spiceprefix=X}
N 1580 370 1580 400 {lab=VSS}
N 1620 -150 1620 60 {lab=C}
N 1620 60 1620 100 {lab=C}
N 1620 -150 1660 -150 {lab=C}
N 1620 100 1660 100 {lab=C}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -150 0 0 {name=MPSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -400 1700 -180 {lab=VDDD}
C {lab_pin.sym} 1700 -150 0 1 {name=l33 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -150 0 0 {name=MPSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -150 0 0 {name=l34 sig_type=std_logic lab=ENT}
N 1800 -400 1800 -180 {lab=VDDD}
C {lab_pin.sym} 1800 -150 0 1 {name=l35 sig_type=std_logic lab=VDDD}
N 1700 -120 1700 -80 {lab=QB}
N 1800 -120 1800 -80 {lab=QB}
N 1700 -80 1800 -80 {lab=QB}
N 1700 -80 1700 0 {lab=QB}
N 1700 0 1700 70 {lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 100 0 0 {name=MNSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 1700 130 1700 160 {lab=NS}
N 1700 160 1700 190 {lab=NS}
N 1700 160 1770 160 {lab=NS}
N 1770 160 1770 220 {lab=NS}
C {sg13g2_pr/cap_cmim.sym} 1770 250 0 0 {name=CNS model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
N 1770 280 1770 400 {lab=VSS}
C {lab_wire.sym} 1700 160 3 0 {name=l37 sig_type=std_logic lab=NS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MNSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 220 0 0 {name=l38 sig_type=std_logic lab=ENT}
C {lab_pin.sym} 1700 220 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 1700 250 1700 400 {lab=VSS}
N 1700 0 1900 0 {lab=QB}
C {lab_wire.sym} 1780 0 0 0 {name=l40 sig_type=std_logic lab=QB}
N 1800 -80 1840 -80 {lab=QB}
N 1840 -80 1840 -240 {lab=QB}
N 1840 -240 2300 -240 {lab=QB}
N 2300 -240 2300 -150 {lab=QB}
N 1900 -150 1900 0 {lab=QB}
N 1900 0 1900 150 {lab=QB}
N 1900 -150 1920 -150 {lab=QB}
N 1900 150 1920 150 {lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -150 0 0 {name=MPSF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1960 -400 1960 -180 {lab=VDDD}
C {lab_pin.sym} 1960 -150 0 1 {name=l41 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 150 0 0 {name=MNSF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1960 150 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1960 180 1960 400 {lab=VSS}
N 1960 -120 1960 0 {lab=D}
N 1960 0 1960 120 {lab=D}
N 1960 0 2040 0 {lab=D}
C {lab_wire.sym} 2000 0 0 0 {name=l43 sig_type=std_logic lab=D}
N 2040 0 2040 -60 {lab=D}
N 2040 -60 2100 -60 {lab=D}
N 2040 -60 2040 -330 {lab=D}
N 2040 -330 320 -330 {lab=D}
N 2100 -60 2100 -30 {lab=D}
N 2100 -60 2200 -60 {lab=D}
N 2200 -60 2200 -30 {lab=D}
T {slave keeper, closes
the toggle through D} 2060 -160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MNT4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l44 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 2100 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=MPT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 0 0 0 {name=l46 sig_type=std_logic lab=CKI}
C {lab_pin.sym} 2200 0 0 1 {name=l47 sig_type=std_logic lab=VDDD}
N 2100 30 2100 60 {lab=C}
N 2100 60 2200 60 {lab=C}
N 2200 30 2200 60 {lab=C}
N 2100 60 2100 300 {lab=C}
N 2300 -150 2300 150 {lab=QB}
N 2300 -150 2320 -150 {lab=QB}
N 2300 150 2320 150 {lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -150 0 0 {name=MPOUT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2360 -400 2360 -180 {lab=VDDD}
C {lab_pin.sym} 2360 -150 0 1 {name=l48 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 150 0 0 {name=MNOUT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 150 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 2360 180 2360 400 {lab=VSS}
T {drives the next
stage or 100 fF} 2380 -260 0 0 0.25 0.25 {}
N 2360 -120 2360 0 {lab=Q}
N 2360 0 2360 120 {lab=Q}
N 2360 0 2440 0 {lab=Q}
N 2440 0 2520 0 {lab=Q}
N 2440 0 2440 30 {lab=Q}
C {sg13g2_pr/cap_cpara.sym} 2440 60 0 0 {name=CWQ model=cparasitic C=1f spiceprefix=X}
N 2440 90 2440 400 {lab=VSS}
T {Master and slave latches of transmission gates and NAND gates. D is the inverted
QB, so each CK period toggles Q once.} -200 500 0 0 0.3 0.3 {}
