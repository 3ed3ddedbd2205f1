AMPOK threshold against LO swing at 61 GHz
* ==========================================================================
*  ampok.sp
*  AMPOK threshold and weak-core case
* ==========================================================================

* ==========================================================================
*  Supplies and bias
* ==========================================================================

Vddt  vddt 0 {vddt}
Vddd  vddd 0 {vdd}

* The bias block sources IBPD, IBDIV and ENT as in the macro. Its NBIAS line
* comes from a copy of the tail's reference diode fed with the 50 uA pin
* current.
Iref   vdd  iref 50u
Xdiode iref iref 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
Ven    en_s   0 {vdd}
Ren    en_s   en   200
Vtest  test_s 0 {vdd}
Rtest  test_s test 200
Xbias  vdd iref en test vcma vcmb vfix vbank vsnk ibdiv ibpd ent 0  bias

* ==========================================================================
*  LO port
* ==========================================================================

* Each side is a 61 GHz sine behind the LO buffer's output impedance (60 ohm,
* slow_hot). The open-circuit swing follows the envelope below: 0.25 V p-p
* for the weak core, then a ramp from 0.3 to 0.9 V p-p and back. The swing
* that reaches LOP - LON is scaled from the weak core's segment.
.param fosc    = 61e9
.param rsource = 60
.param vlo     = {vdd - 0.87}
Venv  envelope 0 PWL(0 0.25 4n 0.25 4.5n 0.3 5n 0.3 20n 0.9 35n 0.3)
Blop  slop 0 V = vlo + v(envelope) / 4 * sin(2 * pi * fosc * time)
Blon  slon 0 V = vlo - v(envelope) / 4 * sin(2 * pi * fosc * time)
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
.tran 0.5p 35n 0 0.5p
Blo   lo 0 V = v(lop) - v(lon)
.save v(lo) v(ampok) v(envelope)

* weak core, settled
.meas tran weak_pp    PP v(lo) FROM=3n TO=4n
.meas tran weak_max   MAX v(ampok) FROM=2n TO=4n
.meas tran weak_ampok PARAM='weak_max > vdd / 2 ? 1 : 0'
.meas tran weak_mvpp  PARAM='weak_pp * 1000'
.meas tran gain       PARAM='weak_pp / 0.25'

* threshold on the rising and the falling ramp
.meas tran erise  FIND v(envelope) WHEN v(ampok)={vdd / 2} RISE=1 FROM=5n
.meas tran efall  FIND v(envelope) WHEN v(ampok)={vdd / 2} FALL=LAST
.meas tran rise_mvpp PARAM='erise * gain * 1000'
.meas tran fall_mvpp PARAM='efall * gain * 1000'
.meas tran threshold_low_mv  PARAM='min(rise_mvpp, fall_mvpp)'
.meas tran threshold_high_mv PARAM='max(rise_mvpp, fall_mvpp)'

.end
