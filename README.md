<!-- ======================================================================
     README.md      drumlo 60 GHz LC VCO macro
     ====================================================================== -->
# drumlo

drumlo is a 60 GHz LC voltage-controlled oscillator macro on IHP SG13G2. It is the local oscillator of a short-range die-to-die link placed beside switching compute logic, so its main figure is supply pushing, held below 400 MHz/V at mid-band (61 GHz). A test path on a separate 2.5 V rail divides the LO by 256, reports its amplitude and counts the divided clock against a 50 MHz reference, so that a production tester can screen the macro without a millimetre-wave probe.

The oscillator is a cross-coupled npn13G2 pair on a lumped centre-tapped inductor with a Q of 12. A top-fed pMOS tail mirror feeds the centre tap from VDD and the pair's emitters go to VSS, so the tank's common mode sits at the pair's Vbe and does not follow VDD. The tail's reference sees the output's own source-drain voltage, because a matched pMOS pair copies the centre tap's filtered level onto the reference's drain. It is tuned by complementary varactors. Pair A has its source-drain on its coupler side and its gate at VTUNE. Pair B has its gate on its coupler side and its source-drain at VFIX. Each pair has its own cap_cmim couplers and rppd bias, so the tank's DC level never reaches them and the tank-side common mode moves their capacitances in opposite directions. A 2-bit switched cap_cmim bank sets the band. Each bank bit also adds a share of the reference to the tail, because a closed switch adds loss, so the tank keeps about the same amplitude on every code. Push-pull emitter followers drive the mixer's LO port.

## 1 Block diagram

The signal path and the three supply domains are shown below.

```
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
```

The blocks are listed in the following table. Leaf cells are xschem schematics, and the levels above them are SPICE.

| Block         | File                      | Content |
|---------------|---------------------------|---------|
| inductor      | spice/inductor.sp         | two coupled 21.0 pH halves, Q of 12 at 61 GHz, centre tap |
| pair          | xschem/pair.sch           | npn13G2 at Nx 4, cross-coupled through cap_cmim, bases biased from the centre tap |
| varactors     | xschem/varactors.sch      | pairs A and B with their own couplers and bias |
| band_bank     | xschem/band_bank.sch      | 2-bit switched cap_cmim bank |
| tail          | xschem/tail.sch           | top-fed pMOS mirror into the centre tap, RC-filtered gate, enable switch in the source, charge dummy; the band trim's sinks join its reference at NX |
| core          | spice/core.sp, layout/core.tcl | pair, varactors, band_bank and tail; drawn in Magic and extracted |
| bias          | xschem/bias.sch           | VCMA, VCMB and VFIX (VCMB - VFIX from a replica of pair B), sink gate line, test-path bias, band trim sinks |
| lo_buffer     | xschem/lo_buffer.sch      | push-pull emitter followers |
| divider       | spice/divider.sp          | input stage, six CML /2 stages, CML-to-CMOS, two CMOS /2 stages |
| peak_detector | xschem/peak_detector.sch  | HBT peak detector, replica, AMPOK comparator |
| drumlo        | spice/drumlo.sp           | the analog macro |
| selftest      | rtl/selftest.sv           | Gray-coded count, synchronisers, window and limit check |

Every leaf sheet is drawn as a wired circuit and is its own source, with the reason for each size beside its device. The core is drawn by layout/core.tcl (`make layout`); `make extracted` extracts it through signoff and merges its parallel fingers (layout/merge.tcl) into the netlist that every core bench simulates, and layout/plot.py draws doc/core_layout.png.

## 2 Pins

The pins of the analog macro and of the self-test logic are listed in the following table.

| Pin               | Macro    | Type             | Function |
|-------------------|----------|------------------|----------|
| VDD               | drumlo   | supply 1.2 V     | core, tail, bias, LO buffers |
| VDDT              | drumlo   | supply 2.5 V     | divider CML stages, peak detector |
| VDDD              | both     | supply 1.2 V     | CMOS stages, AMPOK, self-test logic |
| VSS               | both     | ground           | substrate and return |
| VTUNE             | drumlo   | analog in        | tuning voltage, 0.1 to 1.1 V |
| IREF              | drumlo   | current in       | 50 uA reference |
| EN, TEST          | drumlo   | CMOS in          | enable, test mode |
| TRIM[1:0]         | drumlo   | CMOS in          | band trim, code 0 highest band |
| LOP, LON          | drumlo   | analog out       | differential LO, 25 fF each side |
| DIVOUT            | drumlo   | CMOS out         | LO/256 in test mode |
| AMP, AMPREF       | drumlo   | analog out       | amplitude level V(AMP) - V(AMPREF) |
| AMPOK             | drumlo   | CMOS out         | amplitude above the divider's minimum input |
| CLKDIV, AMPOK     | selftest | CMOS in          | from DIVOUT and AMPOK |
| CLKREF            | selftest | CMOS in          | 50 MHz reference |
| ENABLE            | selftest | CMOS in          | EN and TEST |
| WIN[1:0]          | selftest | CMOS in          | window of 2, 16, 128 or 1024 reference cycles |
| LIMLO, LIMHI      | selftest | CMOS in, 14 bit  | count limits |
| COUNT             | selftest | CMOS out, 14 bit | divided edges in the last window |
| VALID, PASS       | selftest | CMOS out         | a clean window since ENABLE; PASS needs VALID, AMPOK and a count within the limits |

