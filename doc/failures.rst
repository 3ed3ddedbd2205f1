.. ===========================================================================
.. failures.rst      Design failures and their fixes
.. ===========================================================================

Design failures
===============

1 Core and tank
---------------

Each failure met in the VDD domain is listed with its cause and fix.

1. Follower sinks in triode.
   VSNK sat too high for the sinks' size, so the LO buffer sinks ran in triode and the follower current fell at the trough. The sinks were widened and their gate line taken from a diode.

2. Frequency low after the sink change.
   The wider sinks added drain capacitance at the LO port and pulled the tt frequency at code 0 and 0.6 V down to 58.3 GHz. The sinks were set to 16 um, the pair's wire load estimate cut to 4 fF and varactor A cut to 14 um.

3. No covering code at the slow corners.
   The bank stepped only 0.15 to 0.5 GHz a code and every band was about 4.6 GHz wide, so no code covered 59 to 63 GHz at slow_cold or slow_hot. The bank's switch nodes sat at VBANK, which left the switches resistive (on-state Q about 2), the pair was Nx 2, and varactor A had a ratio of 1.8. The switch nodes now go to VSS through rppd, the switches are wider, the pair is Nx 1, and varactor A has L = 0.25 um. The bands are about 6 GHz wide with about 1 GHz steps, and every corner keeps at least 0.5 GHz at each end (tuning bench).

4. Tail current sag at enable.
   With the switch in the tail's source the filter stays charged, but as EN rises the tail units draw their channel and depletion charge from the filter capacitor. NBIAS fell 57 mV, the tail started 27 % low and t90 was 30.6 ns at tt. A charge dummy of 25 tail units, gate on NBIAS and source-drain on EN, returns that charge as EN rises, and t90 is 0.5 to 2.4 ns at every corner (startup bench).

5. Followers on in off mode.
   VSNK was not gated, so the LO followers drew 3.8 mA with EN low. An EN inverter and a clamp on VSNK turn them off, and the off current is 0.30 to 0.35 mA. A series switch in the sink diode branch was tried first and dropped the mission current by 0.36 mA, so it was removed.

6. Slow VSNK after enable.
   A 20 um decoupling capacitor on VSNK took about 4 ns to charge, and the unbiased followers loaded the tank meanwhile. The capacitor is now 3 um.

7. Bias voltages move with VDD.
   VCMA and VFIX moved about 72 mV/V and VCMB about 220 mV/V at tt, against 4.6 mV/V. The p cascode gate line collapsed to about 0.02 V because its diode could not carry its current, and the n cascode gate was fed from VDD through a resistor. The bias now has a cascoded p reference whose cascode matches the outputs, a p cascode gate from a quarter-current diode, and an n copy held by a regulated cascode with a start-up circuit. The worst slope is 2.9 mV/V (varactors bench). Single-finger p devices of 32 um and more showed a VSG 0.1 to 0.2 V higher in the kit's model and left the n stack in triode at slow_cold, so wide devices are split into fingers of about 8 um.

8. No cancellation of supply ripple and amplitude.
   The complementary varactors do not cancel at any corner. Cancelling pair A's slope at mid-band needs pair B 1.5 to 2.5 times larger, and the tank has no capacitance left for it, mainly because the LO buffer loads each side with about 27 fF small-signal against 12 fF in the budget. VCMB - VFIX is a fixed IR drop that does not track threshold, so B sits on its flat part at slow_cold. Doubling B cut the net slope from -64 to -10 fF/V but left the ripple figure at 2.8 GHz/V and moved every band down 2.5 GHz, so it was not kept. The tail's current-dependent pair capacitance gives 2.8 to 7.7 GHz/V of amplitude-to-FM. Open (signoff/pending).

2 Test path
-----------

Each failure met in the VDDT domain is listed with its cause and fix.

1. Divider reference starved.
   The reference node sat at 2.0 V, which left the hv pMOS copy in triode, so the CML tails ran at 0.68 mA at tt and 0.44 mA at slow_hot. At slow_hot every stage sat on its balanced point and a disturbance decayed within 0.5 ns. The reference mirror was widened 4 times and its helper 5 times.

2. First stage unlocked at 63 GHz and slow_hot.
   With full reference current stage 1 still toggled at 21.4 GHz, pulled towards its own free-running rate. A 5 um coupler with an Nx 2 follower raised the clock swing to 0.23 V but did not lock it, and lighter loads locked stage 1 but starved stage 2. A tail of Nx 6 at 1.5 mA with 190 ohm loads divides at every stage (divider bench).

3. HBT self-heating stall.
   Any .ic on a latch node made the operating point fail with a NaN in the temperature limiting function and then 'timestep too small'. The benches set no .ic, start from the operating point with every HBT biased, and start the free-running case with a small differential step through the couplers.

