selftest by d_cosim, WIN 0 with limits 8 to 11
* ==========================================================================
*  cosim_demo.sp
*  Self-test logic run in Icarus through d_cosim
* ==========================================================================

* ==========================================================================
*  Stimulus, 20 ps edges
* ==========================================================================

* 50 MHz reference and 61 GHz / 256 divided clock
Vclkref clkref_a 0 PULSE(0 1.2 0     20p 20p 9.98n    20n)
Vclkdiv clkdiv_a 0 PULSE(0 1.2 7n    20p 20p 2.07836n 4.19672n)
Vampok  ampok_a  0 PULSE(0 1.2 3n    20p 20p 1u       2u)
Venable enable_a 0 PULSE(0 1.2 5n    20p 20p 1u       2u)

* A single threshold keeps the bridge from passing unknown states, which
* Icarus would take as extra clock edges.
Ain [clkdiv_a ampok_a clkref_a enable_a] [clkdiv ampok clkref enable] bridge_in
.model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* ==========================================================================
*  Static inputs
* ==========================================================================

Aone  one  tie_high
Azero zero tie_low
.model tie_high d_pullup(load=1f)
.model tie_low  d_pulldown(load=1f)

* ==========================================================================
*  Self-test logic
* ==========================================================================

* Port order is the module's: clkdiv ampok clkref enable win[1:0]
* limlo[13:0] limhi[13:0], then count[13:0] valid pass, each bus MSB first.
* The rows below are WIN 0, LIMLO 8 and LIMHI 11.
Adut [clkdiv ampok clkref enable
+     zero zero
+     zero zero zero zero zero zero zero zero zero zero one  zero zero zero
+     zero zero zero zero zero zero zero zero zero zero one  zero one  one ]
+    [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid pass]
+    null selftest_logic
.model selftest_logic d_cosim(simulation="ivlng"
+ sim_args=["$ROOT/build/selftest.vvp"] delay=10p)

* ==========================================================================
*  Outputs
* ==========================================================================

Aout [c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid pass]
+    [c13a c12a c11a c10a c9a c8a c7a c6a c5a c4a c3a c2a c1a c0a valid_a pass_a]
+    bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

Bcount count_a 0 V = v(c0a) + 2*v(c1a) + 4*v(c2a) + 8*v(c3a) + 16*v(c4a)
+ + 32*v(c5a) + 64*v(c6a) + 128*v(c7a) + 256*v(c8a) + 512*v(c9a)
+ + 1024*v(c10a) + 2048*v(c11a) + 4096*v(c12a) + 8192*v(c13a)

* ==========================================================================
*  Run
* ==========================================================================

* VALID rises 6 reference edges after enable and PASS one edge later, so
* the outputs are read at 195 ns.
.tran 10p 200n
.meas tran count FIND v(count_a) AT=195n
.meas tran valid FIND v(valid_a) AT=195n
.meas tran pass  FIND v(pass_a)  AT=195n

.end
