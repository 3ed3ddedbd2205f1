.. ===========================================================================
.. datasheet.rst      drumlo 60 GHz LC VCO macro datasheet
.. ===========================================================================

drumlo 60 GHz LC VCO
====================

1 Description
-------------

drumlo is a 60 GHz LC voltage-controlled oscillator macro on IHP SG13G2 for the local oscillator of a short-range die-to-die link. It is placed beside switching compute logic, so its main figure is supply pushing at mid-band (61 GHz). A cross-coupled npn13G2 pair on a lumped centre-tapped inductor (Q of 12) is fed at its centre tap by a top-fed pMOS tail mirror, so the tank's common mode sits at the pair's Vbe and not at VDD. Tuning uses complementary MOS varactor pairs, each behind its own cap_cmim couplers and rppd bias: pair A takes VTUNE on its gate, and pair B takes the fixed point VFIX on its source-drain. A 2-bit switched cap_cmim bank sets the band, and push-pull emitter followers drive the mixer's LO port.

In test mode a CML static divider and two CMOS stages give LO/256 on DIVOUT, a peak detector gives an amplitude level and AMPOK, and the self-test logic counts divided edges against a 50 MHz reference and compares the count with limit pins. A production tester can therefore screen the macro without a millimetre-wave probe.

The block diagram below shows the signal path and the three supply domains.

::

    VDD 1.2 V                                      VDDT 2.5 V            VDDD 1.2 V
       | CT                                           |                      |
    +--+--------+                                     |                      |
    | inductor  |                                     |                      |
    +--+-----+--+                                     |                      |
       P     N                                        |                      |
    +--+-----+---------------------------+  LOP  +----+----------+     +-----+-------+
    | core                               |------>| divider       |---->| CMOS /4     |--> DIVOUT
    | pair varactors band_bank tail      |  LON  | CML /64       |     |             |
    +--+--------+--------+--------+------+       +---------------+     +-------------+
       |        |        |        |       +----> peak_detector --> AMP, AMPREF, AMPOK
     lo_buffer VTUNE   TRIM[1:0] EN, IREF +----> LOP, LON to the mixer, 25 fF each
     bias: VCMA VCMB VFIX sinks                  selftest (SystemVerilog): COUNT, VALID, PASS

2 Pins
------

The pins of the analog macro and of the self-test logic are listed in the following table.

================  ========  ================  ============================================================
Pin               Macro     Type              Function
================  ========  ================  ============================================================
VDD               drumlo    supply 1.2 V      core, tail, bias, LO buffers
VDDT              drumlo    supply 2.5 V      divider CML stages, peak detector
VDDD              both      supply 1.2 V      CMOS stages, AMPOK, self-test logic
VSS               both      ground            substrate and return
VTUNE             drumlo    analog in         tuning voltage
IREF              drumlo    current in        50 uA reference
EN, TEST          drumlo    CMOS in           enable, test mode
TRIM[1:0]         drumlo    CMOS in           band trim, code 0 highest band
LOP, LON          drumlo    analog out        differential LO, 25 fF each side
DIVOUT            drumlo    CMOS out          LO/256 in test mode, low otherwise
AMP, AMPREF       drumlo    analog out        amplitude level V(AMP) - V(AMPREF), 10 pF and 1 Mohm each
AMPOK             drumlo    CMOS out          LO swing above the detector's threshold (section 5)
CLKDIV, AMPOK     selftest  CMOS in           from DIVOUT and AMPOK
CLKREF            selftest  CMOS in           50 MHz reference
ENABLE            selftest  CMOS in           EN and TEST, asynchronous
WIN[1:0]          selftest  CMOS in           window of 2, 16, 128 or 1024 reference cycles
LIMLO, LIMHI      selftest  CMOS in, 14 bit   count limits
COUNT             selftest  CMOS out, 14 bit  divided edges in the last window
VALID             selftest  CMOS out          a clean window since ENABLE
PASS              selftest  CMOS out          VALID and AMPOK and LIMLO <= COUNT <= LIMHI
================  ========  ================  ============================================================

