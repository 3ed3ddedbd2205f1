AMPOK threshold against LO swing at fosc
* ==========================================================================
*  ampok.sp
*  AMPOK threshold and weak-core case
* ==========================================================================

* ==========================================================================
*  Supplies and bias
* ==========================================================================

Vddt  vddt 0 {vddt}
Vddd  vddd 0 {vdd}

* IBPD and IBDIV are the bias block's nominal sinks, each behind 1 Mohm.
Ibpd   ibpd  0 50u
Rbpd   ibpd  0 1meg
Ibdiv  ibdiv 0 100u
Rbdiv  ibdiv 0 1meg
Vent   ent_s 0 {vdd}
Rent   ent_s ent 200

* ==========================================================================
*  LO port
* ==========================================================================

* Each side is a sine at fosc behind the LO buffer's output impedance (60 ohm
* at 61 GHz, slow_hot). The open-circuit swing steps through the levels
* below, which give about 0.25 V p-p at LOP - LON for the weak core and then
* 0.28 to 0.6 V p-p, in 20 mV steps up to 0.4 V. Each level is read at its
* end, from the swing that reaches LOP - LON.
.param rsource = 60
.param vlo     = {vdd - 0.87}
.param load    = 0.70
Venv  envelope 0 PWL(0 {0.25 / load} 5n {0.25 / load}
+ 5.05n {0.28 / load} 9n {0.28 / load}
+ 9.05n {0.30 / load} 13n {0.30 / load}
+ 13.05n {0.32 / load} 17n {0.32 / load}
+ 17.05n {0.34 / load} 21n {0.34 / load}
+ 21.05n {0.36 / load} 25n {0.36 / load}
+ 25.05n {0.38 / load} 29n {0.38 / load}
+ 29.05n {0.40 / load} 33n {0.40 / load}
+ 33.05n {0.44 / load} 37n {0.44 / load}
+ 37.05n {0.50 / load} 41n {0.50 / load}
+ 41.05n {0.60 / load} 45n {0.60 / load})
Blop  slop 0 V = vlo + v(envelope) / 4 * sin(2 * pi * {fosc} * time)
Blon  slon 0 V = vlo - v(envelope) / 4 * sin(2 * pi * {fosc} * time)
Rlop  slop lop {rsource}
Rlon  slon lon {rsource}

* mixer LO port
Cmixp lop 0 25f
Cmixn lon 0 25f

* divider input and its first stage
Xin   lop lon ibdiv ck0p ck0n vbn vddt 0         div_input
Xcml1 ck0p ck0n ck1p ck1n vbn vddt 0             cml_div2

* ==========================================================================
*  Peak detector
* ==========================================================================

Xpd   lop lon ibpd ent amp ampref ampok vddt vddd 0   peak_detector
Camp  amp    0 10p
Ramp  amp    0 1meg
Cref  ampref 0 10p
Rref  ampref 0 1meg
Cok   ampok  0 20f

* ==========================================================================
*  Run
* ==========================================================================

.options reltol=1e-3 method=gear num_threads=1
.tran 0.5p 45n 0 0.5p
Blo   lo 0 V = v(lop) - v(lon)
.save v(lo) v(ampok)

* weak core
.meas tran weak_pp    PP v(lo) FROM=4n TO=5n
.meas tran weak_ok    FIND v(ampok) AT=5n
.meas tran weak_ampok PARAM='weak_ok > vdd / 2 ? 1 : 0'
.meas tran weak_mvpp  PARAM='weak_pp * 1000'

* staircase
.meas tran pp1 PP v(lo) FROM=8n TO=9n
.meas tran ok1 FIND v(ampok) AT=9n
.meas tran pp2 PP v(lo) FROM=12n TO=13n
.meas tran ok2 FIND v(ampok) AT=13n
.meas tran pp3 PP v(lo) FROM=16n TO=17n
.meas tran ok3 FIND v(ampok) AT=17n
.meas tran pp4 PP v(lo) FROM=20n TO=21n
.meas tran ok4 FIND v(ampok) AT=21n
.meas tran pp5 PP v(lo) FROM=24n TO=25n
.meas tran ok5 FIND v(ampok) AT=25n
.meas tran pp6 PP v(lo) FROM=28n TO=29n
.meas tran ok6 FIND v(ampok) AT=29n
.meas tran pp7 PP v(lo) FROM=32n TO=33n
.meas tran ok7 FIND v(ampok) AT=33n
.meas tran pp8 PP v(lo) FROM=36n TO=37n
.meas tran ok8 FIND v(ampok) AT=37n
.meas tran pp9 PP v(lo) FROM=40n TO=41n
.meas tran ok9 FIND v(ampok) AT=41n
.meas tran pp10 PP v(lo) FROM=44n TO=45n
.meas tran ok10 FIND v(ampok) AT=45n

* AMPOK must rise somewhere on the staircase, or the threshold is not found
.meas tran first_high WHEN v(ampok)={vdd / 2} RISE=1 FROM=5n
.meas tran low_v  PARAM='max(max(max(max(max(max(max(max(max((ok1 < vdd / 2 ? pp1 : 0), (ok2 < vdd / 2 ? pp2 : 0)), (ok3 < vdd / 2 ? pp3 : 0)), (ok4 < vdd / 2 ? pp4 : 0)), (ok5 < vdd / 2 ? pp5 : 0)), (ok6 < vdd / 2 ? pp6 : 0)), (ok7 < vdd / 2 ? pp7 : 0)), (ok8 < vdd / 2 ? pp8 : 0)), (ok9 < vdd / 2 ? pp9 : 0)), (ok10 < vdd / 2 ? pp10 : 0))'
.meas tran high_v PARAM='min(min(min(min(min(min(min(min(min((ok1 > vdd / 2 ? pp1 : 9), (ok2 > vdd / 2 ? pp2 : 9)), (ok3 > vdd / 2 ? pp3 : 9)), (ok4 > vdd / 2 ? pp4 : 9)), (ok5 > vdd / 2 ? pp5 : 9)), (ok6 > vdd / 2 ? pp6 : 9)), (ok7 > vdd / 2 ? pp7 : 9)), (ok8 > vdd / 2 ? pp8 : 9)), (ok9 > vdd / 2 ? pp9 : 9)), (ok10 > vdd / 2 ? pp10 : 9))'
.meas tran threshold_low_mv  PARAM='low_v * 1000'
.meas tran threshold_high_mv PARAM='high_v * 1000 + 0 * first_high'

.end