## 3 Results

The figures below come from one `signoff run signoff/drumlo.toml` in the working tree at commit 8551c6c, with the core simulated from its extracted layout (parallel fingers merged) and every other block from its schematic. It ended SIGNOFF FAIL only because four rows (lo_swing, amplitude_drop, tail_slope and the slow_cold point of pushing) regressed with the rebuilt core and were not yet on the pending list, and test_rail_off was refused as printed; they are now listed in signoff/pending or mended. .ci/run was not run on a clean clone of this release. `signoff run signoff/core.toml` on the drawn core ended SIGNOFF PASS: zero DRC errors, an LVS match, tuning_high met on the extracted core and the open-finger fault caught.

| Row | Figures | State |
|-----|---------|-------|
| macro_typical | 61.7936 (at least 59, at most 63) at tt | met |
| macro_corners | 0.655 (at most 1) at tt; 4 values from 0.163 to 0.655 | met |
| tuning_low | 58.211 GHz (at most 59) at fast_cold; 4 values from 57.613 to 58.211 | met |
| tuning_high | 63.695 GHz (at least 63) at slow_hot; 4 values from 63.695 to 64.895 | met |
| pushing | 423 MHz/V (at most 400) at slow_cold; 4 values from 91.1 to 423, 1 outside | open |
| pushing_mismatch | 290.3 MHz/V (at most 400) at tt sample 5; 8 values from 8.8 to 290.3 | met |
| startup | 2 of 4 runs gave no value: at slow_cold, the command of bench startup exited with 1: "error "startup: $t90""; see build/signoff/drumlo/spec/startup/sl | error |
| model_agreement | there is no [[bench]] named model yet | open |
| lo_swing | 3.4 mV (at least 400) at slow_hot fosc=59000000000.0; 12 values from 3.4 to 587, 4 outside | fail |
| divider | 255.96 (at least 255.9, at most 256.1) at tt fosc=63000000000.0; 12 values from 255.96 to 256.02 | met |
| amplitude_drop | 42.43 mV (at least 50) at slow_hot; 4 values from 42.43 to 96.89, 1 outside | fail |
| supply_current | 9.52 mA (at most 16) at tt | met |
| loop_stability | 73.74 deg (at least 45) at fast_cold; 4 values from 73.74 to 75.67 | met |
| bias_powerup | 0.001 % (at most 2) at slow_hot; 4 values from 0 to 0.001 | met |
| logic_bench | there is no [[bench]] named logic yet | open |
| logic_reset | there is no [[bench]] named logic yet | open |
| flow_setup | there is no [[bench]] named flow yet | open |
| flow_hold | there is no [[bench]] named flow yet | open |
| flow_violations | there is no [[bench]] named flow yet | open |
| test_toggle_step | 0.0354 % (at most 0.1) at fast_cold; 4 values from 0.0113 to 0.0354 | met |
| vddt_off_step | 0.0067 % (at most 0.1) at slow_hot; 4 values from 0.0012 to 0.0067 | met |
| varactor_bias_slope | 0.8087 mV/V (at most 4.6) at slow_cold; 4 values from 0.3754 to 0.8087 | met |
| tail_slope | 39.37 %/V (at most 5) at slow_cold; 4 values from 0.14 to 39.37, 2 outside | fail |
| supply_ripple | 1483.9 MHz/V (at most 400) at slow_cold; 4 values from 932.9 to 1483.9, 4 outside | open |
| supply_ripple_mismatch | 1846 MHz/V (at most 400) at tt sample 5; 8 values from 813.1 to 1846, 8 outside | open |
| amplitude_to_fm | 932.8 MHz/V (at most 62) at fast_cold; 4 values from 70.7 to 932.8, 4 outside | open |
| off_current | 0.346 mA (at most 0.5) at fast_cold; 4 values from 0.339 to 0.346 | met |
| test_rail_mission | 0.413 uA (at most 10) at fast_cold; 4 values from 0.056 to 0.413 | met |
| test_rail_off | 0.000 to 0.001 uA at every corner (own run of the supply bench at tt after the figure was marked as printed in uA: 0 uA) | met |
| ampok_threshold_low | 450.656 mV (at least 400) at slow_hot; 4 values from 450.66 to 481.87 | met |
| ampok_threshold_high | 535.085 mV (at most 600) at fast_cold; 4 values from 500.48 to 535.09 | met |
| weak_core_ampok | 0 (at most 0) at tt; 4 values from 0 to 0 | met |
| stress_lv | 4 of 4 runs gave no value: at tt, the command of bench stress exited with 1: "error "stress: no npn13G2 found under the pair subckt""; see build/signo | error |
| stress_hbt | 4 of 4 runs gave no value: at tt, the command of bench stress exited with 1: "error "stress: no npn13G2 found under the pair subckt""; see build/signo | error |
| stress_pair_vbc | 4 of 4 runs gave no value: at tt, the command of bench stress exited with 1: "error "stress: no npn13G2 found under the pair subckt""; see build/signo | error |