3 Operating conditions
----------------------

The macro is specified over the conditions in the following table. The four sign-off corners combine them as tt (1.2 V, 27 C), slow_cold (ss, 1.14 V, -20 C, worst-case passives and HBT), slow_hot (the same at 85 C) and fast_cold (ff, 1.26 V, -20 C, best-case passives and HBT).

=====================  ==========  ==========  ==========  ======
Condition              Min         Typ         Max         Unit
=====================  ==========  ==========  ==========  ======
VDD, VDDD              1.14        1.2         1.26        V
VDDT                   2.4         2.5         2.6         V
VTUNE                  0.1                     1.1         V
Temperature            -20                     85          C
IREF                               50                      uA
CLKREF                             50                      MHz
LO load per side                   25                      fF
=====================  ==========  ==========  ==========  ======

The three modes are set by EN and TEST. With EN low the LO is static, DIVOUT and AMPOK are low and the bias stays warm while IREF flows. With EN high and TEST low (mission mode) the LO runs and VDDT may be present or absent. With both high (test mode) the test path runs from VDDT as well.

4 Electrical characteristics
----------------------------

Every row of the specification and the project's own rows are judged by ``signoff run signoff/drumlo.toml``. Rows on the oscillator core simulate the core from its extracted layout, and every other block from its transistor schematic. The source column says which, and the model agreement row compares the real-number model with the extracted core. Rows marked stretch are printed and gate nothing. Rows that are not met are listed in section 9.