4. AMP and AMPREF slow to settle.
   The 50 uA nMOS followers into 10 pF had a time constant of about 55 ns. An hv nMOS follower at 0.5 mA lost 21 % of the level to body effect, and an npn follower with a 10 um hv cascode saturated at slow_hot. An npn follower with a 60 um hv cascode settles within 8 ns with a gain of 0.99.

5. AMPOK threshold off at slow_hot.
   With a constant current through an rppd the threshold reached 553 to 603 mV at slow_hot, because the resistor spreads over corners and the detector's output falls with temperature. The threshold current is now Vbe over an rppd, which cancels the resistor spread, and every corner lies between 451 and 536 mV (ampok bench).

6. Amplitude drop short at slow_hot.
   The drop was 45.9 mV at slow_hot. A larger detector coupler (150 fF) raised it to 50.8 mV. A larger detector current did not help.

7. Divider starved in the whole macro at slow_hot.
   The divider bench fed IBDIV from a bench source, but in the top run the bias block's hv sink gave only 55 uA at slow_hot against 100 uA, because the narrow hv diode held its gate near 0.95 V and left the p unit above it in triode. COUNT read 0 at slow_hot. The hv diode and sinks are 6 times wider and the p unit is full size, which gives 100 uA at slow_hot and 112 uA at tt, and the count is right at slow_hot (top bench).

8. Reference HBT over 1.5 V.
   QREF saw 1.77 to 1.99 V collector to emitter. A 3 kohm rppd in its collector brings it to 0.99 to 1.13 V.

9. Test-path devices over 1.5 V in steady states.
   On the extracted core at tt the stress bench read 1.761 V on sg13_lv devices and 2.604 V on conducting npn13G2. The miss was split in scratch copies with the divider, the detector or both replaced by their input and bias loads, as the following table gives.

   ===================  ===========  ============
   Held ideal           lv (V)       HBT Vce (V)
   ===================  ===========  ============
   nothing              1.761        2.604
   divider              1.671        2.601
   detector             1.761        2.604
   divider, detector    1.414        0.998
   ===================  ===========  ============

   The core, bias and LO buffer alone stay within 1.5 V. In test mode with VDDT at 2.6 V, QREFS sat at 2.47 V and the follower sinks at 1.62 to 1.64 V, because each took the whole level of its node. When VDDT fell in 1 us with VDD up, the hv mirror drains pulled NA and NB in the level converters to -0.64 V, which put 1.67 to 1.76 V from gate to drain across MNO and MNP. Rppd resistors in series with QREFS (5.6 kohm) and with the follower sinks (560 ohm at the input, 1 kohm in each stage) hold them near 1.1 V, and 200 kohm shunts keep NA and NB near VSS. The lv figure is then 1.414 V at tt and every operating point of the bench is clean.

10. NAND stack node below VSS.
    At fast_cold, ENT falling while MNMA was off pulled NM in the CMOS divider to -0.26 V through the gate capacitance of MNMB, so MNMA saw 1.52 V from drain to source. 9 fF on NM and on NS hold the nodes, and the worst lv reading at fast_cold is 1.477 V, on MNA of the bias block's ENT gate, a stack of the same form.

11. Detector rectifiers across VDDT.
    The rectifiers and their replicas had their collectors on VDDT while DET and REP were held at 0 V with ENT low. They took 2.6 V while they charged the hold capacitors after ENT rose, and in mission mode the LO at their bases drove more than 1 uA through their junction capacitance with 2.5 V across them. Their collectors now hang on VBT, the switched top of RVB, with 600 fF on it, so VBT rises with the hold capacitors and is at 0 V with ENT low. MVBOFF pulls VBT itself low and is 4 times wider, because IBPD keeps sinking for 0.45 ns and more after ENT falls at tt, and a VBT held only through RVB stayed at 1.57 V while DET was already at 0 V. With these changes no detector device reads above 1.5 V in the stress bench at tt, slow_cold and slow_hot. At fast_cold MVBS, still driven by IBPD after ENT falls, holds VBT near 2.4 V against MVBOFF while MDOFF has already taken DET to 0 V, and the rectifiers read 2.40 V. A scratch copy with MDOFF and MROFF at 0.5 by 8 um read the same, so the fix must stop IBPD with ENT. Open (signoff/pending).

12. Divider turn-on and mission-mode stress.
    The divider's HBTs still read 1.95 to 2.61 V over the four corners (2.61 V at tt). Its reference needs more than 1.5 ns to come up after ENT rises (VBN at 0.48 V after 1.45 ns), and while VBN rises the sinks and tails carry 1 to 60 uA with their collectors still near VDDT, because the latches carry no current yet (CK nodes at 2.4 V, MT at 2.35 V). In mission mode the input follower sinks and the first stage's tails carry more than 1 uA of junction displacement current from the LO with 2.18 and 1.85 V across them. Series resistors cannot help here, since the current is small. The chain's nodes must follow its currents, for example through a switched VDDT rail for the CML stages driven from ENT through a level shifter, so that every node starts from 0 V with its current. Open (signoff/pending).

