BRUMA capless LDO
=================

BRUMA is a capless low-dropout regulator hard macro on SKY130. It gives a quiet 1.40 V at 0.1 to
5 mA to the clock-and-data-recovery VCO of an optical-link receiver, from a 1.65 to 1.98 V input,
with 0 to 100 pF and no external capacitor on its output. Between bursts it powers down, and a
wake-up sequencer clocked at 50 MHz brings it back with READY in under 8 us.

The loop is a two-stage Miller amplifier. A PMOS-input folded-cascode error amplifier drives the
gate of a pfet_01v8 pass device. Cc (7 pF cap_mim_m3_1) in series with the nulling resistor Rz
(2.9 kOhm res_high_po) runs from VOUT to the pass gate. Cc splits the poles, and Rz, at least
4.9 times 1/gm of the pass device at its lowest-gm load, keeps the zero in the left half-plane
at every corner.

Block diagram
-------------

::

   VREF --> bruma_pwr --VREF_SS--> INN -+
                                        +-- bruma_ea --PG--+--> bruma_pass --+--> VOUT
   FB (divider in bruma_pass) ----> INP -+                  +--- bruma_comp --+
   bruma_bias --> bias currents of bruma_ea and of the bleed
   VIN --> bruma_por --POR_N--+
   EN, CLK --> AND ----------+--> bruma_seq --> buffers --> BIAS_EN, SS_EN, SS_DONE, READY

bruma_bias, bruma_ea and bruma_comp form the drawn core. bruma_pass, bruma_pwr and bruma_por are
transistor-level schematics, and bruma_seq is synthesisable SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VIN
     - supply
     - 1.65 to 1.98 V, for every block and the sequencer
   * - VSS
     - ground
     -
   * - VOUT
     - output
     - 1.40 V, 0.1 to 5 mA, 0 to 100 pF
   * - VREF
     - analog input
     - 0.70 V through a source impedance of up to 10 kOhm. It draws no current in power-down
   * - CLK
     - digital input
     - 50 MHz, 0 to VIN. Gated by EN at the pin
   * - EN
     - digital input
     - High runs the regulator, low powers it down. Asynchronous. Hold EN low until VIN is
       above 1.65 V (see Open items)
   * - READY
     - digital output
     - High once the output is within 1% of its settled value

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Input voltage VIN
     - 1.65 to 1.98 V
   * - Junction temperature
     - -40 to 100 C
   * - Load current
     - 0.1 to 5 mA
   * - Load capacitance
     - 0 to 100 pF
   * - Reference
     - 0.70 V, source impedance up to 10 kOhm
   * - Clock
     - 50 MHz, 1 ns edges

The corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.65 V, -40 C, high resistors and
capacitors), ss_hot (ss, 1.65 V, 100 C, high passives) and ff_hot (ff, 1.98 V, 100 C, low
passives). Mismatch is drawn with 30 fixed seeds at tt.

Electrical characteristics
--------------------------

Every figure below comes from the whole ``signoff run signoff/bruma.toml`` in the clean-clone
``.ci/run`` of 2026-12-25 on commit 08e368b, called the CI run here, which ended SIGNOFF PASS.
Each is the worst over the corners tt, ss_cold, ss_hot and ff_hot, and its source is one of:

- extraction: the regulator's transistors with the core as Magic's extraction (wiring
  capacitance included) and bruma_pass, bruma_pwr, bruma_por and the kit cells as schematics;