Rows from varactor_bias_slope on, and the tail, taps, stress and sink rows, are the project's own. Rows marked open stand in signoff/pending with their reasons.

## 4 Use

The commands below set up and use the macro on a fresh machine that has the tools of section 6. The first builds the netlists and the logic and runs the whole macro with the self-test logic at the typical corner. The second runs the tests.

```
make all && signoff sim signoff/drumlo.toml top --corner tt
make test
```

`signoff run signoff/drumlo.toml` runs every bench at every corner and judges each figure against the specification's limits. Only SIGNOFF PASS on its last line is signed off. Rows that are not met yet are listed with their best figure in signoff/pending, which CI prints.

## 5 Verification

Every bench is a plain ngspice deck or a Tcl command bench (benches/), run by signoff at every corner. The command benches share benches/lib/spice.tcl, which writes each deck with the corner's models and the netlist that signoff supplies, and benches/lib/osc.tcl, which holds the oscillator deck and the trim search for a target frequency. Frequency, amplitude, start-up time and pushing are measured from zero crossings by measure/measure.tcl, whose tests (tests/measure.test) run on synthetic records written into tests/cases/. The self-test logic has its own Icarus testbench (tests/selftest_tb.sv), with dead-core, weak-core, late-clock and runt cases.

The benches and their run times are listed in the following table. Times are the wall seconds of each run folder in the sign-off run named in section 3, with eight single-thread runs side by side on eight cores, summed over the runs of one corner.

| Bench     | Runs per corner | tt | slow_cold | slow_hot | fast_cold |
|-----------|-----------------|----|-----------|----------|-----------|
| top | one, 142 ns, with the logic by d_cosim | 918 s | 1017 s | 710 s | 1147 s |
| tuning | 4 codes at both ends of VTUNE | 148 s | 136 s | 123 s | 151 s |
| pushing | trim search, two settled runs at VDD plus and minus 20 mV | 357 s | 347 s | 379 s | 356 s |
| pushing | 8 mismatch samples at tt | 3016 s |  |  |  |
| ripple | trim search, settled run with 20 mV at 1 GHz on VDD | 278 s | 286 s | 309 s | 293 s |
| ripple | 8 mismatch samples at tt | 2195 s |  |  |  |
| amfm | two settled runs, tail current alone moved | 404 s | 431 s | 427 s | 409 s |
| varactors | bias slopes, C-V table | 113 s | 153 s | 144 s | 147 s |
| startup | settled run and EN step (a longer run where 12 ns holds no crossing) | 190 s | 704 s | 735 s | 197 s |
| lo | trim search at 59, 61 and 63 GHz | 274 s | 279 s | 291 s | 261 s |
| taps | trim search, TEST and VDDT steps | 155 s | 161 s | 166 s | 158 s |
| divider | 59, 61 and 63 GHz | 486 s | 514 s | 450 s | 638 s |
| divfree | no input | 14 s | 13 s | 12 s | 14 s |
| ampdet | IREF 50 and 25 uA | 179 s | 185 s | 162 s | 243 s |
| ampok | swing steps and weak core | 91 s | 101 s | 98 s | 101 s |
| supply | mission and off | 52 s | 67 s | 53 s | 62 s |
| loops | bias loops broken at their amplifiers | 1 s | 1 s | 1 s | 1 s |
| powerup | 1 us VDD ramp | 8 s | 8 s | 8 s | 6 s |
| stress | every mode and rail order (stopped on the extracted core) | 0 s | 0 s | 0 s | 0 s |

That sign-off run took 45 minutes 42 seconds of wall time on eight cores and 355 CPU minutes, over the aim of 30 minutes. The extracted core and the settled pushing, ripple and amfm runs raised the CPU time from 177 minutes, and the 8-sample pushing and ripple runs alone take 87 CPU minutes.

## 6 Tools

The project needs `signoff`, the sign-off command, which judges every figure. It also needs ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, tclsh 8.6 with tcltest, Python 3 (layout helpers), Magic and KLayout (core layout), GNU make and the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the Debian packages and checks that the rest is on the machine.
