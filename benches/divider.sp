divider ratio at fosc from a 0.4 V p-p LO
* ==========================================================================
*  divider.sp
*  Divide-by-256 chain driven at the LO port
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

* Each side is a sine behind the LO buffer's output impedance (60 ohm at
* 61 GHz, slow_hot, from an AC run of the follower on the tank's loss
* resistance). The EMF is raised by the RC of the source and the loaded port
* (cload, an estimate), so that LOP - LON swings at least 0.4 V p-p, which
* input_mvpp reports.
.param rsource = 60
.param cload   = 46f
.param vlo     = {vdd - 0.87}
.param wrc     = {6.2832 * fosc * rsource * cload}
.param emf     = {0.1 * sqrt(1 + wrc * wrc)}
Vlop  slop 0 SIN({vlo} {emf} {fosc} 0 0 0)
Vlon  slon 0 SIN({vlo} {emf} {fosc} 0 0 180)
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

* Four periods are timed from the second DIVOUT crossing, which comes at
* most one period after the CML chain starts (about 1.5 ns).
.param tstop = {1.8n + 5 * 256 / fosc}
.options reltol=1e-3 method=gear num_threads=1
.tran 0.5p {tstop} 0 0.5p
Blo   lo 0 V = v(lop) - v(lon)
.save v(divout) v(lo)

.meas tran tfirst     WHEN v(divout)={vdd / 2} CROSS=2
.meas tran tlast      WHEN v(divout)={vdd / 2} CROSS=10
.meas tran ratio      PARAM='(tlast - tfirst) * fosc / 4'
.meas tran lopp       PP v(lo) FROM=1n TO=2n
.meas tran input_mvpp PARAM='lopp * 1000'

.end