- model: the Verilog-A model fitted at the corner in the same run;
- RTL: the sequencer's SystemVerilog, in d_cosim or in Icarus;
- flow: the sequencer routed by the stock OpenROAD flow on sky130hd.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 20 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Phase margin, 0.1 and 5 mA, 0 to 100 pF
     - at least 45 deg
     - 60.0 deg
     - ff_hot, 0.1 mA, 100 pF
     - extraction
   * - Output noise, 10 Hz to 100 kHz, 5 mA, reference excluded
     - at most 60 uVrms
     - 42.2 uVrms
     - ss_hot
     - extraction
   * - PSRR at 10 kHz, 5 mA
     - at least 40 dB
     - 43.2 dB
     - ss_cold
     - extraction
   * - PSRR at 1 MHz, 5 mA (stretch)
     - at least 20 dB
     - 5.5 dB, not met
     - ss_cold
     - extraction
   * - Undershoot, 0.1 to 5 mA step with 1 us edges
     - at most 100 mV
     - 77.1 mV
     - ss_hot, 100 pF
     - extraction
   * - Settling to within 1% after that step
     - at most 3 us
     - 1.01 us
     - ss_hot, 100 pF
     - extraction
   * - Output at 5 mA and 1.65 V in, untrimmed
     - at least 1.372 V
     - 1.3999 V
     - ss_cold
     - extraction
   * - Same, mean minus 3 sigma of 30 mismatch samples
     - at least 1.372 V
     - 1.3867 V
     - tt
     - extraction
   * - Power-down release to READY
     - at most 10 us
     - 7.73 us
     - every corner
     - extraction
   * - Output error when READY rises
     - at most 1%
     - 0.011%
     - ss_hot, 5 mA, 100 pF
     - extraction
   * - Highest output during wake-up and power-down
     - at most 1.47 V
     - 1.403 V
     - ss_cold, 5 mA, 0 pF
     - extraction
   * - Output after a sequenced wake-up, tt
     - 1.386 to 1.414 V
     - 1.4000 to 1.4003 V
     - tt
     - extraction
   * - Output after a sequenced wake-up
     - 1.372 to 1.428 V
     - 1.3998 to 1.4005 V
     - every corner
     - extraction
   * - Bias start-up to within 5%
     - at most 1 us
     - 0.67 us
     - ss_hot
     - extraction
   * - Quiescent current, no load, divider and bleed included
     - at most 120 uA
     - 79.4 uA
     - tt
     - extraction and Liberty
   * - Power-down current (stretch)
     - at most 1 uA
     - 0.39 uA, of which 0.38 uA is the sequencer's Liberty leakage
     - ff_hot
     - extraction and Liberty
   * - Model against transistors, PSRR at 10 kHz
     - at most 3 dB
     - 0.036 dB
     - ss_hot
     - model and extraction
   * - Sequencer bench around the model, failed checks
     - 0
     - 0
     - tt
     - RTL and model
   * - Reset test, unknown outputs
     - 0
     - 0
     -
     - RTL
   * - Sequencer setup slack, 5% derate
     - at least 0 ns
     - 7.7 ns
     - slow Liberty (ss, -40 C, 1.60 V)
     - flow
   * - Sequencer hold slack, 5% derate
     - at least 0 ns
     - 0.15 ns
     - fast Liberty (ff, -40 C, 1.95 V)
     - flow
   * - Sequencer routing and design-rule violations
     - 0
     - 0
     -
     - flow

The row core_start (bias start-up of the extracted core alone, at most 1 us) is 0.66 us at
ss_hot in the ``signoff run signoff/bruma_core.toml`` of the same CI run, which also found the
core's DRC clean and its LVS matched. The project adds two rows of its own, which wake the
whole macro through a 10 us VIN ramp with EN tied to VIN: its output is 1.4002 to 1.4005 V at
every corner (limit 1.372 to 1.428 V) and its error when READY rises is at most 0.0008%
(limit 1%), both from the extraction in the CI run.

Beyond the rows, the load step's release (5 to 0.1 mA) lifts the output by up to 110 mV at
ss_hot with no load capacitance (overshoot_mv of the step bench in the CI run), to 1.51 V, and
holds it above 1.428 V for 0.43 us. A line step from 1.65 to 1.98 V in 1 us moves the output by at most
37 mV at ss_cold, with settling to 1% in 1.13 us (model, doc/long_records.rst).

Wake-up
-------

EN low, or the power-on reset while VIN is not valid, holds the sequencer in reset, the bias off,
the pass gate pulled to VIN, VOUT pulled down, VREF_SS discharged and READY low. When EN rises the
sequencer raises its outputs in turn:

.. list-table::
   :header-rows: 1

   * - Output
     - Rises after EN
   * - BIAS_EN
     - 0.05 us (after the two-flop synchroniser)
   * - SS_EN
     - 1.33 us (64 clocks later)
   * - SS_DONE
     - 6.45 us (256 clocks later)
   * - READY
     - 7.73 us (64 clocks later)

These times come from the logic bench of the CI run (RTL against the model at tt). The wake bench
of the same run gives READY 7.726 us after EN at every corner on the extraction, with the output
within 0.011% of its settled value.

The soft-start charges VREF_SS from VREF with a time constant of at most 0.82 us, so the output
rises to at most 1.403 V (wake_peak in the CI run). Dropping EN at any point returns every output to its power-down state
at once, and the next rise of EN starts the whole sequence again. The clock is stopped by EN at
the pin and by a latch-based gate in the sequencer once READY is up.

VOUT is not regulated before READY. In the wake bench of the CI run, 0.2 to 0.4 us after BIAS_EN
rises and before SS_EN, VOUT pulses up to 0.88 V on a first wake (ff_hot, 0.1 mA, 0 pF) and up to
1.09 V on the wake that follows a 2 us power-down (ss_hot, 5 mA, 100 pF), for under 0.1 us at tt.
The pulse stays below the 1.47 V of the wake-up row, and its cause is not traced yet. The load
must not rely on VOUT until READY is high.

Verilog-A model
---------------

