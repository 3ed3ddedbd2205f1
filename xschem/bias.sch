v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------
bias.sch
cascoded bias copies and test-path sinks
------------------------------------------------} 0 -260 0 0 0.4 0.4 {}
T {Reference: regulated-cascode pMOS copy of IREF, start-up} 220 -120 0 0 0.3 0.3 {}
T {MP0  40u/1u ng 5
reference, 50 uA
at low overdrive} 390 108 0 0 0.2 0.2 {}
T {MP0C  64u/2u ng 8
cascode, every copy
sees the same Vds} 390 308 0 0 0.2 0.2 {}
T {MN0C  16u/0.5u
cascode, its gate
regulated by MNR} 390 608 0 0 0.2 0.2 {}
T {MN0  4u/0.5u
copy of the tail's
IREF diode, 50 uA} 390 808 0 0 0.2 0.2 {}
T {CWPG  20f
wire load estimate} 132 502 0 0 0.2 0.2 {}
T {MPR  16u/4u ng 2
amplifier load,
5 uA from PG} 690 108 0 0 0.2 0.2 {}
T {MNR  4u/0.5u
amplifier, holds
N0 at its Vgs} 690 808 0 0 0.2 0.2 {}
T {MST  0.5u/0.5u
start-up kick,
off when running} 920 108 0 0 0.2 0.2 {}
T {MPS  16u/1u ng 2
start-up sense,
20 uA when running} 1320 108 0 0 0.2 0.2 {}
T {MNS  0.5u/2u
weak pull-down,
about 1.6 uA} 1320 808 0 0 0.2 0.2 {}
T {MPD  2u/2u
sets PCAS: copies
at Vds 0.24 V, tt} 1670 108 0 0 0.2 0.2 {}
T {MN1  1u/0.5u
12.5 uA for PCAS} 1670 808 0 0 0.2 0.2 {}
T {VSNK: cascoded copy of the reference} 1900 -120 0 0 0.3 0.3 {}
T {MPSNK  80u/1u ng 10
twice MP0, 100 uA} 2670 108 0 0 0.2 0.2 {}
T {MPCSNK  128u/2u ng 16
cascode on PCAS, as
the other copies} 2670 308 0 0 0.2 0.2 {}
T {MNSNK  0.78u/0.13u
sink replica,
VSNK 0.85 V at tt} 2670 808 0 0 0.2 0.2 {}
T {MNSOFF  2u/0.13u
sinks off
with EN low} 2920 808 0 0 0.2 0.2 {}
T {CDSNK  cmim 3 x 3 um} 2792 522 0 0 0.2 0.2 {}
T {CWVSNK  10f
wire load estimate} 2942 522 0 0 0.2 0.2 {}
T {Varactor and band bank bias} 3150 -120 0 0 0.3 0.3 {}
T {MPVCMA  40u/1u ng 5
50 uA copy} 3320 108 0 0 0.2 0.2 {}
T {MPCVCMA  64u/2u ng 8
cascode} 3320 308 0 0 0.2 0.2 {}
T {RVCMA  rppd 0.5u/7.36u
VCMA 0.18 V at tt} 3300 620 0 0 0.2 0.2 {}
T {CDVCMA  cmim 20 x 20 um} 3422 522 0 0 0.2 0.2 {}
T {MPVFIX  40u/1u ng 5
50 uA copy} 3720 108 0 0 0.2 0.2 {}
T {MPCVFIX  64u/2u ng 8
cascode} 3720 308 0 0 0.2 0.2 {}
T {MPVCMB  4u/1u
5 uA for the
replica} 4020 108 0 0 0.2 0.2 {}
T {MPCVCMB  6.4u/2u
cascode at the
copies' density} 4020 308 0 0 0.2 0.2 {}
T {MREP  6u/0.25u ng 3
replica of pair B, three
2 um fingers at L 0.25 um.
VCMB - VFIX is its Vgs at
5 uA, 0.35 V at tt. Width
or current sets it} 4020 608 0 0 0.2 0.2 {}
T {RVFIX  rppd 0.5u/6.7u
VFIX 0.18 V at 55 uA} 4000 810 0 0 0.2 0.2 {}
T {CDVCMB  cmim 20 x 20 um} 4262 422 0 0 0.2 0.2 {}
T {CDVFIX  cmim 20 x 20 um} 4162 782 0 0 0.2 0.2 {}
T {MPVBANK  40u/1u ng 5
50 uA copy} 4570 108 0 0 0.2 0.2 {}
T {MPCVBANK  64u/2u ng 8
cascode} 4570 308 0 0 0.2 0.2 {}
T {RVBANK  rppd 0.5u/16.26u
VBANK 0.39 V at tt} 4550 620 0 0 0.2 0.2 {}
T {CDVBANK  cmim 20 x 20 um} 4672 522 0 0 0.2 0.2 {}
T {Test-path sinks, on with EN and TEST} 4850 -120 0 0 0.3 0.3 {}
T {MPT  32u/1u ng 4
40 uA copy} 5020 108 0 0 0.2 0.2 {}
T {MPCT  64u/2u ng 8
cascode} 5020 308 0 0 0.2 0.2 {}
T {MPTS  2u/0.13u
test enable} 5020 508 0 0 0.2 0.2 {}
T {MHD  12u/0.45u
hv diode: the
mirror stands
off VDDT} 5020 808 0 0 0.2 0.2 {}
T {MHOFF  1u/0.13u
holds the
sinks off} 5270 808 0 0 0.2 0.2 {}
T {MHDIV  12u/0.45u m 2
80 uA to
the divider} 5520 808 0 0 0.2 0.2 {}
T {MHPD  12u/0.45u
40 uA to
the detector} 5770 808 0 0 0.2 0.2 {}
T {CWPCAS  20f
wire load estimate} 4842 302 0 0 0.2 0.2 {}
T {Enable logic} 5900 -120 0 0 0.3 0.3 {}
T {MPE  1u/0.13u} 6170 108 0 0 0.2 0.2 {}
T {MNE  0.5u/0.13u} 6170 808 0 0 0.2 0.2 {}
T {MPA  1u/0.13u} 6370 108 0 0 0.2 0.2 {}
T {MPB  1u/0.13u} 6520 108 0 0 0.2 0.2 {}
T {MNA  1u/0.13u} 6520 608 0 0 0.2 0.2 {}
T {MNB  1u/0.13u} 6520 808 0 0 0.2 0.2 {}
T {MPI  2u/0.13u} 6720 108 0 0 0.2 0.2 {}
T {MNI  1u/0.13u} 6720 808 0 0 0.2 0.2 {}
N 40 0 340 0 {lab=}
N 40 1000 120 1000 {lab=}
N 340 110 340 0 {lab=}
N 340 170 340 240 {lab=}
N 340 370 340 480 {lab=}
N 340 670 340 720 {lab=}
N 340 870 340 1000 {lab=}
N 300 140 280 140 {lab=}
N 280 140 280 80 {lab=}
N 300 340 280 340 {lab=}
N 280 340 280 280 {lab=}
N 300 640 280 640 {lab=}
N 280 640 280 580 {lab=}
N 300 840 280 840 {lab=}
N 280 840 280 780 {lab=}
N 340 480 290 480 {lab=}
N 240 480 240 80 {lab=}
N 120 540 120 1000 {lab=}
N 640 110 640 0 {lab=}
N 640 870 640 1000 {lab=}
N 640 170 640 200 {lab=}
N 600 140 580 140 {lab=}
N 580 140 580 80 {lab=}
N 600 840 580 840 {lab=}
N 580 840 580 740 {lab=}
N 580 740 340 740 {lab=}
N 1130 110 1130 0 {lab=}
N 1270 110 1270 0 {lab=}
N 1270 870 1270 1000 {lab=}
N 1270 170 1270 230 {lab=}
N 1130 170 1130 200 {lab=}
N 1130 200 640 200 {lab=}
N 1170 140 1190 140 {lab=}
N 1190 140 1190 230 {lab=}
N 1190 230 1270 230 {lab=}
N 1230 140 1210 140 {lab=}
N 1210 140 1210 80 {lab=}
N 1230 840 1210 840 {lab=}
N 1210 840 1210 780 {lab=}
N 1620 110 1620 0 {lab=}
N 1620 870 1620 1000 {lab=}
N 1620 170 1620 280 {lab=}
N 1580 140 1560 140 {lab=}
N 1560 140 1560 280 {lab=}
N 1580 840 1560 840 {lab=}
N 1560 840 1560 780 {lab=}
N 2620 110 2620 0 {lab=}
N 2620 170 2620 240 {lab=}
N 2620 370 2620 500 {lab=}
N 2620 870 2620 1000 {lab=}
N 2870 870 2870 1000 {lab=}
N 2580 140 2560 140 {lab=}
N 2560 140 2560 50 {lab=}
N 2580 340 2560 340 {lab=}
N 2560 340 2560 250 {lab=}
N 2580 840 2560 840 {lab=}
N 2560 840 2560 740 {lab=}
N 2560 740 2620 740 {lab=}
N 2870 810 2870 700 {lab=}
N 2870 700 2620 700 {lab=}
N 2620 500 2780 500 {lab=}
N 2780 560 2780 1000 {lab=}
N 2930 560 2930 1000 {lab=}
N 3270 110 3270 0 {lab=}
N 3270 170 3270 240 {lab=}
N 3230 140 3210 140 {lab=}
N 3210 140 3210 80 {lab=}
N 3230 340 3210 340 {lab=}
N 3210 340 3210 280 {lab=}
N 3270 370 3270 500 {lab=}
N 3270 680 3270 1000 {lab=}
N 3270 500 3410 500 {lab=}
N 3410 560 3410 1000 {lab=}
N 3670 110 3670 0 {lab=}
N 3670 170 3670 240 {lab=}
N 3630 140 3610 140 {lab=}
N 3610 140 3610 80 {lab=}
N 3630 340 3610 340 {lab=}
N 3610 340 3610 280 {lab=}
N 3670 370 3670 740 {lab=}
N 3670 740 3970 740 {lab=}
N 3970 110 3970 0 {lab=}
N 3970 170 3970 240 {lab=}
N 3930 140 3910 140 {lab=}
N 3910 140 3910 80 {lab=}
N 3930 340 3910 340 {lab=}
N 3910 340 3910 280 {lab=}
N 3970 370 3970 400 {lab=}
N 3930 640 3910 640 {lab=}
N 3910 640 3910 460 {lab=}
N 3910 460 3970 460 {lab=}
N 3970 670 3970 740 {lab=}
N 3970 870 3970 1000 {lab=}
N 3970 400 4250 400 {lab=}
N 4250 460 4250 1000 {lab=}
N 3970 760 4150 760 {lab=}
N 4150 820 4150 1000 {lab=}
N 4520 110 4520 0 {lab=}
N 4520 170 4520 240 {lab=}
N 4480 140 4460 140 {lab=}
N 4460 140 4460 80 {lab=}
N 4480 340 4460 340 {lab=}
N 4460 340 4460 280 {lab=}
N 4520 370 4520 500 {lab=}
N 4520 680 4520 1000 {lab=}
N 4520 500 4660 500 {lab=}
N 4660 560 4660 1000 {lab=}
N 4970 110 4970 0 {lab=}
N 4970 170 4970 240 {lab=}
N 4970 370 4970 440 {lab=}
N 4970 570 4970 660 {lab=}
N 4930 140 4910 140 {lab=}
N 4910 140 4910 80 {lab=}
N 4930 340 4910 340 {lab=}
N 4910 340 4910 280 {lab=}
N 4970 870 4970 1000 {lab=}
N 5220 870 5220 1000 {lab=}
N 5470 870 5470 1000 {lab=}
N 5720 870 5720 1000 {lab=}
N 5220 810 5220 700 {lab=}
N 5220 700 4970 700 {lab=}
N 4930 840 4910 840 {lab=}
N 4910 840 4910 760 {lab=}
N 5430 840 5410 840 {lab=}
N 5410 840 5410 760 {lab=}
N 5680 840 5660 840 {lab=}
N 5660 840 5660 760 {lab=}
N 4910 760 4970 760 {lab=}
N 4970 760 5410 760 {lab=}
N 5410 760 5660 760 {lab=}
N 5470 810 5470 620 {lab=}
N 5470 620 5850 620 {lab=}
N 5720 810 5720 680 {lab=}
N 5720 680 5850 680 {lab=}
N 4830 340 4830 1000 {lab=}
N 5860 480 5940 480 {lab=}
N 5940 100 5940 140 {lab=}
N 5860 940 5960 940 {lab=}
N 5960 60 5960 900 {lab=}
N 6120 110 6120 0 {lab=}
N 6120 870 6120 1000 {lab=}
N 6120 170 6120 480 {lab=}
N 5940 140 6080 140 {lab=}
N 5940 840 6080 840 {lab=}
N 6120 480 6180 480 {lab=}
N 6320 110 6320 0 {lab=}
N 6470 110 6470 0 {lab=}
N 6470 870 6470 1000 {lab=}
N 6470 170 6470 220 {lab=}
N 6320 170 6320 220 {lab=}
N 6320 220 6470 220 {lab=}
N 6470 670 6470 740 {lab=}
N 6280 140 6260 140 {lab=}
N 6260 140 6260 100 {lab=}
N 6260 100 5940 100 {lab=}
N 6430 640 6410 640 {lab=}
N 6410 640 6410 600 {lab=}
N 6410 600 5940 600 {lab=}
N 6430 140 6410 140 {lab=}
N 6410 140 6410 60 {lab=}
N 6410 60 5960 60 {lab=}
N 6430 840 6410 840 {lab=}
N 6410 840 6410 900 {lab=}
N 6410 900 5960 900 {lab=}
N 6670 110 6670 0 {lab=}
N 6670 870 6670 1000 {lab=}
N 6670 170 6670 480 {lab=}
N 6470 480 6610 480 {lab=}
N 6630 140 6610 140 {lab=}
N 6610 140 6610 300 {lab=}
N 6610 840 6630 840 {lab=}
N 6670 480 6760 480 {lab=}
N 240 80 280 80 {lab=}
N 280 80 580 80 {lab=}
N 580 80 1210 80 {lab=}
N 1210 80 3210 80 {lab=}
N 3210 80 3610 80 {lab=}
N 3610 80 3910 80 {lab=}
N 3910 80 4460 80 {lab=}
N 4460 80 4910 80 {lab=}
N 280 280 1560 280 {lab=}
N 1560 280 1620 280 {lab=}
N 1620 280 3210 280 {lab=}
N 3210 280 3610 280 {lab=}
N 3610 280 3910 280 {lab=}
N 3910 280 4460 280 {lab=}
N 4460 280 4830 280 {lab=}
N 4830 280 4910 280 {lab=}
N 280 580 640 580 {lab=}
N 640 580 1960 580 {lab=}
N 60 780 280 780 {lab=}
N 280 780 1210 780 {lab=}
N 1210 780 1560 780 {lab=}
N 1560 780 1960 780 {lab=}
N 1960 50 2560 50 {lab=}
N 2260 250 2560 250 {lab=}
N 1270 1000 1620 1000 {lab=}
N 5940 600 5940 840 {lab=}
N 640 580 640 810 {lab=}
N 1620 1000 2020 1000 {lab=}
N 6120 0 6320 0 {lab=}
N 4830 1000 4970 1000 {lab=}
N 4970 760 4970 810 {lab=}
N 2620 700 2620 740 {lab=}
N 6470 220 6470 480 {lab=}
N 6470 0 6670 0 {lab=}
N 3270 0 3670 0 {lab=}
N 6470 480 6470 610 {lab=}
N 5220 1000 5470 1000 {lab=}
N 1620 0 2020 0 {lab=}
N 3970 760 3970 810 {lab=}
N 4520 0 4970 0 {lab=}
N 6470 1000 6670 1000 {lab=}
N 3270 1000 3410 1000 {lab=}
N 2620 500 2620 700 {lab=}
N 120 1000 340 1000 {lab=}
N 6320 0 6470 0 {lab=}
N 1130 0 1270 0 {lab=}
N 2780 1000 2870 1000 {lab=}
N 6610 480 6610 840 {lab=}
N 4520 1000 4660 1000 {lab=}
N 3410 1000 3970 1000 {lab=}
N 6670 480 6670 810 {lab=}
N 4250 1000 4520 1000 {lab=}
N 340 480 340 610 {lab=}
N 2870 1000 2930 1000 {lab=}
N 5720 1000 6120 1000 {lab=}
N 1270 230 1270 420 {lab=}
N 4970 0 6120 0 {lab=}
N 2620 740 2620 810 {lab=}
N 6670 1000 6700 1000 {lab=}
N 2930 1000 3270 1000 {lab=}
N 640 200 640 420 {lab=}
N 3970 400 3970 460 {lab=}
N 4970 1000 5220 1000 {lab=}
N 3970 0 4520 0 {lab=}
N 3670 0 3970 0 {lab=}
N 4150 1000 4250 1000 {lab=}
N 6670 0 6700 0 {lab=}
N 3270 500 3270 620 {lab=}
N 240 480 120 480 {lab=}
N 2620 0 3270 0 {lab=}
N 340 0 640 0 {lab=}
N 3970 740 3970 760 {lab=}
N 2320 0 2620 0 {lab=}
N 640 0 1130 0 {lab=}
N 3970 1000 4150 1000 {lab=}
N 5960 900 5960 940 {lab=}
N 6120 480 6120 810 {lab=}
N 340 740 340 810 {lab=}
N 1620 280 1620 420 {lab=}
N 5940 140 5940 480 {lab=}
N 4520 500 4520 620 {lab=}
N 3970 460 3970 610 {lab=}
N 2620 1000 2780 1000 {lab=}
N 340 1000 640 1000 {lab=}
N 5470 1000 5720 1000 {lab=}
N 1270 0 1620 0 {lab=}
N 2320 1000 2620 1000 {lab=}
N 640 1000 1270 1000 {lab=}
N 4970 700 4970 760 {lab=}
N 6120 1000 6470 1000 {lab=}
N 5940 480 5940 600 {lab=}
N 4660 1000 4830 1000 {lab=}
N 2780 500 2930 500 {lab=}
N 2930 500 3020 500 {lab=}
N 3410 500 3500 500 {lab=}
N 4250 400 4330 400 {lab=}
N 4150 760 4330 760 {lab=}
N 4660 500 4750 500 {lab=}
N 6610 300 6610 480 {lab=}
N 290 480 240 480 {lab=}
N 340 240 340 310 {lab=}
N 340 720 340 740 {lab=}
N 640 420 640 580 {lab=}
N 1270 420 1270 810 {lab=}
N 1620 420 1620 810 {lab=}
N 2620 240 2620 310 {lab=}
N 3270 240 3270 310 {lab=}
N 3670 240 3670 310 {lab=}
N 3970 240 3970 310 {lab=}
N 4520 240 4520 310 {lab=}
N 4970 240 4970 310 {lab=}
N 4970 440 4970 510 {lab=}
N 4970 660 4970 700 {lab=}
N 6470 740 6470 810 {lab=}
T {Band trim sinks: extra tail reference for the lossier codes} 7000 -120 0 0 0.3 0.3 {}
T {MTS0  1u/0.13u
closes with TRIM0} 6900 320 0 0 0.2 0.2 {}
T {MTR0  0.75u/0.5u
3/16 of the tail's MN} 6900 620 0 0 0.2 0.2 {}
T {MTS1  1u/0.13u
closes with TRIM1} 7460 320 0 0 0.2 0.2 {}
T {MTR1  1.5u/0.5u
3/8 of the tail's MN} 7460 620 0 0 0.2 0.2 {}
C {iopin.sym} 40 0 0 1 {name=PVDD lab=VDD}
C {iopin.sym} 60 780 0 1 {name=PNBIAS lab=NBIAS}
C {iopin.sym} 5860 480 0 1 {name=PEN lab=EN}
C {iopin.sym} 5860 940 0 1 {name=PTEST lab=TEST}
C {iopin.sym} 7300 400 0 1 {name=PTRIM1 lab=TRIM1}
C {iopin.sym} 7000 400 0 1 {name=PTRIM0 lab=TRIM0}
C {iopin.sym} 7270 300 0 0 {name=PITRIM lab=ITRIM}
C {iopin.sym} 3500 500 0 0 {name=PVCMA lab=VCMA}
C {iopin.sym} 4330 400 0 0 {name=PVCMB lab=VCMB}
C {iopin.sym} 4330 760 0 0 {name=PVFIX lab=VFIX}
C {iopin.sym} 4750 500 0 0 {name=PVBANK lab=VBANK}
C {iopin.sym} 3020 500 0 0 {name=PVSNK lab=VSNK}
C {iopin.sym} 5850 620 0 0 {name=PIBDIV lab=IBDIV}
C {iopin.sym} 5850 680 0 0 {name=PIBPD lab=IBPD}
C {iopin.sym} 6760 480 0 0 {name=PENT lab=ENT}
C {iopin.sym} 40 1000 0 1 {name=PVSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 140 0 0 {name=MP0 l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 340 0 0 {name=MP0C l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 640 0 0 {name=MN0C l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=MN0 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 120 510 0 0 {name=CWPG model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 340 140 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 340 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 640 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 840 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 140 0 0 {name=MPR l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 840 0 0 {name=MNR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 640 140 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 840 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 140 0 1 {name=MST l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 140 0 0 {name=MPS l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 840 0 0 {name=MNS l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1130 140 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 140 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 840 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 140 0 0 {name=MPD l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1620 140 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 840 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 140 0 0 {name=MPSNK l=1u w=80u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 340 0 0 {name=MPCSNK l=2u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 840 0 0 {name=MNSNK l=0.13u w=0.78u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 840 0 0 {name=MNSOFF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2830 840 0 0 {name=l19 sig_type=std_logic lab=ENB}
C {sg13g2_pr/cap_cmim.sym} 2780 530 0 0 {name=CDSNK model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cpara.sym} 2930 530 0 0 {name=CWVSNK model=cparasitic C=10f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 2620 140 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 340 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 840 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 840 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 140 0 0 {name=MPVCMA l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 340 0 0 {name=MPCVCMA l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3270 140 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3270 340 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 3270 650 0 0 {name=RVCMA w=0.5e-6 l=7.36e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 3410 530 0 0 {name=CDVCMA model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 140 0 0 {name=MPVFIX l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 340 0 0 {name=MPCVFIX l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3670 140 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3670 340 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 140 0 0 {name=MPVCMB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 340 0 0 {name=MPCVCMB l=2u w=6.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 3970 140 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3970 340 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 640 0 0 {name=MREP l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/rppd.sym} 3970 840 0 0 {name=RVFIX w=0.5e-6 l=6.7e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {lab_pin.sym} 3970 640 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 4250 430 0 0 {name=CDVCMB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 4150 790 0 0 {name=CDVFIX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 140 0 0 {name=MPVBANK l=1u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 340 0 0 {name=MPCVBANK l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4520 140 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 4520 650 0 0 {name=RVBANK w=0.5e-6 l=16.26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 4660 530 0 0 {name=CDVBANK model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 140 0 0 {name=MPT l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 340 0 0 {name=MPCT l=2u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 540 0 0 {name=MPTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 4950 840 0 0 {name=MHD l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 840 0 0 {name=MHOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 5450 840 0 0 {name=MHDIV l=0.45u w=12u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 840 0 0 {name=MHPD l=0.45u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4930 540 0 0 {name=l33 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 5180 840 0 0 {name=l34 sig_type=std_logic lab=ENTB}
C {sg13g2_pr/cap_cpara.sym} 4830 310 0 0 {name=CWPCAS model=cparasitic C=20f spiceprefix=X hide_texts=true}
C {lab_pin.sym} 4970 140 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4970 340 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4970 540 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4970 840 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 840 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5470 840 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5720 840 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 140 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 6100 840 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 6180 480 0 1 {name=l42 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 140 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 6450 140 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 640 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 6450 840 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} 6650 140 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 6650 840 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 6610 300 0 0 {name=l43 sig_type=std_logic lab=ENTB}
C {lab_pin.sym} 6120 140 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6320 140 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6470 140 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6670 140 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6120 840 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6470 640 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6470 840 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6670 840 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 290 480 0 1 {name=l52 sig_type=std_logic lab=PG}
C {lab_pin.sym} 340 240 0 1 {name=l53 sig_type=std_logic lab=K0}
C {lab_pin.sym} 340 720 0 1 {name=l54 sig_type=std_logic lab=N0}
C {lab_pin.sym} 640 420 0 1 {name=l55 sig_type=std_logic lab=NCAS}
C {lab_pin.sym} 1270 420 0 1 {name=l56 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1620 420 0 1 {name=l57 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2620 240 0 1 {name=l64 sig_type=std_logic lab=KSNK}
C {lab_pin.sym} 3270 240 0 1 {name=l65 sig_type=std_logic lab=KVCMA}
C {lab_pin.sym} 3670 240 0 1 {name=l66 sig_type=std_logic lab=KVFIX}
C {lab_pin.sym} 3970 240 0 1 {name=l67 sig_type=std_logic lab=KVCMB}
C {lab_pin.sym} 4520 240 0 1 {name=l68 sig_type=std_logic lab=KVBANK}
C {lab_pin.sym} 4970 240 0 1 {name=l69 sig_type=std_logic lab=KT0}
C {lab_pin.sym} 4970 440 0 1 {name=l70 sig_type=std_logic lab=KT}
C {lab_pin.sym} 4970 660 0 1 {name=l71 sig_type=std_logic lab=HG}
C {lab_pin.sym} 6470 740 0 1 {name=l72 sig_type=std_logic lab=NX}
C {lab_pin.sym} 1960 50 0 0 {name=l91 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2260 250 0 0 {name=l92 sig_type=std_logic lab=PCAS}
N 2020 0 2320 0 {lab=}
N 2020 1000 2320 1000 {lab=}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 400 0 0 {name=MTS0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 560 0 0 {name=MTR0 l=0.5u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 400 0 0 {name=MTS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 560 0 0 {name=MTR1 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X hide_texts=true}
C {lab_pin.sym} 7150 400 0 1 {name=ltr1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7150 560 0 1 {name=ltr2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7450 400 0 1 {name=ltr3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7450 560 0 1 {name=ltr4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 7200 640 0 0 {name=ltr5 sig_type=std_logic lab=NBIAS}
N 7120 370 7120 300 {lab=}
N 7420 370 7420 300 {lab=}
N 7120 300 7270 300 {lab=}
N 7270 300 7420 300 {lab=}
N 7120 430 7120 530 {lab=}
N 7420 430 7420 530 {lab=}
N 7120 590 7120 1000 {lab=}
N 7420 590 7420 1000 {lab=}
N 6700 1000 7120 1000 {lab=}
N 7120 1000 7420 1000 {lab=}
N 7120 400 7150 400 {lab=}
N 7120 560 7150 560 {lab=}
N 7420 400 7450 400 {lab=}
N 7420 560 7450 560 {lab=}
N 7060 560 7080 560 {lab=}
N 7060 560 7060 640 {lab=}
N 7060 640 7360 640 {lab=}
N 7360 640 7360 560 {lab=}
N 7360 560 7380 560 {lab=}
N 7000 400 7080 400 {lab=}
N 7300 400 7380 400 {lab=}
