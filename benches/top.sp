drumlo with the self-test logic, test mode at the nominal setting
* ==========================================================================
*  top.sp      Whole macro with the self-test logic by d_cosim
* ==========================================================================

.include $ROOT/spice/inductor.sp
.include $ROOT/spice/divider.sp
.include $ROOT/spice/drumlo.sp
.option num_threads=1

* ==========================================================================
*  Supplies and pins
* ==========================================================================

Vdd   vdd  0 {vdd}
Vddt  vddt 0 {vddt}
Vddd  vddd 0 {vdd}
Iref  vdd  iref 50u
Riref iref 0 10meg

Vtune vtune_s 0 0.6
Rtune vtune_s vtune 1k
Ctune vtune   0     2p

* EN rises 0.7 ns into the run with TEST already high
Ven   en_s   0 PWL(0 0 700p 0 750p {vdd})
Ren   en_s   en   200
Vtest test_s 0 {vdd}
Rtest test_s test 200
Vtr1  trim1  0 0
Vtr0  trim0  0 0

Xdut  vdd vddt vddd 0 vtune iref en test trim1 trim0
+     lop lon divout amp ampref ampok  drumlo

* mixer port, tester loads
Cmx1  lop    0 25f
Cmx2  lon    0 25f
Cdiv  divout 0 100f
Camp  amp    0 10p
Ramp  amp    0 1meg
Cref  ampref 0 10p
Rref  ampref 0 1meg
Cok   ampok  0 20f

* ==========================================================================
*  Self-test logic
* ==========================================================================

* 50 MHz reference with 100 ps edges. It runs before EN rises, as on a
* tester, because the logic's reset takes effect on a CLKREF edge.
Vclk  clkref_a 0 PULSE(0 {vdd} 0.5n 100p 100p 9.9n 20n)

* A single threshold keeps the bridge from passing unknown states, which
* Icarus would take as extra clock edges.
Ain   [divout ampok clkref_a en] [clkdiv ok clkref enable] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

Aone  one  tie_high
Azero zero tie_low
.model tie_high d_pullup(load=1f)
.model tie_low  d_pulldown(load=1f)

* WIN 0 (two reference cycles, 40 ns), LIMLO 9 and LIMHI 10 for 59 to 63 GHz
Alogic [clkdiv ok clkref enable
+       zero zero
+       zero zero zero zero zero zero zero zero zero zero one  zero zero one
+       zero zero zero zero zero zero zero zero zero zero one  zero one  zero]
+      [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid pass]
+      null selftest_logic
.model selftest_logic d_cosim(simulation="ivlng"
+ sim_args=["$ROOT/build/selftest.vvp"] delay=10p)

Aout  [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid pass]
+     [c13a c12a c11a c10a c9a c8a c7a c6a c5a c4a c3a c2a c1a c0a valid_a pass_a]
+     bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

Bcount count_a 0 V = v(c0a) + 2*v(c1a) + 4*v(c2a) + 8*v(c3a) + 16*v(c4a)
+ + 32*v(c5a) + 64*v(c6a) + 128*v(c7a) + 256*v(c8a) + 512*v(c9a)
+ + 1024*v(c10a) + 2048*v(c11a) + 4096*v(c12a) + 8192*v(c13a)
Blo   lo 0 V = v(lop) - v(lon)

* ngspice devices are noiseless, so a 10 ps current pulse into the tank
* stands in for the noise that starts the oscillator.
Ikick 0 xdut.p PWL(0 0 1n 0 1.001n 100u 1.01n 0)

* ==========================================================================
*  Run
* ==========================================================================

* The run measures edges and a count, not spectral purity, so it takes
* 1 ps steps (about 16 a period), reltol 2e-3 and KLU. In a 5 ns run at tt,
* 1 ps steps read the LO 0.23 % below 0.4 ps steps at a third of the time.
* KLU fails the operating point at slow_cold (NaN on an HBT's thermal node)
* unless every node has 10 Gohm to ground, which draws at most 0.3 nA a node.
*
* Reference edges rise at 0.5, 20.5, 40.5 ns and so on. The first reported
* window counts the divided edges from 40.5 to 80.5 ns, and VALID rises with
* it on the seventh edge after ENABLE (140.5 ns). PASS is registered on the
* eighth edge (160.5 ns), so the outputs are read at 161.5 ns.
.tran 1p 162n 0 1p
.options reltol=2e-3 klu rshunt=1e10
.control
save v(lo) v(divout) v(ampok) v(count_a) v(valid_a) v(pass_a)
run
wrdata lo.txt v(lo)
wrdata divout.txt v(divout)
meas tran count FIND v(count_a) AT=161.5n
meas tran valid FIND v(valid_a) AT=161.5n
meas tran pass  FIND v(pass_a)  AT=161.5n
meas tran ampok FIND v(ampok)   AT=161.5n
.endc

.end