13. AMPOK low on a good core at slow_hot.
    The threshold had been placed between 0.4 and 0.6 V of LO p-p, and with 20 mV steps the ampok bench put it between 449 and 604 mV over the corners, while in test mode the core gave 433.7 to 471.5 mV p-p at slow_hot across the band. AMPOK therefore stayed low there (comparator input 7.9 and 6.1 mV below and 1.0 mV above its switching point at 59, 61 and 63 GHz, lo bench), and the whole macro read PASS low at slow_hot with COUNT right and VALID high (top bench), both on the benches of commit eaeaa79. No row compared the threshold with the core's own LO, and the top run ended one reference edge before PASS was registered. Split at the comparator's input in scratch copies of the ampok runs, the detector's level DET - REP, interpolated at 340 mV p-p, was 36.7 to 45.7 mV over the corners and the shift that the Vbe/RX current sets across RT was 63.8 to 73.6 mV, with the comparator switching about 3 mV above zero difference. The shift is 1.59 to 1.73 times the level at every corner, so the threshold moves alike at every corner when RT is scaled. RT is now 1.37 kohm (l = 2.45 um, 0.555 of before), which puts the threshold between 313 and 357 mV at every corner and at 59, 61 and 63 GHz (ampok bench). In test mode AMPOK holds high with 20.0 to 69.2 mV of comparator margin at every corner and band point (lo bench), the weak core's 0.25 V leaves it low, and the whole macro at slow_hot reads PASS high (top bench).

3 Logic and benches
-------------------

Each failure met in the self-test logic and the benches is listed with its cause and fix.

1. Self-test first window.
   The first count after ENABLE held start-up and could be short. The first window is discarded, and VALID rises only after a clean window.

2. Unknown count in d_cosim.
   The CLKDIV-domain reset was released by ENABLE directly, which left the Gray counter unknown in Icarus. The reset is released from the CLKREF domain.

3. Logic unknown when EN rises before the first reference edge.
   A Verilog flop with an asynchronous clear acts only on an edge, so a run that starts with ENABLE low and raises it before any CLKREF edge never clears the logic, and every output stayed unknown. The top bench runs the reference before EN rises, as a tester does.

4. Trim search stopped just short.
   The secant search checked its tolerance only before each step, so a last step that landed within it was still reported as a miss (lo bench at slow_hot, 63 GHz). The search checks once more after its last step.

5. d_cosim arguments.
   sim_args must name the compiled .vvp file with its extension, and ngspice lowercases a path written in the deck, so the benches name it through $ROOT.

6. Stress bench on the flat core.
   The bench looked for the pair's HBTs under a pair subckt, which the merged extraction does not have, so it stopped on the extracted core. It now finds them by connection (npn13G2 in the core with its collector on P or N and its emitter on VSS) and stops when either side has none.

7. Stress bench operating point at slow_cold.
   IREF came from an ideal current source, and the operating point with VDDT at 0 V reported a singular matrix at IREF at slow_cold. IREF now has the tester source's 10 Mohm, as in the other benches.

8. Settling read as a supply tone.
   The ripple bench fitted the crossing times to a line and the tone over 3.5 tone periods, while the oscillator was still settling after start-up. The fit read the drift as the tone, 795 MHz/V at tt with no tone at all (drumlo design review, Measurements checked after the second review). The tail and centre-tap figures were the peak-to-peak of a filtered waveform over one tone period, and the tail read 83 uA without a tone. The tone fit now carries quadratic and cubic terms in the crossing index, the tail current and the centre tap are fitted to a cubic in time plus the tone (measure::drifting_fundamental), and the bench runs the same deck without the tone at each corner and prints each floor. The results at tt are given in the following table, before from the clean-clone run at commit 18cb3ba (search point) and after from the ripple bench at commit 9e2023e (mid-band table).

   ==================  ===============  ============  =============
   Figure              Before           After         No-tone floor
   ==================  ===============  ============  =============
   supply_ripple       1006 MHz/V       315.8 MHz/V   0.7 MHz/V
   tail_ripple         121.5 %/V        57.6 %/V      0.1 %/V
   centre_tap_ripple   50.5 mV/V        47.1 mV/V     0.0 mV/V
   ==================  ===============  ============  =============

   At slow_cold, slow_hot and fast_cold supply_ripple read 1074.3, 555.9 and 645.4 MHz/V, tail_ripple 97.8, 97.1 and 37.3 %/V and centre_tap_ripple 32.1, 61.8 and 54.0 mV/V, with frequency floors of 0.2 to 1.3 MHz/V (the benches of commit 9e2023e), against 1782, 843 and 1219 MHz/V before. Two mismatch samples at tt read 269.8 and 298.5 MHz/V. On a synthetic carrier that settles by 30 MHz while an 8 MHz tone runs, the old fit read 12.7 MHz and 4.7 MHz without the tone, and the new fit reads 8.07 and 0.07 MHz (tests/measure.test).

