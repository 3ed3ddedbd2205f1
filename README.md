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
| selftest      | rtl/selftest.sv, flow/    | Gray-coded count, synchronisers, window and limit check; closed at 300 MHz through the kit's stock OpenROAD flow |
| drumlo_model  | rtl/drumlo_model.sv       | real-number model: tank resonance over the blocks' capacitance, amplitude from the pair's describing function, DIVOUT, AMP and AMPOK |

Every leaf sheet is drawn as a wired circuit and is its own source, with the reason for each size beside its device. The core is drawn by layout/core.tcl (`make layout`); `make extracted` extracts it through signoff into build/extracted/core.spice and merges its parallel fingers (layout/merge.tcl) into build/extracted/core_merged.spice, and layout/plot.py draws doc/core_layout.png.

Every core bench and both sign-off runs simulate the merged netlist, which keeps Magic's junction areas: each merged device takes the mean of its fingers' areas and perimeters. Magic's raw extraction must not be simulated directly. On a diffusion shared by several fingers it gives the whole area to one finger and zero source area to the rest, and the kit's MOS models read a zero source area as a request to compute default areas and perimeters from the width. That adds junction capacitance on the varactor nodes, so the raw netlist reads the band lower: at slow_hot the tuning bench read 56.968 to 62.357 GHz on it, missing tuning_high (at least 63 GHz), against 57.781 to 63.562 GHz on the merged netlist (scratch run on a copy of commit ac0d74d with the raw netlist in the merged one's place, and the clean-clone run of .ci/run at commit ed467b6). Three merged devices have zero source area on every finger, pair B's two varactors, whose drain and source are both VFIX, and four end dummies of the tail on its ENB node, so default areas apply there too, on those bias nodes and not on the tank.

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
| AMPOK             | drumlo   | CMOS out         | LO swing above the detector's threshold, which lies below the 400 mV LO swing limit |
| CLKDIV, AMPOK     | selftest | CMOS in          | from DIVOUT and AMPOK |
| CLKREF            | selftest | CMOS in          | 50 MHz reference |
| ENABLE            | selftest | CMOS in          | EN and TEST |
| WIN[1:0]          | selftest | CMOS in          | window of 2, 16, 128 or 1024 reference cycles |
| LIMLO, LIMHI      | selftest | CMOS in, 14 bit  | count limits |
| COUNT             | selftest | CMOS out, 14 bit | divided edges in the last window |
| VALID, PASS       | selftest | CMOS out         | a clean window since ENABLE; PASS needs VALID, AMPOK and a count within the limits |

## 3 Results

The figures below come from the clean-clone run of .ci/run at commit ed467b6, with the core simulated from its extracted layout (parallel fingers merged) and every other block from its schematic. `signoff run signoff/drumlo.toml` ended SIGNOFF OPEN: every row that is not met stands in signoff/pending with its reason. `signoff run signoff/core.toml` on the drawn core ended SIGNOFF PASS, with zero DRC errors, an LVS match, tuning_high met on the extracted core and the open-finger fault caught. Both planted faults of drumlo.toml were caught (fault_enable_in_gate_line by startup, fault_pass_without_ampok by logic_bench). model_agreement compares the model with the extracted core read after it has settled, and the logic and flow rows come from Icarus and the OpenROAD flow. The datasheet (doc/datasheet.rst) gives the same run's figures with minimum, typical and maximum.

| Row | Figures | State |
|-----|---------|-------|
| macro_typical | 62.1914 (at least 59, at most 63) at tt | met |
| macro_corners | 0.456 (at most 1) at slow_hot; 4 values from 0.067 to 0.456 | met |
| tuning_low | 58.399 GHz (at most 59) at tt; 4 values from 57.781 to 58.399 | met |
| tuning_high | 63.562 GHz (at least 63) at slow_hot; 4 values from 63.562 to 64.618 | met |
| pushing | 816.3 MHz/V (at most 400) at slow_cold; 4 values from 322.8 to 816.3, 2 outside | open |
| pushing_mismatch | 1076.8 MHz/V (at most 400) at tt sample 1; 8 values from 438.8 to 1076.8, 8 outside | open |
| startup | 4.563 ns (at most 20) at slow_hot; 4 values from 1.847 to 4.563 | met |
| model_agreement | 0.471 % (at most 1) at slow_cold; 4 values from 0.083 to 0.471 | met |
| lo_swing | 431 mV (at least 400) at slow_hot fosc=59000000000.0; 12 values from 431 to 669.2 | met |
| divider | 255.987 (at least 255.9, at most 256.1) at slow_cold fosc=59000000000.0; 12 values from 255.99 to 256.01 | met |
| amplitude_drop | 56.05 mV (at least 50) at slow_hot; 4 values from 56.05 to 85.47 | met |
| supply_current | 9.727 mA (at most 16) at tt | met |
| phase_noise | -88.38 dBc/Hz (at most -85) at tt | stretch |
| loop_stability | 73.74 deg (at least 45) at fast_cold; 4 values from 73.74 to 75.67 | met |
| bias_powerup | 0.001 % (at most 2) at slow_cold; 4 values from 0 to 0.001 | met |
| logic_bench | 0 (at most 0) at tt | met |
| logic_reset | 0 (at most 0) at tt | met |
| flow_setup | 0.228 ns (at least 0) at tt | met |
| flow_hold | 0.1073 ns (at least 0) at tt | met |
| flow_violations | 0 (at most 0) at tt | met |
| macro_pass | 1 (at least 1) at tt; 4 values from 1 to 1 | met |
| sink_trough | 191.2 mV (no limit) at tt fosc=59000000000.0; 12 values from 103.2 to 216.8 | stretch |
| lo_ampok | 1 (at least 1) at tt fosc=59000000000.0; 12 values from 1 to 1 | met |
| test_toggle_step | 0.0341 % (at most 0.1) at fast_cold; 4 values from 0.0036 to 0.0341 | met |
| vddt_off_step | 0.0032 % (at most 0.1) at slow_cold; 4 values from 0.0016 to 0.0032 | met |
| varactor_bias_slope | 0.8087 mV/V (at most 4.6) at slow_cold; 4 values from 0.3754 to 0.8087 | met |
| tail_slope | 103 %/V (at most 5) at slow_cold; 4 values from 1.62 to 103, 2 outside | open |
| pushing_settling | 4.1 MHz/V (at most 40) at slow_hot; 4 values from 0.2 to 4.1 | met |
| tail_ripple | 97.8 %/V (at most 15) at slow_cold; 4 values from 37.3 to 97.8, 4 outside | stretch, missed |
| tail_ripple_floor | 0.1 %/V (at most 1.5) at tt; 4 values from 0 to 0.1 | stretch |
| centre_tap_ripple | 61.8 mV/V (at most 30) at slow_hot; 4 values from 32.1 to 61.8, 4 outside | stretch, missed |
| centre_tap_ripple_floor | 0 mV/V (at most 3) at tt; 4 values from 0 to 0 | stretch |
| supply_ripple | 1073.9 MHz/V (at most 400) at slow_cold; 4 values from 315.8 to 1073.9, 3 outside | open |
| supply_ripple_floor | 0.5 MHz/V (at most 40) at tt; 4 values from 0.2 to 0.5 | met |
| supply_ripple_mismatch | 449.3 MHz/V (at most 400) at tt sample 7; 8 values from 270.2 to 449.3, 1 outside | open |
| amplitude_to_fm | 901.9 MHz/V (at most 62) at fast_cold; 4 values from 68.8 to 901.9, 4 outside | open |
| lo_buffer_cin_slope | 4.328 fF/V (at most 0.6) at slow_cold; 4 values from 2.571 to 4.328, 4 outside | open |
| lo_buffer_pushing | 542.9 MHz/V (at most 80) at slow_cold; 4 values from 322.5 to 542.9, 4 outside | open |
| off_current | 0.346 mA (at most 0.5) at fast_cold; 4 values from 0.339 to 0.346 | met |
| test_rail_mission | 0.394 uA (at most 10) at slow_cold; 4 values from 0.224 to 0.394 | met |
| test_rail_off | 0.335 uA (at most 10) at fast_cold; 4 values from 0.232 to 0.335 | met |
| divider_free_run | 61.5049 GHz (no limit) at tt; 4 values from 48.759 to 78.113 | stretch |
| ampok_threshold_low | 312.654 mV (at least 300) at slow_cold fosc=59000000000.0; 12 values from 312.65 to 336.85 | met |
| ampok_threshold_high | 356.609 mV (at most 400) at slow_hot fosc=63000000000.0; 12 values from 333.39 to 356.61 | met |
| weak_core_ampok | 0 (at most 0) at tt fosc=59000000000.0; 12 values from 0 to 0 | met |
| stress_lv | 1.4774 V (at most 1.5) at fast_cold; 4 values from 1.3485 to 1.4774 | met |
| stress_hbt | 2.6112 V (at most 1.5) at tt; 4 values from 1.8269 to 2.6112, 4 outside | open |
| stress_pair_vbc | 0.4472 V (at most 0.5) at fast_cold; 4 values from 0.3454 to 0.4472 | met |
| model_core_drift | 0.0058 % (at most 0.02) at slow_cold; 4 values from 0.001 to 0.0058 | met |

Rows from macro_pass on are the project's own. The pushing, ripple and amfm rows are read at the settled mid-band point of benches/midband.table. lo_swing is read at the trim code that the trim search picks for each frequency, the code whose frequency at VTUNE 0.6 V is nearest the target, so it does not hold a code over the band. At slow_hot the search picks code 1 at 59 GHz, where the lowest figure (431 mV) lies, and code 0 at 61 and 63 GHz (lo bench, clean-clone run of .ci/run at commit ac0d74d), while code 0 alone covers 59 to 63 GHz there (tuning bench, same run). With code 0 held, the swing at 59 GHz and slow_hot is read by no row: a scratch run of the lo bench on a copy of commit ac0d74d, its trim search cut to code 0, read 405.6 mV at VTUNE 0.718 V, 5.6 mV above the limit. Rows marked open stand in signoff/pending with their reasons.

## 4 Use

The commands below set up and use the macro on a fresh machine that has the tools of section 6. The first builds the netlists and the logic and runs the whole macro with the self-test logic at the typical corner. The second runs the tests.

```
make all && signoff sim signoff/drumlo.toml top --corner tt
make test
```

`signoff run signoff/drumlo.toml` runs every bench at every corner and judges each figure against the specification's limits. Only SIGNOFF PASS on its last line is signed off. Rows that are not met yet are listed with their best figure in signoff/pending, which CI prints.

## 5 Verification

Every bench is a plain ngspice deck or a Tcl command bench (benches/), run by signoff at every corner. The command benches share benches/lib/spice.tcl, which writes each deck with the corner's models and the netlist that signoff supplies, and benches/lib/osc.tcl, which holds the oscillator deck and the trim search for a target frequency. The mid-band setting of each corner (trim code and VTUNE for 61 GHz on a settled run) is kept in benches/midband.table, written by `make midband` outside CI. The pushing, ripple, amfm and phasenoise benches read it, also in the mismatch samples, and stop when their settled run lies more than 0.2 GHz from 61 GHz at a corner (0.8 GHz in a sample), so the table is made again after any change to the core. `make split`, also outside CI, splits static pushing and the 1 GHz tone by supply path (the tail's VDD, the LO buffer's VDD, the TRIM lines, the bias block with IREF, and EN) at tt and slow_cold, holding or toning one path at a time in copies of the pushing and ripple decks, and its tables are recorded in doc/split.rst with the commit that made them. The buffer bench drives the LO buffer at 61 GHz and the tank's settled amplitude at VDD 20 mV either side, and prints its input capacitance slope a side and the pushing share that the slope implies. Frequency, amplitude, start-up time and pushing are measured from zero crossings by measure/measure.tcl, whose tests (tests/measure.test) run on synthetic records written into tests/cases/. The self-test logic has a unit testbench (tests/selftest_tb.sv, run by `make test`) and the logic bench (benches/logic.tcl), which runs it in Icarus around the real-number model of the macro (rtl/drumlo_model.sv) with counts at 59, 61 and 63 GHz for every window, limit, dead-core, weak-core, late-edge, runt, enable and reference-stop cases.

The benches and their run times are listed in the following table. Times are the wall seconds of each run folder in the sign-off run named in section 3, with eight single-thread runs side by side on eight cores, summed over the runs of one corner.

| Bench     | Runs per corner | tt | slow_cold | slow_hot | fast_cold |
|-----------|-----------------|----|-----------|----------|-----------|
| top | one, 162 ns, with the logic by d_cosim | 1601 s | 1721 s | 1418 s | 2075 s |
| tuning | 4 codes at both ends of VTUNE | 195 s | 190 s | 194 s | 212 s |
| pushing | two settled runs at VDD plus and minus 20 mV at the table's mid-band setting | 343 s | 337 s | 361 s | 363 s |
| pushing | 8 mismatch samples at tt | 2658 s |  |  |  |
| ripple | settled runs with and without 20 mV at 1 GHz on VDD | 423 s | 429 s | 434 s | 429 s |
| ripple | 8 mismatch samples at tt, tone run only | 1561 s |  |  |  |
| amfm | two settled runs, tail current alone moved | 337 s | 354 s | 356 s | 361 s |
| buffer | settled tank run, LO buffer driven at both supplies | 214 s | 229 s | 238 s | 230 s |
| varactors | trim search, bias slopes, C-V table | 117 s | 156 s | 165 s | 172 s |
| model | trim search, block runs, driven wiring runs, model in Icarus, 60 ns core run | 943 s | 952 s | 994 s | 1022 s |
| startup | settled run and EN step (a 24 ns run where 12 ns holds no crossing) | 206 s | 201 s | 224 s | 233 s |
| lo | trim search at 59, 61 and 63 GHz, then a test-mode run | 542 s | 557 s | 548 s | 554 s |
| taps | trim search, TEST and VDDT steps | 164 s | 172 s | 196 s | 199 s |
| divider | 59, 61 and 63 GHz | 518 s | 601 s | 568 s | 723 s |
| divfree | no input | 19 s | 16 s | 18 s | 19 s |
| ampdet | IREF 50 and 25 uA | 233 s | 264 s | 194 s | 267 s |
| ampok | swing steps and weak core at 59, 61 and 63 GHz | 303 s | 323 s | 331 s | 343 s |
| supply | mission and off | 75 s | 65 s | 70 s | 72 s |
| loops | bias loops broken at their amplifiers | 1 s | 1 s | 1 s | 1 s |
| powerup | 1 us VDD ramp | 8 s | 8 s | 12 s | 10 s |
| stress | every mode and rail order | 117 s | 105 s | 116 s | 139 s |
| phasenoise | settled run at the table's setting, .noise | 157 s |  |  |  |
| logic | Icarus, logic around the model | 6 s |  |  |  |
| flow | OpenROAD flow and OpenSTA at two corners | 114 s |  |  |  |

The whole of .ci/run on the clean clone took 76 minutes 38 seconds of wall time on eight cores, over the aim of 30 minutes. Its drumlo benches took about 523 CPU minutes, its spec check 64 minutes of wall time and the two planted faults another 8.4 minutes. The top run at fast_cold (35 minutes) starts first, and the 8-sample settled pushing and ripple runs take 70 CPU minutes. Against the run at commit d747bb1 (75 minutes 46 seconds, 494 CPU minutes) the model bench reads the extracted core over a 60 ns run in place of 6 ns and drives the wiring runs, about 42 CPU minutes more over the four corners. The top run's time step is bound by ngspice's truncation-error control, not by its 1 ps ceiling: 12 ns of the top deck at tt took 88.0 s at 1 ps and 90.6 s at 2 ps.

The model bench (benches/model.tcl) writes the model's parameters at each corner from block runs (the inductor, the pair, the varactors, the bank, the LO buffer with its loads, the operating point, the wiring of the extraction driven with the pair conducting) and compares the model with the extracted core at mid-band, read over 50 to 60 ns of a 60 ns run, after its bias lines have settled. The phasenoise bench estimates the phase noise from `.noise` and Leeson's equation, since ngspice has no periodic noise analysis. The flow bench runs flow/run.sh, which takes the self-test logic through the kit's stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) to a routed block, and times the routed result with OpenSTA at the slow and fast corners with a 5 % derate at 300 MHz on both clocks. The datasheet is doc/datasheet.rst, and doc/plots.py makes its plots and its characteristics table from a sign-off run folder.

## 6 Tools

The project needs `signoff`, the sign-off command, which judges every figure; only SIGNOFF PASS on its last line is signed off. It also needs ngspice 45 with XSPICE d_cosim, xschem, Icarus Verilog, tclsh 8.6 with tcltest, Python 3 (layout helpers), Magic and KLayout (core layout), OpenROAD, Yosys and the OpenROAD flow scripts in $FLOW_HOME (self-test logic), GNU time, GNU make and the IHP SG13G2 kit under $PDK_ROOT. .ci/run installs the Debian packages and checks that the rest is on the machine. The machine has neither gnuplot nor matplotlib, so doc/plots.py, which is not part of CI, needs `pip install matplotlib` first.
