divider free-running with the LO port held at its DC level
* ==========================================================================
*  divfree.sp
*  Divider with no LO, first stage rate
* ==========================================================================

.include spice/divider.sp

* ==========================================================================
*  Supplies and bias
* ==========================================================================

Vddt  vddt 0 {vddt}
Vddd  vddd 0 {vdd}

* IBDIV and IBPD are the bias block's nominal sinks, each behind 1 Mohm.
Ibdiv  ibdiv 0 100u
Rbdiv  ibdiv 0 1meg
Ibpd   ibpd  0 50u
Rbpd   ibpd  0 1meg
Vent   ent_s 0 {vdd}
Rent   ent_s ent 200

* ==========================================================================
*  LO port
* ==========================================================================

* Both sides sit at the follower's DC level behind its output impedance. A
* 40 mV differential step at the start, through the couplers, disturbs the
* first stage, which otherwise starts on its balanced operating point.
.param rsource = 60
.param vlo     = {vdd - 0.87}
Vlop  slop 0 PWL(0 {vlo + 0.02} 10p {vlo})
Vlon  slon 0 PWL(0 {vlo - 0.02} 10p {vlo})
Rlop  slop lop {rsource}
Rlon  slon lon {rsource}

* mixer LO port
Cmixp lop 0 25f
Cmixn lon 0 25f

* ==========================================================================
*  Blocks on the taps
* ==========================================================================

Xdiv  lop lon ibdiv ent divout vddt vddd 0                    divider
Xpd   lop lon ibpd ent amp ampref ampok vddt vddd 0           peak_detector
Cdiv  divout 0 100f
Camp  amp    0 10p
Ramp  amp    0 1meg
Cref  ampref 0 10p
Rref  ampref 0 1meg
Cok   ampok  0 20f

* ==========================================================================
*  Run
* ==========================================================================

.options reltol=1e-3 method=gear num_threads=1
.tran 0.5p 2n 0 0.5p
Bck1  ck1 0 V = v(xdiv.ck1p) - v(xdiv.ck1n)
.save v(ck1)

* 20 periods of the first stage, once it runs
.meas tran tfirst WHEN v(ck1)=0 RISE=10
.meas tran tlast  WHEN v(ck1)=0 RISE=30
.meas tran free_run_ghz PARAM='2 * 20 / (tlast - tfirst) / 1e9'

.end