9. Search point below mid-band.
   Every mid-band bench searched VTUNE on 1.5 ns runs, which read about 0.3 GHz below a settled run at the same VTUNE, so pushing was read at 61.3 GHz at tt. make midband now finds each corner's code and VTUNE on settled runs (benches/midband.tcl) and writes benches/midband.table, which the pushing, ripple, amfm and phasenoise benches read at their corner and in every mismatch sample. Each bench stops when its settled run lies more than 0.2 GHz from 61 GHz at a corner, or 0.8 GHz in a mismatch sample, where mismatch alone moved it by -0.17 to +0.45 GHz over the 8 samples at tt. At commit 9e2023e the settled pushing runs read 60.9985 GHz at tt and 61.0003 GHz at slow_cold, and the pushing figure was 716.6 MHz/V at tt and 816.2 MHz/V at slow_cold, against 735.2 and 498 MHz/V at the search point (clean-clone run at commit 18cb3ba). The 8 mismatch samples at tt read 438.9 to 1077 MHz/V at their corner's setting, with settling errors of 0.8 to 7.6 MHz/V.

10. Amplitude drift read as frequency drift.
    The pushing bench printed each run's tank amplitude drift in percent, so the slow_cold runs' -0.01 % and +0.06 % (43 MHz apart if read as frequency) were amplitude drifts. The bench now prints both and the settling error, the difference of the two runs' frequency drift (second half of the window against the first) per volt of the step. At commit 9e2023e both runs drifted by +23.4 MHz at tt and by +18.8 and +18.7 MHz at slow_cold, so the settling error was 0.2 and 3.2 MHz/V, and the 14 ns runs were kept. At slow_hot and fast_cold it was 4.1 and 3.3 MHz/V, with pushing at 322.8 and 331.6 MHz/V (the benches of commit 9e2023e).

11. Singular matrix in the lo bench's input-capacitance run.
    Once RT was cut (section 2, item 13), Newton's first attempt at the operating point of the input-capacitance run met a singular matrix at the divider's reference node at slow_hot and 59 GHz. Gmin stepping then solved it and gave the same 21.6 fF as before, but the bench stops on the warning. The run now starts with gmin stepping (noopiter), as the stress and model benches do.

4 Rebuilt core
--------------

Each failure met while the core was rebuilt around the top-fed tail is listed with its cause and fix. The path splits were run in scratch copies at tt on the schematic core, outside the product, with one path's supply held at 1.2 V while the others moved by plus and minus 20 mV, each run read over the same window after it had settled.

1. Tail current against VDD.
   A plain pMOS mirror at the centre tap moved 30 to 45 %/V, because its reference sat at a different source-drain voltage and its l = 0.5 um nMOS sink moved 38 %/V with its drain. MC and MG now copy the centre tap's filtered level onto the reference's drain, the sink is cascoded by MNC, and MS and MSR share one finger width. The tail moved 2 to 3 %/V in a DC sweep and -3 %/V in two settled oscillating runs at 1.18 and 1.22 V.

2. Path split of static pushing on the new core.
   With the tail, the bias, the trim lines and the LO buffer each moved alone, the tail gave -2.5 MHz/V, the bias +52 MHz/V, the trim lines -32 MHz/V and the LO buffer +1437 MHz/V. The buffer's share splits into +345 MHz/V from its collectors (the followers' base-collector voltage) and about +1450 MHz/V from the emitter level, which moves the push-pull sinks' drain junctions with VDD: the share was +912 MHz/V with 15 um sinks and +3350 MHz/V with 80 um sinks of 0.35 um length. The buffer is the open path of the pushing row; its sinks must keep a drain level that does not follow VDD, or the tank must see less of them.

3. Stepped supply plateaus read the tail gate's lag.
   The charge dummy on GT (25 units, well on ENB) holds about 3 pF from GT to VSS while EN is high, so GT followed a supply step only partly and recovered with a time constant of 20 to 40 ns, and 7 ns plateaus read the tail 7 % apart for 40 mV. Pushing is read from two settled runs at the two supplies instead, which cost the same; the lag stays in the ripple figure.

4. Start-up with the source switch.
   Without a dummy, MS lifted GT by 0.26 V as TS rose, and the tail stayed near 0.4 mA for over 10 ns because only the reference current discharges GT. The charge dummy returns that charge, and t90 is about 3 ns at tt.

5. Varactor bias drift after start-up.
   The tank's DC level falls from about 0.85 to 0.77 V once it oscillates, and the couplers pass the step to AP, AN, BP and BN, so frequency climbed 0.4 to 0.6 GHz over 15 ns. Bias resistors of 10 um instead of 40 um shortened the couplers' part to about 3 ns; the rest follows the bias lines, so the settled benches read after 11 ns.