The core's netlist is the merged one that ``make extracted`` writes (build/extracted/core_merged.spice): Magic's extraction with its parallel fingers merged, each merged device taking the mean of its fingers' junction areas and perimeters, so Magic's areas are kept. Magic's raw extraction must not be simulated directly. On a diffusion shared by several fingers it gives the whole area to one finger and zero source area to the rest, and the kit's MOS models read a zero source area as a request to compute default areas and perimeters from the width. That adds junction capacitance on the varactor nodes and reads the band lower: at slow_hot the tuning bench read 56.968 to 62.357 GHz on the raw netlist, missing tuning_high, against 57.781 to 63.562 GHz on the merged one (a scratch run on a copy of commit ac0d74d with the raw netlist in the merged one's place, and the run named at the head of the table below). Pair B's two varactors, whose drain and source are both VFIX, and four end dummies of the tail on its ENB node have zero source area on every finger, so default areas apply to them in the merged netlist too, on those bias nodes and not on the tank.

.. include:: characteristics.rst

The phase noise is an estimate, because ngspice has no periodic noise analysis. The phasenoise bench sets mid-band by the trim search, reads the tank's fundamental from a settled run, and reads the noise of every device at f0 from a small-signal ``.noise`` run of the enabled core, as the differential current into an AC short across the tank. The whole tank noise divided by the inductor loss's 4kT/Rp is the noise factor, and Leeson's equation with the inductor's Q of 12 gives the figure at 1 MHz offset. The pair is taken at its balanced small-signal operating point rather than over its switching cycle, and no 1/f corner is included. The bench checks first that the kit's rppd, rhigh and rsil resistors make 4kTR of noise in ``.noise``.

The plots below come from the same run. The tuning curves are the model's at tt, slow_hot and fast_cold, with the extracted core's band ends from the tuning bench as dots.

.. image:: tuning.png

Static pushing and the 1 GHz supply ripple at mid-band are shown per corner and for the eight mismatch samples at tt, against the 400 MHz/V limit.

.. image:: pushing.png

The LO swing at the mixer port across the band is shown for every corner. Each point is read at the trim code that the trim search picks, the code whose frequency at VTUNE 0.6 V is nearest the target, so no code is held over the band. At slow_hot the search picks code 1 at 59 GHz (431.0 mV p-p, the row's lowest figure) and code 0 at 61 and 63 GHz, while code 0 alone covers 59 to 63 GHz there (lo and tuning benches, clean-clone run of .ci/run at commit ac0d74d). No row reads code 0 at 59 GHz and slow_hot: a scratch run of the lo bench on a copy of commit ac0d74d, its trim search cut to code 0, read 405.6 mV p-p at VTUNE 0.718 V, 5.6 mV above the 400 mV limit.

.. image:: lo_swing.png

The tank's start-up after EN rises at tt is shown below (startup bench, extracted core).

.. image:: startup.png

The LO and DIVOUT in the whole-macro run at tt are shown below (top bench, extracted core with the self-test logic by d_cosim).

.. image:: divout.png

5 Test mode and self-test registers
-----------------------------------

The self-test logic counts DIVOUT edges (LO/256) over a window of N reference cycles and reports the count on COUNT, with VALID and PASS. The window is set by WIN[1:0] as the following table gives, with the count expected at 59, 61 and 63 GHz.

=====  =====  =========  ========================  =========
WIN    N      Window     Count at 59 / 61 / 63 GHz  LO per count
=====  =====  =========  ========================  =========
0      2      40 ns      9.22 / 9.53 / 9.84        6.4 GHz
1      16     320 ns     73.75 / 76.25 / 78.75     0.8 GHz
2      128    2.56 us    590 / 610 / 630           100 MHz
3      1024   20.48 us   4720 / 4880 / 5040        12.5 MHz
=====  =====  =========  ========================  =========

COUNT holds the divided edges between the N-th and the 2N-th reference edge after ENABLE rises, and then those of each later window. VALID rises on reference edge 2N + 3 (7, 35, 259 or 2051), and PASS is registered one cycle after each new COUNT as VALID and AMPOK and LIMLO <= COUNT <= LIMHI. A LIMLO above LIMHI never passes.

ENABLE low clears COUNT, VALID and PASS at once, without a clock. One CLKREF edge while ENABLE is low also clears the CLKDIV side, which covers power-up with ENABLE already low. Release is synchronous: three CLKREF edges on the reference side, and one CLKREF edge and two DIVOUT edges on the divided side. The first window after ENABLE is never reported, because it holds the start-up, the divider's first edges and any runt edges. A window is also dropped when the divided side's reset was released inside it (a late first divided edge), or when CLKREF stopped for more than about 15 divided periods (about 65 ns at 61 GHz). CLKREF must run above CLKDIV/13.

A screen for 59 to 63 GHz allows for the one edge that a counter can gain or lose, so LIMLO = ceil(59 GHz x T / 256) - 1 and LIMHI = floor(63 GHz x T / 256) + 1 for a window of T. The limits are given in the following table.

=====  =====  =====
WIN    LIMLO  LIMHI
=====  =====  =====
0      9      10
1      73     79
2      589    631
3      4719   5041
=====  =====  =====

For example, at WIN 3 a macro at 61 GHz counts 4880 in 20.48 us, inside 4719 to 5041, and with AMPOK high PASS rises. A dead core whose divider free-runs near 61.5 GHz counts about 4920, inside the limits, but AMPOK stays low and PASS stays low.

AMPOK is high while the LO swing at the port lies above the detector's threshold. Over the four corners and at 59, 61 and 63 GHz the threshold lies between 313 and 357 mV p-p (rows ampok_threshold_low and ampok_threshold_high), so AMPOK is high for every swing that meets the 400 mV LO swing limit and low for a weak core at 0.25 V p-p. In test mode the core's own LO holds the comparator 20 to 69 mV past its switching point at every corner and band point (lo bench). Figures are from the clean-clone run of .ci/run at commit d747bb1.

6 Model
-------

rtl/drumlo_model.sv is a real-number SystemVerilog model of the macro. Its frequency is the resonance of the inductor's series R and L against the sum of the blocks' differential capacitance: the varactor pairs through their couplers against VTUNE, the bank per code, the pair's large-signal capacitance, the LO buffer's input with its loads, and the wiring that extraction adds. Its amplitude is the describing-function balance of the pair's negative conductance against the tank's loss. The supply reaches frequency through the tail current (which moves the pair's capacitance and the amplitude), the varactor bias lines VCMA, VCMB and VFIX, and the LO buffer's input capacitance. The outputs are the LO frequency, the tank and port amplitudes, DIVOUT, the detector level and AMPOK.

The model bench (benches/model.tcl) writes the parameters at each corner from block runs: an AC run of the inductor, driven 61 GHz transients of the pair at its tail current and four amplitudes, of the varactors over VTUNE at the same amplitudes, of the bank per code and of the LO buffer with its loads at three supplies, DC runs of the core and bias for the tail current and bias lines, driven 61 GHz transients of the extracted core and of its schematic at the four amplitudes for the wiring (EN high, so that the pair conducts on the core's own tail, as in the tank), and runs 10 K warmer for the temperature slopes. The model is never fitted to the oscillator's frequency. The bench then runs the model in Icarus and the extracted core at the mid-band setting that the trim search finds. The core runs for 60 ns, since its bias lines recover over tens of nanoseconds after start-up, and is read over the last 10 ns. The bench prints the frequency error (row model_agreement), the core's drift between the two halves of that window (row model_core_drift), the model's supply coefficient and both amplitudes. The test path's figures in the model (AMPOK threshold 0.32 V, divider minimum input 0.4 V, free-running rate 61.5 GHz, start-up 4.6 ns) are typed in from the test-path benches, since no block run reaches them. ``make params`` keeps the typical corner's parameters in rtl/drumlo_model_tt.params for the logic bench.

The model's agreement with the extracted core at mid-band is given in the following table (model bench, the clean-clone run of .ci/run at commit ed467b6). The model's supply coefficient carries the tail current, the bias lines and the LO buffer's input but not the centre tap's second-harmonic path, so it differs from the pushing row of the same run (716.5, 816.3, 322.8 and 332.2 MHz/V at tt, slow_cold, slow_hot and fast_cold, read at the settled mid-band point). The model is compared at the mid-band setting of the trim search, which reads short runs; read over 50 to 60 ns, the core lies 0.31 to 0.65 GHz above 61 GHz there, with 0.65 to 3.56 MHz of drift between the two halves of the window.

==========  =========  ===========  =========  ===========  ============  ==========
Corner      Model      Core         Error      Model tank   Core tank     Supply
==========  =========  ===========  =========  ===========  ============  ==========
tt          61.453     61.504       0.083 %    0.961        0.856         324.2
slow_cold   61.099     61.389       0.471 %    0.902        0.846         781.8
slow_hot    61.207     61.309       0.166 %    0.756        0.693         137.8
fast_cold   61.761     61.646       0.187 %    1.122        0.990         395.2
==========  =========  ===========  =========  ===========  ============  ==========

Frequencies are in GHz, tank amplitudes in V p-p differential and the supply coefficient in MHz/V. The model's amplitude reads 7 to 13 % above the core's. Away from mid-band the model is not compared with the core. At slow_hot it finds no amplitude balance inside its driven range (0.5 to 1.25 V p-p) for code 1 above 0.7 V and code 2 above 0.5 V of VTUNE, nor for code 3 at any VTUNE, where the extracted core still oscillates, so those tuning curves end there and code 3 has none.

7 Layout
--------

The core (pair, varactors, band bank and tail) is drawn by layout/core.tcl in Magic, with the pair and the varactor pairs mirror-symmetric about the tank axis, and extracted for every core bench. ``signoff run signoff/core.toml`` checks its DRC and LVS and simulates tuning_high on the extracted core alone. The inductor stays a lumped model outside the drawn core, because Magic extracts no inductance. The drawn core is shown below.

.. image:: core_layout.png

The self-test logic goes through the kit's stock OpenROAD flow at 300 MHz (section 8).

8 Verification and faults
-------------------------

Every bench is a plain ngspice deck or a Tcl command bench, run by signoff at the four corners, with eight fixed-seed mismatch samples at tt where a row asks for them. Every core bench loads LOP and LON with the mixer's 25 fF and the divider and detector taps, with TEST low. The lo bench then runs each of its settings again with TEST high, so that AMPOK is read on the core's own LO. The measurement procedures (frequency, amplitude, start-up time, pushing, tone deviation and a record's fundamental) are tested on synthetic records by ``make test``, together with the device walk of the stress bench, the loop-stability reader and the self-test logic's unit testbench.

The self-test logic is checked by the logic bench in Icarus around the model: counts at 59, 61 and 63 GHz for every window against the count expected from the model's frequency, limits at and one past the count in both orders, LIMLO above LIMHI, a dead core whose divider free-runs in band with AMPOK low, a weak core at 0.25 V p-p, a late first divided edge and runt edges, ENABLE falling and rising inside a window, and CLKREF stopping. The same run counts the output bits that are unknown after ENABLE has been low for two reference cycles and after each window size. The flow bench takes the logic through the kit's stock OpenROAD flow (flow/run.sh) to a routed block of about 720 cells on a 182 um square die, with both clocks at 300 MHz, and times the routed block with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners one at a time, with a 5 % early and late derate. Its violation count adds the router's DRC entries, the antenna violations and KLayout's layout rules other than the whole-die density rules, which only the chip's fill can meet.

The planted faults in the following table are patches that signoff applies to a copy. Each must make its row fail.

=============================  ==================================================================  ====================  =========
Fault                          Slip                                                                Row that must fail    Result
=============================  ==================================================================  ====================  =========
fault_open_varactor_finger     one finger of the tuning varactor loses its tap in the layout       LVS (core)            caught
fault_enable_in_gate_line      the charge dummy's drain on the tail's gate line                    startup               caught
fault_pass_without_ampok       PASS computed without AMPOK                                         logic_bench           caught
fault_vfix_from_vdd            the varactor fixed point from a VDD divider                         pushing               not planted
=============================  ==================================================================  ====================  =========

fault_vfix_from_vdd is not planted, because the pushing row already fails without it, so a patched run could not show the fault caught (section 9).

9 Known limitations
-------------------

The rows below are not met in the clean-clone run of .ci/run at commit d747bb1. Each stands in signoff/pending with its best figure and its attempts.

=======================  ====================================================  ===================================================
Row                      Best figure in that run                               Attempts
=======================  ====================================================  ===================================================
pushing                  322.8 to 816.3 MHz/V over the corners (limit 400)     reference held at the filtered centre tap; pair A and inductor for the extracted core; band-trim tail current; the tail on its own rail with 1.2 pF on the centre tap (taken back out)
pushing_mismatch         438.8 to 1076.8 MHz/V over 8 samples (limit 400)      as for pushing
supply_ripple            315.8 to 1073.9 MHz/V over the corners (limit 400)    first circuit; top-fed tail; settled tone run; band-trim tail; the tail's rail (taken back out)
supply_ripple_mismatch   270.2 to 449.3 MHz/V over 8 samples (limit 400)       as for supply_ripple
tail_slope               1.62 to 103 %/V over the corners (limit 5)            centre-tap replica; settled runs; replica sink size; the tail's rail (taken back out)
amplitude_to_fm          68.8 to 901.9 MHz/V over the corners (limit 62)       first circuit; top-fed tail; pair B bias sweep; band-trim tail
lo_buffer_cin_slope      2.57 to 4.33 fF/V a side (limit 0.6)                  44 um sinks in a scratch copy
lo_buffer_pushing        322.5 to 542.9 MHz/V (limit 80)                       as for lo_buffer_cin_slope
stress_hbt               1.83 to 2.61 V over the corners (limit 1.5)           series rppd on the divider sinks; switched detector rail
CI time                  75 min 46 s against the aim of 30 minutes             settled runs kept at 0.25 ps steps; mid-band table in place of the searches
=======================  ====================================================  ===================================================

Static pushing is the difference of two large paths of opposite sign at tt, the tail's VDD pin (-1387 MHz/V) and the LO buffer's VDD (+672 MHz/V), both capacitance that moves with VDD, so the corners and the mismatch samples swing it by hundreds of MHz/V (pushing split, doc/split.rst). At slow_cold the tail's share comes through its current as well, which falls about 105 %/V. The planted fault on the varactor fixed point waits for the pushing row. The phase-noise estimate of -88.4 dBc/Hz at tt takes the pair at its small-signal operating point.
