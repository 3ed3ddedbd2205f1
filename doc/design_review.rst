.. ===========================================================================
.. design_review.rst      Faults found in the plan and how they are covered
.. ===========================================================================

Design review
=============

1 Findings
----------

The plan was reviewed before design work began, by reviewers who had only the specification and the plan. Each finding below is a failing case worked through by hand, with its severity ("blocks" a row as planned, "risks" a row's margin, or "minor"), the fix taken into the plan and the test or run that covers it. The last column gives the state of that coverage in this release.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - EN rises at slow_cold with IREF present. A tail gate switched in its gate line sags by VGS/51 when it joins its filter, recovers over tens of ns, and a short run reads the sagged level as final.
     - blocks startup
     - Enable switch in the tail's source, so the filtered gate never discharges. Final amplitude from a separate settled run.
     - startup bench at four corners; planted fault fault_enable_in_gate_line
     - open since the core was rebuilt: 2.8 ns at tt and 1.9 ns at fast_cold, no 90 % crossing within 12 ns at slow_cold and slow_hot (extracted core); planted fault not built yet
   * - R2
     - Mid-band, VDD plus and minus 20 mV. Inversion-mode varactors on one shared tank-side bias cannot have opposite slopes inside the rails, so pair B cancels nothing.
     - blocks pushing
     - Each pair has its own cap_cmim couplers and rppd bias. Pair A has source-drain on the coupler side and gate at VTUNE, pair B has its gate on the coupler side and source-drain at VFIX.
     - pushing rows; varactors bench; planted fault fault_vfix_from_vdd
     - arrangement built; pushing open (signoff/pending); planted fault not built yet
   * - R3
     - Pushing budget at tt. Each varactor bias path reaches frequency at the full Kvco of about 6.5 GHz/V, and the pair's Ccs is larger than first assumed, so the sum nears 380 MHz/V before corners.
     - risks pushing
     - VCMA, VCMB and VFIX each move less than 4.6 mV per volt of VDD (cascoded IREF copies through rppd). Budget re-derived to 250 MHz/V at tt.
     - varactors bench, row varactor_bias_slope; pushing rows
     - bias slopes met (at most 2.92 mV/V); pushing open
   * - R4
     - lo_swing at 63 GHz. A plain follower with a 2.5 mA sink falls no faster than I/C into about 65 fF and gives at most 0.39 V p-p.
     - blocks lo_swing
     - Push-pull followers, each sink driven from the opposite phase through cap_cmim, 3.5 mA a side, sink drain counted in the load.
     - lo bench at 59, 61 and 63 GHz, four corners
     - open since the core was rebuilt: 3.4 to 587 mV, short at 59 GHz (extracted core)
   * - R5
     - Test mode with a dead core. A static CML first stage free-runs near 60 GHz with no input, so the count falls inside the limits and PASS is high.
     - blocks the screen
     - The peak detector gives AMPOK, and PASS requires VALID, AMPOK and a count within the limits.
     - logic bench dead-core and weak-core cases around the model; divider free-running figure; planted fault fault_pass_without_ampok
     - met: PASS stays low with the model's divider free-running in band at WIN 2, 16 and 1024 and with a 0.25 V p-p core; logic_bench 0 failures; free-running rate 61.5 GHz at tt (stretch row); fault_pass_without_ampok caught by logic_bench (clean-clone run at commit 18cb3ba)
   * - R6
     - Divider at 63 GHz and 0.4 V input, ss with worst-case HBT at 85 C. Transit time is 26 % slower there than at tt, and the planned corners did not bound HBT speed.
     - risks divider, lo_swing, tuning
     - Corners tt, slow_cold, slow_hot and fast_cold; fast and hot at low supply runs once outside CI.
     - every bench at four corners; crossing runs
     - every bench at four corners; crossings run once on the schematic core and recorded in doc/crossings.rst
   * - R7
     - Tuning at tt and the band edges. Each side sees 4 Cbc, so the pair was undercounted by 16 fF, the band shrank to 5.7 GHz and the step exceeded the band less 4 GHz.
     - risks tuning
     - Budget re-derived with large-signal pair capacitance. Band at least 6 GHz, step at most the band less 4 GHz, couplers 4 to 8 times the varactor.
     - tuning bench at four corners; varactors C-V table
     - tuning met at every corner with at least 0.28 GHz at each end; C-V table printed
   * - R8
     - Model at mid-band. The pair's capacitance is about 52 fF small-signal and 31 fF switching, so a model fed small-signal values is 9 % off.
     - risks model_agreement
     - The pair's parameter comes from a driven 61 GHz transient at the operating amplitude.
     - model bench, pair from driven 61 GHz transients at four amplitudes and two tail currents; model_agreement row
     - met: 0.083 to 0.471 % against the settled core at the four corners (clean-clone run at commit ed467b6)
   * - R9
     - Top run with WIN 2. The first window holds start-up and runts, and a 100 ns run can end before VALID.
     - risks macro_corners
     - The logic discards the first window after ENABLE, and the top run lasts until PASS is registered.
     - top bench; selftest testbench; logic bench late-edge, runt, enable and reference-stop cases
     - met: top run to 142 ns reads COUNT and VALID at every corner (count error at most 0.46); the logic drops a window that holds a late CLKDIV release or a reference stop, so PASS now registers one reference cycle after the top run's end and is judged by the logic bench (clean-clone run at commit 18cb3ba)
   * - R10
     - amplitude_drop hot. With a coupling of 0.8 the detector's drop at 85 C is 47 to 51 mV.
     - risks amplitude_drop
     - Detector coupler at least 9 times its input capacitance, drop budgeted at 65 mV at 85 C.
     - ampdet bench at slow_hot
     - open since the core was rebuilt: 42.5 mV at slow_hot, 80 to 97 mV elsewhere (extracted core)
   * - R11
     - TEST low with VDDT at 2.6 V, or VDDT first. CML emitter nodes float to 1.7 to 2.1 V, over the lv limits, and no bench runs that mode.
     - minor
     - A stress bench steps every mode and rail order and prints the largest lv terminal voltage and conducting HBT Vce.
     - stress bench, rows stress_lv and stress_hbt
     - open: 2.44 to 2.61 V at every corner (schematic core before extraction); the violating devices are listed in signoff/pending
   * - R12
     - CI time. The top run costs about 3 ms a step and may end before VALID, and the mismatch and fault runs add up.
     - risks the CI aim
     - Per-bench CPU budgets, the top run's step set by what it measures.
     - CPU times in the README
     - the top runs start first; the clean-clone CI time of the rebuilt core is not measured yet

2 Second review
---------------

A second reading of the plan found three more cases. They are listed in the following table in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - S1
     - Compute logic puts 1 GHz ripple on VDD. The couplers pass it to the coupler-side nodes, where pair A converts it at nearly its full Kvco unless pair B cancels it. The static pushing bench compares settled runs, where the couplers block the change, so it cannot see a missing or reversed pair B.
     - blocks pushing beside logic
     - Own row at every corner and in the mismatch run: 20 mV at 1 GHz on VDD, peak deviation at most 400 MHz/V.
     - ripple bench, rows supply_ripple and supply_ripple_mismatch
     - row built and open (signoff/pending), 2.8 to 5.1 GHz/V
   * - S2
     - Swapping a varactor's terminals reverses its slope term but not its even amplitude term C''A²/8. If both pairs sit at points of equal curvature their amplitude terms add, so amplitude-to-FM is not cancelled.
     - risks pushing
     - Pair B biased where its curvature is opposite to pair A's, size ratio for equal slopes. Own row that changes the tail current alone and reads frequency against amplitude at mid-band.
     - amfm bench, row amplitude_to_fm
     - row built and open (signoff/pending), 3.0 to 7.6 GHz/V
   * - S3
     - A weak core gives 0.25 V p-p at 58 GHz. With a 0.2 V AMPOK threshold AMPOK is high, the divider may free-run at a rate inside the count limits, and PASS rests on a false count.
     - blocks the screen
     - AMPOK threshold between 0.4 V (the divider's minimum input) and 0.6 V (the minimum design swing) at every corner, and a weak-core case.
     - ampok bench, rows ampok_threshold_low, ampok_threshold_high and weak_core; selftest testbench weak-core case
     - superseded by D14; weak-core AMPOK low, testbench weak-core case passes

3 Review of the first circuit
-----------------------------

The first circuit was read at review together with its clean-clone CI run and a split of its pushing paths at tt. The findings are listed in the following table, and each changed the plan before the core was rebuilt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - Static pushing at tt. The nMOS tail at a drain voltage of VDD minus Vbe, with its reference diode at VGS, moved the tail current 34 %/V, which carried about -1100 MHz/V.
     - blocks pushing
     - Top-fed pMOS tail whose reference MR sees the output's own source-drain voltage, because MC and MG copy the centre tap's filtered level onto R.
     - pushing bench, rows pushing and tail_slope
     - open: pushing 250 to 735 MHz/V, tail 3.5 %/V at tt and 106 %/V at slow_cold (extracted core, clean-clone run at commit 9934543); 91 to 423 MHz/V before the band-trim tail
   * - C2
     - 20 mV, 1 GHz tone. The centre tap at VDD put the tone on the tank's common mode, and the couplers passed it to the varactors (5.4 to 7.5 GHz/V).
     - blocks supply_ripple
     - Centre tap fed from the tail, pair emitters on VSS, so the tank's common mode sits at Vbe.
     - ripple bench, rows supply_ripple and centre_tap_ripple
     - open: 843 to 1782 MHz/V, centre tap 37 to 65 mV/V (extracted core, clean-clone run at commit 9934543)
   * - C3
     - Tail current moved alone. 200 fF of tail drain on the emitter node turned amplitude into frequency at 6.8 GHz/V.
     - blocks amplitude_to_fm
     - No emitter node: the emitters go to VSS.
     - amfm bench, row amplitude_to_fm
     - open: 99 to 801 MHz/V against 62 (extracted core, clean-clone run at commit 9934543)
   * - C4
     - The Nx = 1 pair peaked at 3.53 mA against 2.36 mA at peak fT, and its internal base-collector junction reached +0.86 V.
     - risks pushing
     - Pair at Nx = 4 with 6 um cap_cmim cross-coupling, the swing set by the tail current, which each bank bit raises for its switch's loss.
     - stress bench, row stress_pair_vbc
     - met: internal vbc 0.345 to 0.447 V (stress bench, extracted core, clean-clone run at commit 9934543)
   * - C5
     - Top run at tt. Amplitude and frequency drifted for about 40 ns, while the pushing runs were read 1 to 2 ns after their kick.
     - risks pushing
     - The drift was traced to the varactor couplers' bias and the bias lines following the tank's drop in DC level at start-up; pushing, ripple and amfm read settled runs and print their amplitude drift.
     - pushing, ripple and amfm bench logs
     - amplitude drift 0.02 to 0.06 % across the pushing windows (extracted core)
   * - C6
     - Neither the stability of the bias's regulated cascode nor its start-up from a VDD ramp was shown.
     - blocks a check
     - Locked rows loop_stability and bias_powerup with their benches. The tail holds its current without a loop.
     - loops and powerup benches
     - met: 73.7 to 75.7 degrees, power-up error at most 0.001 % at every corner
   * - C7
     - CI took 30 min 41 s to 32 min 52 s, with the top runs started last.
     - risks the CI aim
     - Whole-macro rows locked first; the core benches simulate the extracted core with its parallel fingers merged.
     - CI wall time in the README
     - open: 50 min 35 s on a clean clone at commit 9934543 (signoff/pending)
   * - C8
     - The LO buffer's sinks were driven from the opposite tank node, so each tank side carried 27 fF of buffer, part of it a gate whose capacitance moved with VDD.
     - risks tuning, pushing
     - Sinks driven from the opposite LO output; follower bases coupled through cap_cmim and biased from VDD.
     - lo bench, input capacitance figure
     - open: buffer input 13.7 to 22.3 fF per side (lo bench, extracted core)
   * - C9
     - The leaf sheets were written by generators as rows of unwired devices.
     - minor
     - Every leaf sheet is drawn as a wired circuit with the reason for each size beside its device; the generators and their size tables are removed.
     - reading at review
     - closed: the divider and detector sheets' netlists matched the generated ones device for device before their stress changes
   * - C10
     - VDDT drew 81 to 156 uA in mission mode and 2.7 to 31 uA with EN low; VSNK moved 21 to 146 mV/V.
     - risks the test-rail rows, pushing
     - Detector bases switched off with the test path, the divider's reference held low, the supply bench reads VDDT settled; VSNK a cascoded copy of the reference.
     - supply bench, rows test_rail_mission and test_rail_off
     - met: VDDT 0.06 to 0.41 uA in mission mode and at most 0.001 uA with EN low

4 Review of the revised plan
----------------------------

The revised plan was read once more before the core was rebuilt. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - V1
     - A fixed bank step tunes less at higher codes, and with 22 fF of pair A swing and 7 fF steps no code covered 1.6 GHz of the centre shifts.
     - blocks tuning
     - Pair A widened to 28.8 um behind a 21 um coupler and the bank steps chosen so that every corner has a covering code, judged on the extracted core.
     - tuning bench, rows tuning_low and tuning_high; core configuration
     - met: a covering code at every corner with at least 0.56 GHz at each end (extracted core, clean-clone run at commit 9934543)
   * - V2
     - The output's drain capacitance to its well moves the tail current at 1 GHz, so the tail and centre-tap lines of the ripple budget must come from the drawn output.
     - blocks supply_ripple
     - Tail current ripple and centre-tap ripple printed per volt of the tone.
     - ripple bench, rows tail_ripple and centre_tap_ripple (recorded)
     - recorded: tail 104 to 160 %/V, centre tap 37 to 65 mV/V (extracted core, clean-clone run at commit 9934543)
   * - V3
     - Settled pushing and ripple runs cost about 310 CPU minutes in the plan's form.
     - risks the CI aim
     - Two settled supply runs per corner and sample, read over the last 3 ns of 14 ns; one settled tone run.
     - CI wall time in the README
     - open: the 8-sample settled pushing and ripple runs took 76 CPU minutes in the clean-clone run at commit 9934543
   * - V4
     - The core benches loaded LOP/LON with the mixer only, while the test path taps them in every mode.
     - risks tuning_high
     - Every core bench carries the divider's input stage and the detector, TEST low, VDDT at its corner value; a bench gives the frequency step when TEST toggles and with VDDT at 0 V.
     - taps bench, rows test_toggle_step and vddt_off_step
     - met: 0.011 to 0.035 % when TEST toggles, 0.001 to 0.007 % with VDDT at 0 V (extracted core)
   * - V5
     - An Nx = 2 follower put LOP/LON at 0.10 to 0.18 V at slow_cold.
     - risks lo_swing
     - Followers at Nx = 4, base bias under 10 mV of drop, the sink's trough voltage printed.
     - lo bench, rows lo_swing and sink_trough
     - met: lo_swing 431 to 669 mV, trough 103 to 217 mV (extracted core, clean-clone run at commit 9934543)

5 Review of the rebuilt core
----------------------------

The rebuilt core was read at review together with its clean-clone CI run and a split of its static pushing by supply path at tt. A reviewer who had no part in the plan's revision then read the revision, and a last check of the ripple bench's records followed. The findings of all three are listed in the following table. W1, W2, W3 and W5 replace the fixes of D1's 1 GHz part, D2, D3 and D7, and W4 replaces the budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 14 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - Static pushing at tt with the tail current and amplitude flat. The tail's VDD alone carries -1387 MHz/V, because the output's drain faces its well at VDD on the centre tap, which carries the pair's second harmonic as common mode.
     - blocks pushing
     - The centre tap held low-impedance at 2f0 by capacitance to the pair's emitter ground, and the tail current set again so that the tank stays near 0.9 V p-p at every corner.
     - make split (doc/split.rst), pushing, stress_pair_vbc
     - open: split recorded; one attempt (1.2 pF with the tail's rail, commit db58a1a) took the tail's share at tt to +37 MHz/V but was taken back out, since 2.7 pF and more squegged and stress_pair_vbc reached 0.650 V at fast_cold
   * - D2
     - LO buffer at tt. The port sits at VDD - Vbe, the push-pull sinks run in triode, and the buffer's input capacitance moves with VDD.
     - blocks pushing
     - Replaced by W2.
     - buffer bench, rows lo_buffer_cin_slope and lo_buffer_pushing; make split
     - open: input-capacitance slope 2.57 to 4.33 fF/V a side at the four corners against 0.6 (buffer bench)
   * - D3
     - 1 GHz tone. The charge dummy holds about 4 pF from the tail's filtered gate to VSS.
     - blocks supply_ripple
     - Replaced by W3, and judged by the split after W1.
     - tail_ripple, supply_ripple, startup, fault_enable_in_gate_line
     - open: not built; the split shows the dummy's capacitance to VSS partly cancels the output drain's current
   * - D4
     - Tail at slow_cold. The output is in triode, and the reference's drain sits 33 mV above the filtered centre tap, so the tail moves 106 %/V.
     - blocks tail_slope
     - The reference's drain held at the filtered centre tap within 2 mV over VDD at every corner.
     - tail_slope, loop_stability
     - open: not built; tail_slope 103 %/V at slow_cold (pushing bench, commit 9e2023e), and 173 %/V with the tail's rail of attempt db58a1a
   * - D5
     - Amplitude null at mid-band. Pair B's bias replica gives VCMB - VFIX = 0.346 V at tt against a null near 0.26 V.
     - blocks amplitude_to_fm
     - B's bias replica tracks pair A's threshold at mid-band, placed by the measured null at each corner.
     - amfm bench, row amplitude_to_fm
     - open: not built; 645.5 MHz/V at tt (amfm bench, commit 9e2023e)
   * - D6
     - Divider while ENT rises, and the input stages in mission mode, at 1.83 to 2.61 V collector to emitter.
     - blocks stress_hbt
     - The divider's reference settles before any tail conducts, or the CML chain's rail is switched.
     - stress bench, row stress_hbt
     - open: not built (signoff/pending)
   * - D7
     - CI on a clean clone took 48 min 28 s.
     - risks the 30-minute aim
     - Replaced by W5.
     - ci_time (signoff/pending)
     - open: see W5
   * - D8
     - The trim search reads short unsettled runs, so pushing was read about 0.3 GHz above mid-band.
     - minor
     - The mid-band point is read on settled runs.
     - make midband (benches/midband.table); pushing, ripple, amfm and phasenoise check their settled frequency
     - fixed: settled within 0.2 GHz of 61 GHz at every corner, or the bench stops
   * - D9
     - The crossings were recorded before the test-rail fixes and the band-trim tail, and start-up at ss with best-case passives never reached 90 %.
     - risks startup off the CI corners
     - Crossings run again on the final core and the start-up miss traced.
     - make crossings, doc/crossings.rst
     - open: not rerun, since the core is not final
   * - D10
     - The followers' 480 ohm base bias resistors lie across the tank, and their thermal noise reaches it.
     - minor
     - Counted in the phase-noise estimate; a larger resistor once D2 makes the base current's drop harmless.
     - phasenoise bench
     - counted: the bench's .noise run holds the LO buffer with its resistors; the resistor is not raised yet
   * - D11
     - The ripple bench with no tone read 795 MHz/V at tt, because its line-plus-tone fit read the oscillator's settling as the tone.
     - blocks supply_ripple
     - The tone fit carries quadratic and cubic drift terms, the bench prints a no-tone floor, and the tests hold a settling carrier with a known tone.
     - ripple bench, rows supply_ripple and supply_ripple_floor; measure tests
     - fixed: floors 0.2 to 1.3 MHz/V at the four corners (ripple bench, commit 9e2023e)
   * - D12
     - tail_ripple read 83 uA with no tone.
     - blocks tail_ripple as a gate
     - The tail current's 1 GHz component fitted with drift, with its floor printed.
     - ripple bench, rows tail_ripple and tail_ripple_floor
     - fixed: floors at most 0.1 %/V; tail_ripple 37.3 to 97.8 %/V (commit 9e2023e)
   * - D13
     - Static pushing at slow_cold appeared uncertain by its own order.
     - risks pushing
     - Each pushing run prints its settling error.
     - pushing bench, row pushing_settling
     - fixed: 0.2 to 4.1 MHz/V at the four corners (commit 9e2023e); the quoted drifts were the amplitude's, and the frequency drift is common to both runs
   * - D14
     - Test mode at slow_hot gives 434 to 472 mV p-p, below AMPOK's 449 to 604 mV threshold, so good parts fail.
     - blocks the screen
     - Threshold below 400 mV at every corner.
     - lo_ampok, macro_pass, ampok rows
     - fixed (commit 164be3e)
   * - D15
     - The model bench read the core before its bias lines settled; the model was 1.16 % below the settled core at slow_cold.
     - blocks model_agreement
     - Core read at 50 to 60 ns; wiring driven, pair conducting.
     - model_core_drift
     - fixed (commit ed467b6)
   * - D16
     - Documents named neither the core's netlist nor lo_swing's trim code.
     - risks tuning_high, lo_swing
     - Both documents name the merged netlist and the search's code.
     - no check
     - documented; raw netlist 56.97 to 62.36 GHz, held code 0 405.6 mV (slow_hot, scratch)
   * - W1
     - 1 GHz tone at tt with the filtered gate on VDD. The output's drain injects about 150 %/V of the tail current into the centre tap.
     - blocks supply_ripple
     - The whole tail on its own RC-filtered rail.
     - tail_ripple, supply_ripple, make split
     - open: attempt db58a1a (5 ohm, 250 pF) cut the tail's 1 GHz path at tt from 864 to 11 MHz/V but was taken back out with D1's
   * - W2
     - LO buffer with a replica that holds the sink's current steepens the input-capacitance slope.
     - blocks pushing, supply_ripple
     - The port's conductance and input capacitance against VDD measured first, and the means chosen from that.
     - buffer bench, rows lo_buffer_cin_slope and lo_buffer_pushing
     - measured: port at 0.24 to 0.42 V, sink drain conductance 16 to 19 % lower at VDD + 20 mV than at VDD - 20 mV, slope 2.57 to 4.33 fF/V (buffer bench); the means is not chosen yet
   * - W3
     - Start-up with the filter resistor bypassed returns the charge in 28 to 44 ns.
     - blocks startup
     - The charge dummy kept and disconnected from GT by a series switch a few ns after EN.
     - startup, tail_ripple
     - open: not built
   * - W4
     - The pushing budget left 40 MHz/V for corners, mismatch and extraction.
     - blocks pushing_mismatch
     - Each line budgeted at its worst corner, 270 MHz/V in all.
     - make split, pushing, pushing_mismatch
     - split recorded at tt and slow_cold; at slow_cold TRIM (-249) and bias (+109 MHz/V) are over their lines as well
   * - W5
     - One stepped run per figure would cost 100 to 250 ns.
     - risks the 30-minute aim
     - Two settled runs per figure; the mismatch samples reuse the corner's mid-band setting.
     - ci_time (signoff/pending)
     - built: the benches read the settled mid-band table and the samples skip the search and the no-tone run; CI time in the README