6. Amplitude to frequency against pair B's bias.
   With VCMB - VFIX held by ideal sources at 0.43, 0.33 and 0.23 V, frequency against tank amplitude read +710, +227 and -111 MHz/V, so the null lies near 0.26 V at tt. The replica that sets VFIX gives 0.346 V.

7. Frequency of the extracted core.
   The first extraction ran 8 GHz below the schematic (51.6 to 56.0 GHz at code 0 and tt), because P and N carry 20 fF of wiring each and AP and AN about 12 fF, which also dilutes pair A's swing. The inductor went from 35 to 22.2 pH per half, pair A from 19.2 to 28.8 um behind a 21 um coupler, and the bank units from 3.4 and 4.8 um to 4 and 5.7 um.

8. Run time of the extracted core.
   Magic gives every finger as its own device, 254 MOS devices against 25 in the schematic, and a tuning run took 7 minutes against 2. layout/merge.tcl merges parallel fingers into one device with m set, and the benches simulate that netlist.

9. Operating point at slow_cold.
   With a VSNK reference of its own (a 320 um diode with a resistor setting its copy's drain), every deck that held the bias and the LO buffer together failed its operating point at slow_cold, with NaN on the HBT and rppd thermal nodes, whatever the solver options. VSNK is a cascoded copy of the main reference again, which solves at every corner, and its slope against VDD is left to the LO buffer's rework.

10. LO buffer share of static pushing.
    The buffer was split from the rest of the oscillator on the extracted core at mid-band (code 1, 61 GHz), with the buffer's VDD (follower collectors and base bias) on a rail of its own, each run read over 7 to 10 ns. At tt the buffer's rail alone gave +699 MHz/V, and the core and bias with the buffer held gave -810 MHz/V (core -839, of which -108 through EN and the trim lines, bias +29). The two nearly cancel in the 91 MHz/V of the pushing bench, so a buffer without this share would leave the core's own path at tt. At slow_cold the buffer's rail alone gave +747 MHz/V. The buffer's rail current moved 80 %/V at tt and 150 %/V at slow_cold, because the sinks sit in triode.

    The small-signal input capacitance of one side at 61 GHz was read from an AC run into P and N at the operating point, with the mixer load, the test taps and the bias block on the port and VDD at plus and minus 20 mV. The results are given in the following table.

    ============  ========  ==============
    Corner        Cin       dCin/dVDD
    ============  ========  ==============
    tt            17.5 fF   -3.5 fF/V
    slow_cold     19.6 fF   -5.9 fF/V
    slow_hot      22.0 fF   -3.4 fF/V
    fast_cold     13.9 fF   -2.7 fF/V
    ============  ========  ==============

    The whole slope comes from the sinks. With ideal 3.8 mA sinks in their place the input capacitance was 13.8 fF and flat within 0.01 fF/V, the large-signal share was 0 MHz/V, and the port swing rose from 0.71 to 0.875 of the tank's. At a drain level of 0.31 V (0.21 V at slow_cold) the sink's drain conductance falls by about 19 mS/V as the port rises, and the follower turns a change of port conductance into input capacitance (3.2 mS on the port adds 0.5 fF at the input). Holding the base level against VDD removes that term but leaves the follower's base-collector junction, which alone moved the input capacitance by -1.2 fF/V with ideal sinks. Holding both needs a regulated rail for the buffer, and at 1.14 V there is no headroom for a pass device above the follower and the sink.

    Other sinks were tried in the AC run. An npn13G2 sink saturates at slow_cold (its drain conductance falls 139 mS/V there), a sink at 40 % of the current loses a fifth of the gain, and a MOS varactor from the base to VSNK moved the slope from -3.5 to +10 fF/V at tt but left slow_cold unchanged. Sinks of 44 um at the same current with 12 um base couplers cut the slope by a fifth (-2.8 fF/V at tt). In the pushing bench they gave 6.5 MHz/V at tt, where the lower frequency moved the search to code 0, and 407 MHz/V at slow_cold, against 91 and 423. The lo bench then read 0.61 to 0.74 of the tank's swing at the port, 2 to 7 % below the 30 um sinks at the same frequencies, so the change was not kept. Open (signoff/pending).

11. Tank amplitude of the extracted core.
    After the inductor went to 22.2 pH the tank gave 0.35 to 0.84 V p-p, smallest at codes 2 and 3 and at slow_hot, and did not start at 59 GHz there. The tank was split by block in an AC run at 61 GHz and the operating point (code 0 to 3, VTUNE 0.6 V, schematic blocks, a 0 V source in series with each block's P and N), reading each block's differential conductance. The results are given in the following table.

    ==============  ==========  ==========
    Block           tt          slow_hot
    ==============  ==========  ==========
    inductor        3.65 mS     3.65 mS
    varactors       0.66 mS     0.52 mS
    bank, code 0    0.03 mS     0.03 mS
    bank, code 3    1.43 mS     2.12 mS
    LO buffer       -0.32 mS    -0.37 mS
    pair            -7.13 mS    -5.39 mS
    ==============  ==========  ==========

    The pair's negative conductance barely exceeded the loss at the lossier codes, so the amplitude followed the bank's loss and not the tail current (plus and minus 10 % of tail current moved it 40 %). In scratch runs on the extracted core the couplers gave the most negative conductance for their cost (-4.0, -5.6, -6.8 and -8.2 mS at 4, 5, 6 and 8 um at slow_hot), more tail units gave less (-5.6 to -7.1 mS from 64 to 100 units), and Nx 2 against Nx 4 changed little. The couplers are now 6 um, the bank switches 46 and 90 um, MT 64 units, and TRIM0 and TRIM1 add 3/16 and 3/8 of the reference through two switched sinks in the bias block at NX, so the lossier codes get more tail current. The inductor went to 21.0 pH to keep the band. The tank now gives 0.67 to 1.03 V p-p (lo bench at commit 095240b), and in the clean-clone run at commit 9934543 the port carried 431 to 669 mV at 59, 61 and 63 GHz at every corner and every corner kept at least 0.56 GHz at each end of its covering code.

12. Start-up at the slow corners after the tail grew.
    With the charge dummy at half of MT (32 units), GT settled 30 mV high at slow_cold after EN rose and recovered only at the reference's current, so the tank reached 80 % of its final amplitude after 22 ns. The dummy's charge leaves while ENB falls through its top 0.25 V, before MS conducts, and MT's arrives as TS rises, so the two match only at tt. At 40 units the slow corners started in 5 ns, but tt and fast_cold overshot to 1.3 and 1.7 V p-p against about 0.9 V and took over 20 ns to come back. At 36 units t90 is 1.8 to 4.6 ns at every corner (startup bench, clean-clone run at commit 9934543). Without a dummy and at l = 0.5 um, GT rose 0.28 V and the tank did not start within 22 ns.

13. Whole-macro operating point at slow_cold after the band-trim tail.
    The top, supply and stress decks stopped at slow_cold with NaN on an HBT's thermal node and "timestep too small", with KLU and with the default solver, and with the bias block's trim sinks disconnected too. Gmin stepping alone did not help. With 10 Gohm from every node to ground (rshunt, at most 0.3 nA a node) each deck solved, and the rows read at slow_cold were met except stress_hbt (top, supply and stress benches, and the clean-clone run at commit 9934543).

14. Tail's share of static pushing and of the supply tone (first attempt on the tail, not kept).
    The tail's output (1024 um of pMOS drain facing its well on TS) sits on the centre tap, which carries the pair's second harmonic as common mode, so its junction capacitance moved with VDD and turned into frequency. With the tail's VDD pin held at 1.2 V the static figure at tt moved from -735 to +652 MHz/V, a share of -1387 MHz/V (drumlo design review, Review of the rebuilt core, D1). At 1 GHz the output's drain current through its well and gate, both at VDD for the tone, moved the tail current (W1 of the same review).

    The attempt ran the tail from a rail of its own, VDDF, fed from VDD through a 5 ohm rppd (RRAIL) and held by 250 pF of nMOS capacitance to VSS (MRAIL, 1008 fingers of 10/2 um). MS, MSR, the EN inverter and CFT's plate take VDDF, and MT's well follows through MS. A cap_cmim from the centre tap to VSS (CTAP, two 20 um units) stands on the pair, with its bottom plates dropped onto the emitter bar between the collector stacks.

    CTAP was first drawn at 7.5 pF (two 50 um units), several times the tail's drain, and the tank then squegged. At tt its amplitude swung between 0.08 and 1.9 V p-p about once a nanosecond and never settled, because the pair's rectified current discharges CTAP faster than the tail recharges it. Scratch runs at tt (code 1, VTUNE 0.6 V, 6 ns) with CTAP scaled gave the results in the following table.

    =========  =============================================
    CTAP       Tank after 2 ns
    =========  =============================================
    none       0.86 V p-p, steady
    1.2 pF     0.98 V p-p, steady
    2.7 pF     0.96 to 1.00 V p-p, rippling at 2 GHz
    4.8 pF     0.38 to 1.47 V p-p, squegging
    =========  =============================================

    CTAP is therefore 1.2 pF, under twice the tail's drain. The pushing bench at tt (code 1, 61.0 GHz) and a scratch copy of it with the core's VDD pin held at the corner's VDD gave the split in the following table, before the change at commit ba88d06 and after it at commit db58a1a.

    ==============================  ===============  ===============
    Figure at tt                    ba88d06          db58a1a
    ==============================  ===============  ===============
    static pushing                  -735 MHz/V       +391 MHz/V
    the same, tail's VDD held       +652 MHz/V       +354 MHz/V
    tail's share                    -1387 MHz/V      +37 MHz/V
    tail current slope              3.5 %/V          10.4 %/V
    tank                            0.86 V p-p       0.99 V p-p
    ==============================  ===============  ===============

    The whole static figure now stands on the remaining paths (LO buffer, bias, trim lines), and the tail current's slope rose above its 5 %/V limit. The ripple bench at tt read 1230 MHz/V, a tail ripple of 78 %/V and a centre-tap ripple of 85.6 mV/V. A fit of the same run's cycle periods with and without quadratic and cubic drift terms gives 503 MHz/V both ways, against 258 MHz/V before. A scratch copy with the tone on the core's VDD pin alone (the tail's path) read 11 MHz/V by the same fit, against 864 MHz/V before, with a centre-tap ripple of 4.9 mV/V and a tail ripple of 52.6 %/V, which is mostly the bench's no-tone floor. The tail's 1 GHz path had cancelled part of the LO buffer's (917 MHz/V in opposite phase), so the whole tone figure rose once it was removed. MRAIL's 250 pF was kept, and no smaller value was tried. The core grew from 291 x 190 um (55,400 um2) to 291 x 363 um (105,900 um2), of which MRAIL's block is 222 x 149 um (33,000 um2).

    At slow_cold (code 1, 61.0 GHz) the pushing bench read +1805 MHz/V, and -97 MHz/V with the core's VDD pin held. The tail current fell from 3.48 to 3.25 mA between 1.12 and 1.16 V (173 %/V, against 106 %/V in the review) and took the tank from 1.00 to 0.95 V p-p, so the tail's share there comes through its current. The output's headroom at slow_cold, less RRAIL's drop, leaves the mirror's ratio to the reference's matching (D4 of the same review).

    The other benches on the same circuit gave the results in the following table.

    =========================  ==========  ==============================
    Bench                      Corner      Result
    =========================  ==========  ==============================
    startup                    slow_hot    t90 5.17 ns, tank 0.75 V p-p
    startup                    fast_cold   t90 2.29 ns, tank 0.99 V p-p
    lo                         slow_hot    488 to 501 mV p-p
    stress (pair_vbc)          fast_cold   0.650 V, at 1.84 ns
    startup, enable fault      tt          no t90 within 23.5 ns
    =========================  ==========  ==============================

    The tank still spreads over the corners, and the pair's forward base-collector voltage at fast_cold stays over its 0.5 V limit. A lower tail current would cut start-up gain and port swing at slow_hot as much as stress at fast_cold, so MT kept 64 units and the amplitude was not levelled.

    The attempt was taken back out of the core after commit db58a1a, because it lifts static pushing at slow_cold from -498 to +1805 MHz/V through the tail current's slope and takes stress_pair_vbc at fast_cold over its limit, and because the tone figure at tt rose once the tail's 1 GHz path no longer cancelled part of the LO buffer's. The core and its faults are those of commit ba88d06 again. The next attempt holds the reference's drain at the filtered centre tap first (D4 of the same review), so that the rail's drop no longer moves the mirror's ratio, and then puts the rail back. Open.

5 Model, logic and flow
-----------------------

Each failure met while the model, the self-test logic's benches and flow, and the phase-noise estimate were built is listed with its cause and fix.

1. Operating point of the model bench at slow_cold.
   The DC run of the extracted core with the bias block stopped at slow_cold on a singular matrix at the pair's collector in Newton's first attempt, which the bench reads as a failed run. Starting the operating point with gmin stepping (noopiter), as the stress bench does, solves it at every corner (model bench, four corners on commit 8a9ccaf).

2. Inductor alone in the model bench.
   The AC run of the inductor with its centre tap open had no DC path and failed its operating point. 1 Gohm from the centre tap to ground gives it one without touching the differential impedance.

3. Open inductor in the model.
   With a very large series resistance the resonance vanished but the amplitude balance still found a swing, so the model gave AMPOK high with no LO. The balance now reports a dead core (no frequency, no amplitude) when the tank has no resonance.

4. Window that held a reference stop.
   The count was the difference of two Gray samples, so a window that held a CLKREF stop reported every divided edge of the stop, modulo 16384. A 1 us stop reported 315 against 76, and a 68.8 us stop wrapped to 91 and raised PASS with limits 86 to 96 (logic bench). A toggle from CLKREF is now watched from CLKDIV. After 15 divided edges with no reference edge the counter holds, a stale flag crosses with the Gray word, and the reference side drops the window.

5. CLKDIV reset released inside the reported window.
   Releasing the divided side's reset takes two divided edges. With the first divided edge 36.6 ns after ENABLE (just after the first window at WIN 0, 61 GHz) the first report read 8 against 9.53. The release now crosses with the Gray word, and a window whose start and end samples differ in it is dropped.

6. Gray decode and subtraction in one cycle.
   The Gray decode, mapped as an XOR chain, and the 14-bit subtraction took 6.23 ns at the slow corner against 3.33 ns for 300 MHz (Yosys map and OpenSTA with ideal clocks). The decode is now registered, a third ENABLE synchroniser stage keeps the counted interval, and the window end is registered. The flow bench then reads 0.228 ns of setup slack and 0.107 ns of hold slack over both corners with the 5 % derate (flow bench on commit 18cb3ba, before the sign-off run).

7. Count window of the top run.
   The top bench read the LO over 80.5 to 120.5 ns, while the count it compares covers the divided edges from 40.5 to 80.5 ns. It now reads the LO over the counted window. The logic change above moved PASS to the eighth reference edge (160.5 ns), and the top run now lasts past it (section 2, item 13).

8. Noise of a one-point .noise run.
   A .noise run at a single frequency leaves its spectra as scalars, so indexing them stopped the phasenoise bench. The bench reads them without an index, and names the points per summary on the .noise line so that ngspice lists each device's noise.

9. Clock tree root over the fanout limit.
   With CTS_BUF_DISTANCE at 100 on a 176 um die the root buffer drove 16 branches against the Liberty fanout limit of 8. A distance of 60 keeps it within the limit (flow bench).

10. Router held on one spacing error.
    A Metal3 spacing error between the CLKDIV pin and VDD stayed from the router's third to its sixteenth iteration, about 100 CPU seconds. Pins on the left and right edges share the Metal3 tracks with the power ring's via stacks at every row. With those edges excluded from pin placement the router reaches zero violations in its fourth iteration and takes a third less CPU time.

11. Whole-die density rules on a bare block.
    KLayout's minimal deck flags 15 density and coverage rules on any bare block, which only the chip's fill can meet. The flow bench prints them on a line of their own and counts every other layout rule, the router's DRC entries and the antenna violations in flow.violations.

12. Setup at 300 MHz before the decode was registered.
    With the one-cycle Gray decode the flow missed setup by 9 to 30 ps at 35 % utilisation, and reached +22 ps only with synthesis mapped against the slow library at 50 % utilisation (-17 ps with wire RC raised by 11 %). Mapping against the typical library missed by 88 ps, 60 % utilisation by 58 ps, and hierarchical synthesis by 0.27 ns. With the decode registered (item 6) the slack is 0.228 ns, and 0.198 ns with wire RC raised by 11 %.

13. Model compared with an unsettled core.
    The model bench read the extracted core over 4 to 6 ns of a 6 ns run. After start-up VCMA recovers by 8 to 18 mV over about 50 ns, and the core's frequency rises with it. At the trim search's setting, from 0 to 5 ns to 75 to 80 ns, it rose from 61.09 to 61.51 GHz at tt, 61.05 to 61.40 at slow_cold, 61.05 to 61.31 at slow_hot and 61.11 to 61.65 at fast_cold (scratch runs of 80 ns on commit 9173484). Against the settled core the model read 0.34, 1.16, 0.50 and 0.02 % low, so slow_cold missed the 1 % limit. The bench now runs the core for 60 ns, reads it over the last 10 ns, and prints the drift between the halves (row model_core_drift).

    The split was run at the four corners in scratch copies. The schematic core, with ammeters on each block and the model's wiring as a capacitor, ran for 60 ns, and each block's capacitance over the last 3 ns was compared with the block runs at the same amplitude.

    - Block path: the pair read 1.3 to 1.8 fF below its driven runs, the varactors 0.8 to 1.4 fF above them and the LO buffer 0.1 to 0.2 fF below, for 0.2 to 0.8 fF net.
    - Wiring path: the settled extracted core read 0.5 to 2.1 fF less than the schematic core plus the model's wiring, and slow_cold had the largest share. That wiring came from an AC run with EN low and the pair below conduction.
    - Ruled out: moving that AC run's DC level from 0.5 to 0.9 V changed the wiring by less than 0.04 fF, and block runs of up to 12 ns moved the pair and the varactors by at most 0.12 and 0.25 fF.

    The fix takes the wiring from driven runs instead. The extracted core and its schematic are each driven as the pair is, with EN high so that the pair conducts on the core's own tail. At 1.0 V p-p the difference of the two is 23.65, 25.28, 26.95 and 20.79 fF at tt, slow_cold, slow_hot and fast_cold, against 24.26, 27.03, 27.89 and 21.22 fF from the AC run. The model now interpolates the wiring on amplitude, as it does the other blocks. At slow_cold the model reads 61.099 GHz against 61.389 GHz for the settled core, 0.471 %. The errors at tt, slow_hot and fast_cold are 0.083, 0.166 and 0.187 %, with drifts of 0.0010 to 0.0058 % (clean-clone run of .ci/run at commit ed467b6). The block path's share stays in the model.