model/bruma_ldo.va is a behavioural model of the analog regulator, compiled with OpenVAF. Its
parameters are fitted at each corner in the same sign-off run from block simulations of the
transistors, with the extracted core (doc/model.rst). It carries the error amplifier's gm, output
admittance and noise, the pass device's large-signal law and capacitances, Cc with Rz, the divider,
the supply coupling, dropout and the enables. The sequencer's bench runs against it.

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors, 5 mA
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - PSRR at 10 kHz (dB)
     - 45.23 / 45.26
     - 43.15 / 43.18
     - 43.15 / 43.19
     - 46.89 / 46.91
   * - PSRR at 1 MHz (dB)
     - 6.79 / 6.82
     - 5.45 / 5.48
     - 5.51 / 5.55
     - 7.98 / 8.01
   * - UGB, 0 pF (MHz)
     - 1.917 / 1.911
     - 1.506 / 1.502
     - 1.513 / 1.508
     - 2.315 / 2.305
   * - Phase margin, 0 pF (deg)
     - 102.3 / 101.7
     - 102.2 / 101.8
     - 103.3 / 102.7
     - 101.1 / 100.4
   * - Output noise (uVrms)
     - 37.89 / 37.91
     - 35.95 / 35.99
     - 42.24 / 42.22
     - 41.30 / 41.29
   * - Output at 1.65 V in (V)
     - 1.4000 / 1.3999
     - 1.4000 / 1.3999
     - 1.4000 / 1.3999
     - 1.4000 / 1.4000

The table comes from the model bench of the CI run, whose transistor side has the extracted core.
The model is fitted at 5 mA, so it holds best there. Its pass-device law reads high in deep triode,
so dropout well below 1.65 V is optimistic, and its first-order bias start-up makes the start of
the soft-start lag the transistors' by up to 0.17 V (doc/model.rst). When the amplifier's tail is
drawn with half its units (the planted fault tail_half_units), the model bench at ss_cold reads
38.08 dB on the model and 38.13 dB on the transistors, so the model follows the circuit.

Area
----

The drawn core measures 181 by 130 um (23,671 um2), of which Cc takes 59 by 59 um. The rest of
the macro is not drawn. Its area below is an estimate from the device sizes of the schematics
and from the flow's die for the sequencer, with the capacitors placed beside the circuits rather
than over them.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Basis
   * - Core (bias, error amplifier, Cc and Rz)
     - 23,671
     - drawn, from the layout
   * - Pass device
     - about 2,200
     - 280 fingers of 5 by 0.25 um at 0.7 um pitch in four rows, with a tap ring
   * - Divider, feedforward capacitor and bleed
     - about 700
     - four 0.69 by 73 um res_high_po strips, a 10 by 10 um MIM, eleven 1 by 2 um NMOS
   * - Power-down network
     - about 2,000
     - 37 by 37 um soft-start MIM, two 0.35 by 95 um res_high_po strips, switches
   * - Power-on reset
     - about 1,600
     - 36 by 36 um delay MIM and inverters
   * - Sequencer
     - 2,572
     - the flow's die, 50.7 by 50.7 um, with 72 cells (931 um2) at 30% utilisation
   * - Spacing between the blocks
     - about 3,600
     - 10% of the total
   * - Macro
     - about 36,000
     -

Curves
------

Each curve is drawn by doc/plot_curves.py from the CI run, with the core extracted and the other
blocks as schematics. The model's PSRR lies within 0.04 dB of the transistors' and hides under
their curves.

.. figure:: bruma_loop_gain.png

   Loop gain and phase at FB (Tian's method), 100 pF, 0.1 and 5 mA, at tt, ss_hot and ff_hot.

.. figure:: bruma_psrr.png

   PSRR at 5 mA at every corner, with the model's curve at tt and at the worst corner.

.. figure:: bruma_noise.png

   Output noise density at 5 mA at every corner, reference source noiseless.

.. figure:: bruma_load_step.png

   Output for a 0.1 to 5 mA load step with 1 us edges, 0 and 100 pF, at tt and ss_hot.

.. figure:: bruma_wake.png

   Wake-up, power-down at 12 us and a second wake at 14 us, tt, 5 mA, 100 pF.

.. figure:: bruma_core_layout.png

   The drawn core, 181 by 130 um (doc/plot_layout.py).

Open items
----------

- **Slow VIN ramps.** The power-on reset releases at VIN of 1.10 to 1.35 V on a 1 ms ramp. With
  EN tied high the sequencer then runs its normal schedule, and READY rises while the pass device
  is still in dropout, with the output 4.2% (tt) to 22.7% (ff_hot) low (long ramp record on the
  model, doc/long_records.rst). Until this is mended, EN must be held low until VIN is above
  1.65 V. The pending row por_slow_ramp keeps it open.
- **PSRR at 1 MHz.** The stretch row asks for 20 dB and the regulator gives 5.5 to 8.0 dB, because
  1 MHz sits just below the 1.5 to 2.3 MHz UGB, where little loop gain is left.
