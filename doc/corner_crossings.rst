Corner crossings
================

Beside the four corners of the specification, each block's shortest bench was run once at the
crossings that the specification's ranges allow, with ``make crossings`` (corners in
benches/crossings.toml). Every figure is from the schematic. The runs of 2026-12-25 gave:

.. list-table::
   :header-rows: 1

   * - Row
     - ff, 1.65 V, 100 C, passives low
     - ss, 1.65 V, 100 C, passives low
     - ff, 1.98 V, 100 C, passives high
     - ss, 1.65 V, -40 C, passives low
   * - pm at 0.1 mA, 100 pF (deg)
     - 60.7
     - 59.1
     - 72.6
     - 65.3
   * - pm at 5 mA, 0 pF (deg)
     - 100.8
     - 101.8
     - 104.0
     - 101.1
   * - psrr_10k (dB)
     - 46.7
     - 47.7
     - 43.1
     - 47.7
   * - psrr_1m, stretch (dB)
     - 7.9, missed
     - 8.7, missed
     - 5.6, missed
     - 8.7, missed
   * - noise (uVrms)
     - 41.6
     - 39.4
     - 44.1
     - 34.1
   * - undershoot at 100 pF (mV)
     - 68.7
     - 63.8
     - 79.9
     - 45.9
   * - settle at 100 pF (us)
     - 0.65
     - 0.56
     - 1.01
     - 0.42
   * - dropout at 1.65 V, 5 mA (V)
     - 1.4000
     - 1.3999
     - 1.4000
     - 1.3999
   * - bias_start (us)
     - 0.37
     - 0.38
     - 0.42
     - 0.41
   * - por_wake (V)
     - 1.4006
     - 1.4005
     - 1.4005
     - 1.4002

Slow and cold at 1.65 V is the ss_cold corner of the specification itself. Every binding row
holds at the crossings, and the stretch row psrr_1m misses there as it does at the four corners.
The wake bench was not run at the crossings. Its blocks are covered there by the bias bench
(bias, soft-start and bypass) and the porwake bench (power-on reset and sequencer).
