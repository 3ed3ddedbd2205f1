.. ===========================================================================
.. crossings.rst      Block benches at the crossing corners
.. ===========================================================================

Crossing corners
================

1 Corners
---------

The CI corners bound headroom (slow_cold), the slowest HBT (slow_hot) and the fastest HBT (fast_cold). The specification's ranges also allow corners where these effects cross, and each block's shortest bench is run there once, outside CI. The corners are declared in signoff/crossings/crossings.toml, which shares every bench definition of signoff/drumlo.toml through signoff/parts/benches.toml but includes none of the locked limits, so signoff judges nothing there. CI runs only the configurations directly under signoff/, so it never runs them. The crossings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 10 8 8 10 20

   * - Crossing
     - Process
     - VDD
     - VDDT
     - Temperature
     - Passives and HBT
   * - fast_hot_low
     - ff
     - 1.14 V
     - 2.4 V
     - 85 C
     - bcs
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 2.4 V
     - 27 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - 2.6 V
     - 27 C
     - wcs

The passives-against-transistors crossings run at 27 C and at the supply of their transistors' corner. The test rail moves with the core rail, as in the locked corners.

2 Running
---------

The runs are made by ``make -j2 crossings`` from a built tree. Each bench runs at the three crossings in turn, and two benches run side by side. The log of each bench is build/crossings/BENCH.log, and each corner's run folder is kept beside it as build/crossings/BENCH.CROSSING. The core is simulated from its schematic, because the configuration carries no layout key. Two benches take one point of the locked rows' sweep, to keep the runs short: lo reads the LO swing at 61 GHz, and divider runs at 63 GHz, where the divider is hardest to drive and the run is shortest.

3 Results
---------

The figures of every run are given in the following table. The limit is that of the locked row named beside it, or of the project's own row, and the judgement against it was made by hand, since the configuration holds no limits. Every result comes from the schematic in ``make -j2 crossings`` on the tree of the commit that adds this record. tuning, supply, ampok and divider ran in the first pass. lo failed there because it was not yet given its 61 GHz point, so lo and startup ran again in a second pass, and the last column names the bench's log under build/crossings.

