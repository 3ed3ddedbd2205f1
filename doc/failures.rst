.. ===========================================================================
.. failures.rst      Design failures and their fixes
.. ===========================================================================

Design failures
===============

Each failure met during design is listed with its cause and its fix.

1. Follower sinks in triode
   VSNK sat too high, so the LO buffer sinks ran in triode and the follower current fell at the trough. The sinks were widened and their gate line taken from a diode.

2. Frequency low after the sink change
   The wider sinks added drain capacitance to the LO port and pulled the tt frequency at code 0 and VTUNE 0.6 V down to 58.3 GHz. The sinks were set to 16 um, the pair wire load estimate cut to 4 fF and varactor A cut to 14 um, which put it back at 61.1 GHz.

3. Short tuning at the slow corners
   The band bank step came out at about 0.44 GHz per code, far below the 2 GHz the band set needs, so slow_cold and slow_hot have no covering code. The bank is still open (signoff/pending).

4. Pair B too small to cancel
   Varactor pair B ended smaller than its slope ratio needs, so the A/B cancellation of tank-side common mode is incomplete. Still open (signoff/pending).

5. First divider stage unlocked at slow_hot
   At 63 GHz and slow_hot, only 0.12 to 0.18 V reached the first clock pair. A 5 um coupler and an Nx 4 follower raise the input gain from 0.36 to 0.52. Not yet confirmed in a transient (signoff/pending).

6. AMP pins slow to settle
   The hv followers that drive AMP and AMPREF ran at 50 uA into their 10 pF loads, which took far longer than the ampdet run. Still open (signoff/pending).

7. AMPOK threshold high at slow_hot
   The AMPOK threshold is near 0.5 V p-p at tt but at or above 0.6 V at slow_hot. Still open (signoff/pending).

8. Self-test first window
   The first count after ENABLE held start-up and could be short. The first window is now discarded and VALID rises only after a clean window.

9. Unknown count in d_cosim
   The CLKDIV-domain reset was released by ENABLE directly, which left the Gray counter unknown in Icarus. The reset is now released from the CLKREF domain.

10. d_cosim arguments
   sim_args must name the compiled .vvp file with its extension, and ngspice lowercases the path it is given, so benches pass the build folder through $ROOT.
