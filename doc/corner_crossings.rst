Corner crossings
================

Beside the four corners of the specification, each block's shortest bench was run once at the
crossings that the specification's ranges allow, with ``make crossings`` (corners in
benches/crossings.toml). The run of 2026-12-25 after the core was drawn simulated the core's
extraction, with the pass device, power-down network and power-on reset as schematics. Its log
is build/crossings.log, which is not kept.

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 1.65 V, 100 C, passives low
     - ss, 1.65 V, 100 C, passives low
     - ff, 1.98 V, 100 C, passives high
     - ss, 1.65 V, -40 C, passives low
   * - pm at 0.1 mA, 100 pF (deg)
     - 60.5 (60.7)
     - 58.8 (59.1)
     - 72.2 (72.6)
     - 65.0 (65.3)
   * - pm at 5 mA, 0 pF (deg)
     - 99.4 (100.8)
     - 100.3 (101.8)
     - 102.7 (104.0)
     - 99.6 (101.1)
   * - psrr_10k (dB)
     - 46.3 (46.7)
     - 47.3 (47.7)
     - 42.8 (43.1)
     - 47.3 (47.7)
   * - psrr_1m, stretch (dB)
     - 7.5, missed (7.9)
     - 8.3, missed (8.7)
     - 5.3, missed (5.6)
     - 8.3, missed (8.7)
   * - noise (uVrms)
     - 41.6 (41.6)
     - 39.4 (39.4)
     - 44.1 (44.1)
     - 34.1 (34.1)
   * - undershoot at 100 pF (mV)
     - 71.2 (68.7)
     - 66.3 (63.8)
     - 82.4 (79.9)
     - 47.5 (45.9)
   * - settle at 100 pF (us)
     - 0.69 (0.65)
     - 0.60 (0.56)
     - 1.02 (1.01)
     - 0.44 (0.42)
   * - dropout at 1.65 V, 5 mA (V)
     - 1.4000 (1.4000)
     - 1.3999 (1.3999)
     - 1.4000 (1.4000)
     - 1.3999 (1.3999)
   * - bias_start (us)
     - 0.54 (0.37)
     - 0.59 (0.38)
     - 0.56 (0.42)
     - 0.56 (0.41)
   * - por_wake (V)
     - 1.4006 (1.4006)
     - 1.4005 (1.4005)
     - 1.4005 (1.4005)
     - 1.4002 (1.4002)

Figures in brackets are from the schematic run of the first cut. Slow and cold at 1.65 V is the
ss_cold corner of the specification itself. Every binding row holds at the crossings on the
extracted core, and the stretch row psrr_1m misses there as it does at the four corners. The
extraction slows the bias start-up most, through the wiring on the beta multiplier's gates
(doc/design_notes.rst). The wake bench was not run at the crossings. Its blocks are covered
there by the bias bench (bias, soft-start and bypass) and the porwake bench (power-on reset and
sequencer).

The VIN-good comparator's bench ran at the same crossings on commit 83904ed, with
``signoff sim benches/crossings.toml uvlo --samples 0`` (schematic of bruma_uvlo), and every
row of it holds:

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 1.65 V, 100 C, passives low
     - ss, 1.65 V, 100 C, passives low
     - ff, 1.98 V, 100 C, passives high
     - ss, 1.65 V, -40 C, passives low
   * - uvlo_rise (V)
     - 1.5999
     - 1.5996
     - 1.6004
     - 1.6001
   * - uvlo_fall (V)
     - 1.5500
     - 1.5498
     - 1.5501
     - 1.5508
   * - uvlo_hysteresis (mV)
     - 49.9
     - 49.9
     - 50.3
     - 49.4
   * - uvlo_low (points)
     - 0
     - 0
     - 0
     - 0