.. list-table::
   :header-rows: 1
   :widths: 18 9 24 21 16 12

   * - Crossing
     - Bench
     - Figure
     - Limit or target
     - Result
     - Run
   * - fast_hot_low
     - tuning
     - tuning.band_low_ghz
     - at most 59 GHz (tuning_low)
     - 56.92 GHz, met
     - tuning.log
   * - fast_hot_low
     - tuning
     - tuning.band_high_ghz
     - at least 63 GHz (tuning_high)
     - 64.68 GHz, met
     - tuning.log
   * - fast_hot_low
     - startup
     - startup.t90_ns
     - at most 20 ns (startup)
     - 2.74 ns, met
     - startup.log
   * - fast_hot_low
     - supply
     - supply.idd_ma
     - at most 16 mA (supply_current, typical only)
     - 8.96 mA, within
     - supply.log
   * - fast_hot_low
     - supply
     - supply.idd_off_ma
     - at most 0.5 mA (off_current)
     - 0.375 mA, met
     - supply.log
   * - fast_hot_low
     - supply
     - supply.iddt_ua
     - at most 10 uA (test_rail_mission)
     - 82.2 uA, missed
     - supply.log
   * - fast_hot_low
     - supply
     - supply.iddt_off_ua
     - at most 10 uA (test_rail_off)
     - 45.2 uA, missed
     - supply.log
   * - fast_hot_low
     - ampok
     - ampok.threshold_low_mv
     - at least 400 mV (ampok_threshold_low)
     - 477.3 mV, met
     - ampok.log
   * - fast_hot_low
     - ampok
     - ampok.threshold_high_mv
     - at most 600 mV (ampok_threshold_high)
     - 530.0 mV, met
     - ampok.log
   * - fast_hot_low
     - ampok
     - ampok.weak_ampok
     - 0 (weak_core_ampok)
     - 0, met
     - ampok.log
   * - fast_hot_low
     - lo
     - lo.swing_mvpp at 61 GHz
     - at least 400 mV (lo_swing)
     - 614.5 mV, met
     - lo.log
   * - fast_hot_low
     - lo
     - lo.sink_trough_mv at 61 GHz
     - recorded (sink_trough)
     - 202.2 mV
     - lo.log
   * - fast_hot_low
     - divider
     - divider.ratio at 63 GHz
     - 255.9 to 256.1 (divider)
     - 255.99, met
     - divider.log
   * - fast_hot_low
     - divider
     - divider.input_mvpp at 63 GHz
     - at least 400 mV, drive level
     - 433.1 mV
     - divider.log
   * - slow_fast_passives
     - tuning
     - tuning.band_low_ghz
     - at most 59 GHz (tuning_low)
     - 57.33 GHz, met
     - tuning.log
   * - slow_fast_passives
     - tuning
     - tuning.band_high_ghz
     - at least 63 GHz (tuning_high)
     - 64.65 GHz, met
     - tuning.log
   * - slow_fast_passives
     - startup
     - startup.t90_ns
     - at most 20 ns (startup)
     - no 90 % crossing within 48 ns, missed
     - startup.log
   * - slow_fast_passives
     - supply
     - supply.idd_ma
     - at most 16 mA (supply_current, typical only)
     - 9.06 mA, within
     - supply.log
   * - slow_fast_passives
     - supply
     - supply.idd_off_ma
     - at most 0.5 mA (off_current)
     - 0.383 mA, met
     - supply.log
   * - slow_fast_passives
     - supply
     - supply.iddt_ua
     - at most 10 uA (test_rail_mission)
     - 122.3 uA, missed
     - supply.log
   * - slow_fast_passives
     - supply
     - supply.iddt_off_ua
     - at most 10 uA (test_rail_off)
     - 18.6 uA, missed
     - supply.log
   * - slow_fast_passives
     - ampok
     - ampok.threshold_low_mv
     - at least 400 mV (ampok_threshold_low)
     - 479.5 mV, met
     - ampok.log
   * - slow_fast_passives
     - ampok
     - ampok.threshold_high_mv
     - at most 600 mV (ampok_threshold_high)
     - 532.5 mV, met
     - ampok.log
   * - slow_fast_passives
     - ampok
     - ampok.weak_ampok
     - 0 (weak_core_ampok)
     - 0, met
     - ampok.log
   * - slow_fast_passives
     - lo
     - lo.swing_mvpp at 61 GHz
     - at least 400 mV (lo_swing)
     - 570.4 mV, met
     - lo.log
   * - slow_fast_passives
     - lo
     - lo.sink_trough_mv at 61 GHz
     - recorded (sink_trough)
     - 149.5 mV
     - lo.log
   * - slow_fast_passives
     - divider
     - divider.ratio at 63 GHz
     - 255.9 to 256.1 (divider)
     - 255.99, met
     - divider.log
   * - slow_fast_passives
     - divider
     - divider.input_mvpp at 63 GHz
     - at least 400 mV, drive level
     - 435.3 mV
     - divider.log
   * - fast_slow_passives
     - tuning
     - tuning.band_low_ghz
     - at most 59 GHz (tuning_low)
     - 56.25 GHz, met
     - tuning.log
   * - fast_slow_passives
     - tuning
     - tuning.band_high_ghz
     - at least 63 GHz (tuning_high)
     - 64.13 GHz, met
     - tuning.log
   * - fast_slow_passives
     - startup
     - startup.t90_ns
     - at most 20 ns (startup)
     - 3.52 ns, met
     - startup.log
   * - fast_slow_passives
     - supply
     - supply.idd_ma
     - at most 16 mA (supply_current, typical only)
     - 9.43 mA, within
     - supply.log
   * - fast_slow_passives
     - supply
     - supply.idd_off_ma
     - at most 0.5 mA (off_current)
     - 0.385 mA, met
     - supply.log
   * - fast_slow_passives
     - supply
     - supply.iddt_ua
     - at most 10 uA (test_rail_mission)
     - 95.2 uA, missed
     - supply.log
   * - fast_slow_passives
     - supply
     - supply.iddt_off_ua
     - at most 10 uA (test_rail_off)
     - 30.7 uA, missed
     - supply.log
   * - fast_slow_passives
     - ampok
     - ampok.threshold_low_mv
     - at least 400 mV (ampok_threshold_low)
     - 454.9 mV, met
     - ampok.log
   * - fast_slow_passives
     - ampok
     - ampok.threshold_high_mv
     - at most 600 mV (ampok_threshold_high)
     - 505.0 mV, met
     - ampok.log
   * - fast_slow_passives
     - ampok
     - ampok.weak_ampok
     - 0 (weak_core_ampok)
     - 0, met
     - ampok.log
   * - fast_slow_passives
     - lo
     - lo.swing_mvpp at 61 GHz
     - at least 400 mV (lo_swing)
     - 645.4 mV, met
     - lo.log
   * - fast_slow_passives
     - lo
     - lo.sink_trough_mv at 61 GHz
     - recorded (sink_trough)
     - 226.5 mV
     - lo.log
   * - fast_slow_passives
     - divider
     - divider.ratio at 63 GHz
     - 255.9 to 256.1 (divider)
     - 255.99, met
     - divider.log
   * - fast_slow_passives
     - divider
     - divider.input_mvpp at 63 GHz
     - at least 400 mV, drive level
     - 411.7 mV
     - divider.log

4 Misses
--------

Two rows miss at the crossings. Neither is mended here, and no circuit was changed for this record.

The start-up row misses at slow_fast_passives. After the EN step the tank grows to 0.89 V p-p within 5 ns and then creeps up to 0.98 V p-p at 48 ns, while the settled run from the enabled operating point gives 1.215 V p-p. The 90 % level (1.094 V p-p) is therefore not reached in the bench's longest run (48 ns), against the 20 ns limit. The slow rise after the first 5 ns points at the tail current recovering after enable (the charge returned by the tail's charge dummy, sized at the CI corners), but this was not traced. The same bench gives 2.74 ns at fast_hot_low and 3.52 ns at fast_slow_passives.

The VDDT current in mission mode (82 to 122 uA) and with EN low (18.6 to 45.2 uA) misses its 10 uA limit at every crossing, as it does at the CI corners, where both rows stand in signoff/pending.

5 Not run
---------

The amplitude_drop row (ampdet bench) was not run at any crossing, because ampok was taken as the detector's shorter bench. The LO swing was read at 61 GHz only and the divider was run at 63 GHz only. The slow and cold crossing is the CI corner slow_cold, so it has no run here. The core's extracted netlist was not used.
