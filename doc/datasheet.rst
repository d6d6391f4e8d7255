BRUMA capless LDO
=================

BRUMA is a capless low-dropout regulator hard macro on SKY130. It gives a quiet 1.40 V at 0.1 to
5 mA to the clock-and-data-recovery VCO of an optical-link receiver, from a 1.65 to 1.98 V input,
with 0 to 100 pF and no external capacitor on its output. Between bursts it powers down, and a
wake-up sequencer clocked at 50 MHz brings it back with READY in under 8 us. READY also watches
the supply. It falls at once when VIN sags below 1.55 V, for sags down to 1.45 V as the brownout
deck shows, and returns once VIN is back above 1.60 V. A short dip far below the input range
fails: with VIN at 0.5 V for 5 us at ss_cold the power-on reset does not fire, READY stays high
through the dip and rises again before the output is within 1%.

The loop is a two-stage Miller amplifier. A PMOS-input folded-cascode error amplifier drives the
gate of a pfet_01v8 pass device. Cc (7 pF cap_mim_m3_1) in series with the nulling resistor Rz
(2.9 kOhm res_high_po) runs from VOUT to the pass gate. Cc splits the poles, and Rz, at least
4.9 times 1/gm of the pass device at its lowest-gm load, keeps the zero in the left half-plane
at every corner.

Above the crossover Cc holds PG to the quiet output, so supply ripple would appear whole as the
pass device's Vsg. The supply-ripple injector bruma_src feeds the current of a sense capacitor Cs
(67 um square, cap_mim_m3_1) from VIN into the folding node FOLDN, and the amplifier's NMOS
cascode passes it on as less current drawn from PG, so PG follows VIN. 1/gm of the cascode
against Cs puts the sense pole at 3.8 to 5.9 MHz (f_inj of the model fit), below the 5 MHz
of the plan at tt, ss_cold and ss_hot. Its six sense bias units take 12 uA. The release
boost bruma_boost compares FB with VREF_SS through an offset pair whose loads sit on VOUT, and
once the output is about 28 mV high it pulls the PMOS mirror's gate down, so the mirror drives
PG toward VIN. Its tail is four units of the bleed mirror, and a diode on its output node makes
the boost device a current mirror of the pair's excess current, so the boost lets go as soon as
the output falls back through its threshold. The amplifier's cascodes wait for SS_EN,
so the gate pull-up owns PG while the bias starts.

Block diagram
-------------

::

   VREF --> bruma_pwr --VREF_SS--> INN -+
                                        +-- bruma_ea --PG--+--> bruma_pass --+--> VOUT
   FB (divider in bruma_fb) ------> INP -+     ^   ^        +--- bruma_comp --+
   VIN --> bruma_src (Cs) --FOLDN--------------+   |
   FB, VREF_SS, VOUT --> bruma_boost --mirror gate-+
   bruma_bias --> bias currents of bruma_ea, bruma_src and the bleed
   VIN --> bruma_por --POR_N------+
   VIN, VREF, EN --> bruma_uvlo --VGOOD--+
   EN, CLK --> AND ---------------+--> bruma_seq --> buffers --> BIAS_EN, SS_EN, SS_DONE, READY

bruma_bias, bruma_ea, bruma_src, bruma_boost and bruma_comp form the drawn core. bruma_pass
(the pass device and the bleed), bruma_fb (the divider and Cf), bruma_pwr, bruma_por and
bruma_uvlo are drawn leaves, and bruma_seq is synthesisable SystemVerilog. The clock gate, the
sequencer and the output buffers form the macro's logic block (rtl/bruma_digital.sv), routed by
the stock flow.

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
     - High runs the regulator, low powers it down. Asynchronous. May be tied to VIN. Raised
       soon after VIN comes up, it waits for the power-on reset. It also biases the VIN-good
       comparator
   * - READY
     - digital output
     - High once the wake-up has ended and VIN is good, with the output within 1% of its
       settled value. Falls at once when VIN sags below 1.55 V, for sags down to 1.45 V. A short
       dip far below the input range fails: with VIN at 0.5 V for 5 us at ss_cold the power-on
       reset does not fire, READY stays high through the dip and rises again before the output
       is within 1%. VREF must be valid for READY to mean anything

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
passives). Mismatch is drawn with 30 fixed seeds at tt in ``signoff run``.

Electrical characteristics
--------------------------

Every figure below comes from ``signoff run`` of signoff/bruma.toml in the clean-clone
``.ci/run`` on commit 8dae756, called the CI run here, in which the regulator's transistors
simulate the core and every drawn leaf as Magic's extraction. Each figure is the worst over the
corners tt, ss_cold, ss_hot and ff_hot, and its source is one of:

- extraction: the regulator's transistors with the core, bruma_pass (its fingers merged),
  bruma_fb, bruma_pwr, bruma_por and bruma_uvlo as Magic's extractions with their wiring
  capacitance, and the kit cells as schematics;
- model: the Verilog-A model fitted at the corner in the same run;
- RTL: the sequencer's SystemVerilog, in d_cosim or in Icarus;
- flow: the logic block (the clock gate, the sequencer and the output buffers) routed by the
  stock OpenROAD flow on sky130hd. Its three rows come from the clean-clone ``.ci/run`` on commit
  ea079c6, which also ended SIGNOFF PASS for every configuration. The other rows of that run
  equal the ones below at the precision printed here, where they were compared (phase margin,
  noise, PSRR at 1 MHz and its mismatch row, undershoot, dropout, release peak and dip, wake peak
  and glitch, quiescent current, brownout return).

Since commit 0fbe8e8 the six whole-macro decks solve with KLU, so that CI stays under 30 minutes
with the macro's sign-off beside it. In the clean-clone ``.ci/run`` on that commit the output
errors when READY rises moved (marked 0fbe8e8), all under 0.05%, and every other figure moved by
under 0.5% of itself.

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
     - 52.6 deg
     - ff_hot, 0.1 mA, 100 pF
     - extraction
   * - Output noise, 10 Hz to 100 kHz, 5 mA, reference excluded
     - at most 60 uVrms
     - 47.3 uVrms
     - ss_hot
     - extraction
   * - PSRR at 10 kHz, 5 mA, 0 and 100 pF
     - at least 40 dB
     - 61.4 dB
     - ss_cold, 0 pF
     - extraction
   * - PSRR at 1 MHz, 5 mA, 0 and 100 pF (stretch)
     - at least 20 dB
     - 30.8 dB
     - ss_cold, 100 pF
     - extraction
   * - Undershoot, 0.1 to 5 mA step with 1 us edges
     - at most 100 mV
     - 86.2 mV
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
     - 1.3864 V
     - tt
     - extraction
   * - Power-down release to READY
     - at most 10 us
     - 7.73 us
     - every corner
     - extraction
   * - Output error when READY rises
     - at most 1%
     - 0.032% (0fbe8e8)
     - ss_hot, 0.1 mA, 100 pF
     - extraction
   * - Highest output during wake-up and power-down
     - at most 1.47 V
     - 1.431 V
     - ff_hot, 5 mA, 0 pF
     - extraction
   * - Output after a sequenced wake-up, tt
     - 1.386 to 1.414 V
     - 1.4000 to 1.4004 V
     - tt
     - extraction
   * - Output after a sequenced wake-up
     - 1.372 to 1.428 V
     - 1.3999 to 1.4006 V
     - every corner
     - extraction
   * - Bias start-up to within 5%
     - at most 1 us
     - 0.68 us
     - ss_hot
     - extraction
   * - Quiescent current, no load, divider and bleed included, from VIN, EN and VREF
     - at most 120 uA
     - 89.3 uA, of which 2.6 uA is the VIN-good comparator's, with the sequencer at its Liberty
       leakage. The logic block's clock path keeps switching at 50 MHz after READY and is not in
       this figure, so the macro draws more with the clock running
     - tt
     - extraction and Liberty
   * - Power-down current (stretch)
     - at most 1 uA
     - 0.60 uA, of which 0.59 uA is the sequencer's Liberty leakage
     - ff_hot
     - extraction and Liberty
   * - Model against transistors, PSRR at 10 kHz
     - at most 3 dB
     - 0.71 dB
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
   * - Logic block setup slack, 5% derate
     - at least 0 ns
     - 7.64 ns
     - slow Liberty (ss, -40 C, 1.60 V)
     - flow
   * - Logic block hold slack, 5% derate
     - at least 0 ns
     - 0.17 ns
     - fast Liberty (ff, -40 C, 1.95 V)
     - flow
   * - Logic block routing and design-rule violations
     - 0
     - 0
     -
     - flow

The row core_start (bias start-up of the extracted core alone, at most 1 us) is 0.67 us at
ss_hot in the CI run's ``signoff run`` of signoff/bruma_core.toml, which found the core's DRC
clean and its LVS matched. The project adds rows of its own, all from the extraction in the CI
run:

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Row
     - Limit
     - Worst
     - Where
   * - Highest output after the load falls from 5 to 0.1 mA in 1 us, 0 and 100 pF
     - at most 1.47 V
     - 1.4585 V
     - ss_hot, 0 pF
   * - Settled output at 0.1 mA less the lowest output in the 3 us after that fall, 0 and 100 pF
     - at most 28 mV
     - 22.4 mV
     - ff_hot, 100 pF
   * - Output rise between EN and SS_EN, both wakes
     - at most 50 mV
     - 12.2 mV
     - ff_hot, 0.1 mA, 0 pF
   * - Lowest PSRR from 10 Hz to 100 MHz, 5 mA, 0 and 100 pF
     - at least -3 dB
     - 1.5 dB
     - ss_hot, 0 pF
   * - PSRR at 1 MHz, 5 mA, 0 and 100 pF, held once met
     - at least 20 dB
     - 30.8 dB
     - ss_cold, 100 pF
   * - Same, mean minus 3 sigma of 30 mismatch samples
     - at least 20 dB
     - 27.0 dB
     - tt, 100 pF
   * - Output after a 10 us VIN ramp with EN tied to VIN
     - 1.372 to 1.428 V
     - 1.4003 to 1.4006 V
     - every corner
   * - Output error when READY rises after that ramp
     - at most 1%
     - 0.0046% (0fbe8e8)
     - ss_hot

Each drawn leaf also holds one row of its own on its extraction alone, at every corner, in the
CI run's ``signoff run`` of signoff/bruma_blocks.toml, which found every leaf's DRC clean and its
LVS matched:

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 24

   * - Row
     - Limit
     - Worst
     - Where
   * - Pass leaf, current from VIN into VOUT with PG at VIN and VOUT at 0 V
     - at most 0.3 uA
     - 0.0018 uA
     - ff_hot
   * - Divider, FB / VOUT against 0.5
     - at most 0.05%
     - 3e-12%, equal bodies and no mismatch drawn
     - ss_hot
   * - Power-down network, VREF_SS against VREF 5.12 us after SS_EN, VREF through 10 kOhm
     - at most 0.5%
     - 0.18%
     - ss_hot
   * - Power-on reset, VIN at which POR_N releases on a 1 ms ramp
     - at least 1.0 V
     - 1.109 V
     - ff_hot
   * - VIN-good comparator, VIN at which VGOOD rises
     - 1.56 to 1.64 V
     - 1.6014 to 1.6021 V
     - every corner

The divider's ratio row catches a unit drawn at another length, which LVS does not see because it
does not compare resistor bodies: a unit drawn 1 um short gives 0.34% (planted fault
fb_unit_length). The divider's mismatch (3 sigma of about 0.45% for the ratio) is in the output's
mismatch row.

After the load release with 100 pF, the output falls 22.4 mV below its settled value about
0.15 us after the peak at ff_hot (step bench, extraction). The release boost's diode makes its
device a mirror of the pair's excess current, so the boost lets go as the output falls back
through its threshold and PG returns to its 0.1 mA value without the amplifier slewing it back.
Before, the boost released 50 ns late and the dip reached 51 mV (doc/design_notes.rst). With no
load capacitance the dip stays under 0.4 mV. A line step from 1.65 to 1.98 V in 1 us moves the
output by at most 7.3 mV on the model with the injector (long records of 2026-12-26,
doc/long_records.rst), and the brownout deck runs the same step on the transistors with READY
held high at every corner.

Wake-up
-------

EN low, or the power-on reset while VIN comes up from 0 V until its release, holds the sequencer
in reset, the bias off, the pass gate pulled to VIN, VOUT pulled down, VREF_SS discharged and
READY low. The power-on reset does not fire on a later dip of VIN to 0.5 V or 0.8 V. When EN
rises the sequencer raises its outputs in turn:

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

These times come from the logic bench of the CI run (RTL against the model at tt). The wake
bench of the same run gives READY 7.726 us after EN at every corner on the extraction, with the
output within 0.043% of its settled value (0.032% in the CI run on 0fbe8e8, with KLU).

These times hold once the power-on reset has released. After a fast VIN ramp it releases well
after VIN is in range, and an EN raised before that waits for it: with a 1 us ramp and EN raised
1 us later, READY comes more than 10 us after EN at tt and at ss_cold.

The soft-start charges VREF_SS from VREF with a time constant of at most 0.82 us, so the output
stays at or below 1.401 V through the soft-start. The highest output of the wake bench, 1.431 V
in the CI run, comes at power-down with 0 pF, a rise of about 30 mV for a few nanoseconds as the
enables fall (doc/design_notes.rst). Dropping EN at any point returns every output to its
power-down state at once, and the next rise of EN starts the whole sequence again. EN stops the
clock at the pin. Once READY is up, or while the sequencer is held in reset, a latch-based gate
stops the sequencer's clock, but the clock gate at the pin and the clock buffers ahead of the
latch keep switching while EN is high.

Between EN and SS_EN the amplifier's cascodes are held off, so only the gate pull-up acts on
PG and VOUT cannot be driven up while the bias starts. The row wake_glitch bounds VOUT's rise in
that time, over both wakes of the wake bench, to 50 mV. On the extraction it is at most 12.2 mV
(ff_hot, 0.1 mA, 0 pF, on the wake 2 us after power-down, where PG is still on its way up to
VIN and the pass device leaks into the load) in the CI run. The load must still not rely on VOUT
until READY is high.

VIN-good comparator and READY
-----------------------------

bruma_uvlo compares VIN with VREF through a string of 32 equal res_high_po units. Its
continuous-time comparator reads the tap 14 units up, so VGOOD rises at 32/14 of 0.70 V,
1.600 V. While VGOOD is high a PMOS shorts the top unit, the tap becomes 14/31 of VIN, and VGOOD
falls at 1.550 V. The thresholds are ratios of equal units, so they hold over the corners, and
the comparator's input on VREF is a gate alone. EN biases the comparator through 1 MOhm and
switches the divider, so it runs while the sequencer is held in reset and draws nothing in
power-down. Below its threshold the tap is under VREF, so a starved comparator still reads not
good.

The figures below come from the uvlo bench in the CI run (extraction of bruma_uvlo), which ramps
VIN at 0.25 mV/us through the thresholds, sweeps it from 0.8 to 1.5 V in DC and on a ramp from
0 V with EN tied to VIN, and loads VGOOD with a kit buffer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Rising threshold (V)
     - 1.56 to 1.64
     - 1.6019
     - 1.6021
     - 1.6019
     - 1.6015
   * - Falling threshold (V)
     - 1.48 to 1.60
     - 1.5488
     - 1.5491
     - 1.5483
     - 1.5488
   * - Hysteresis (mV)
     - at least 20
     - 53.0
     - 53.1
     - 53.6
     - 52.7
   * - VIN points from 0.8 to 1.5 V that read good
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Current from VIN and EN, EN high (uA)
     - at most 5 (plan)
     - 2.60
     - 2.09
     - 2.06
     - 3.27
   * - Current from VIN and EN, EN low (nA)
     -
     - 0.03
     - 0.03
     - 0.10
     - 0.13

The extraction reads about 2 mV later than the schematic on the way up and 1.5 mV earlier on the
way down, because the wiring adds about 40 fF to each of the comparator's stages. Over 30
mismatch samples at tt the rising threshold's mean less and plus three sigma lie at 1.5894 and
1.6143 V, inside 1.56 to 1.64 V.

READY is the sequencer's count and VGOOD. VGOOD low clears READY at once, with no clock, because
the gate stops the clock while READY is high. The gate then opens, and VGOOD's return passes
two synchroniser stages and a wait of 64 clocks before READY rises again (66.7 clocks in the logic
bench of commit e99b946, RTL against the model). Any VGOOD low pulse restarts that wait, so
chatter at the threshold gives one clean rise.

A sag lowers READY only. The bias, the soft-start and the loop keep running, so the output rides
a brownout as far as its dropout allows, and READY returns soon after VIN does. A restarted wake
would cut the VCO's supply for the whole sag and take over 8 us to give READY back. READY falls
at once below 1.55 V for sags down to 1.45 V, as the brownout deck shows. A short dip far below
the input range fails: with VIN at 0.5 V for 5 us at ss_cold the power-on reset does not fire,
READY stays high through the dip and rises again before the output is within 1%.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - Regulator
     - READY
   * - Power-down
     - EN low, or VIN coming up from 0 V until the power-on reset releases. A later dip of VIN
       to 0.5 V or 0.8 V does not fire the reset
     - off: bias off, PG at VIN, VOUT pulled down, VREF_SS discharged, comparator off
     - low
   * - Waking
     - EN high, the sequencer counting
     - bias, then soft-start, then bypass
     - low
   * - Regulating
     - count ended and VGOOD high
     - on
     - high
   * - VIN low
     - VGOOD low (VIN under 1.55 V), until 66 clocks after VIN is back above 1.60 V
     - on, in dropout once VIN is under about 1.44 V at 5 mA
     - low

The brownout deck wakes the macro at 5 mA and 100 pF, then takes VIN from the corner's supply to
1.45 V and back with 1 us edges, 20 us low, then runs the line step from 1.65 to 1.98 V and back
in 1 us and 10 us of 1 MHz ripple of 50 mV peak to peak on 1.65 V. The ramp deck ramps VIN from
0 to the corner's supply in 100 us with EN tied to VIN, at 5 mA and 100 pF. Figures from
``signoff sim`` of both decks at every corner on commit d572096 (extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - READY low after VIN passes 1.55 V (us)
     - at most 2
     - 0.43
     - 0.56
     - 0.56
     - 0.35
   * - READY high again after VIN starts its return (us)
     - at most 10
     - 2.37
     - 2.99
     - 3.25
     - 2.17
   * - Output error when READY rises again (%)
     - at most 1
     - 0.035
     - 0.013
     - 0.009
     - 0.061
   * - Highest output, brownout and return (V)
     - at most 1.47
     - 1.4444
     - 1.4364
     - 1.4419
     - 1.4486
   * - Falls of READY in the line cases
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Output error when READY rises on the 100 us ramp (%)
     - at most 1
     - 0.012
     - 0.0004
     - 0.0006
     - 0.0026
   * - Highest output on the 100 us ramp (V)
     - at most 1.47
     - 1.4000
     - 1.3999
     - 1.4008
     - 1.4025

The highest output in the brownout comes on VIN's return, where the pass device leaves dropout
and its gate must slew up by the size of the step. With no load capacitance the peak is the same
within 0.1 mV at tt and ff_hot (runs of the brownout deck at 0 pF). On the 100 us ramp the
power-on reset releases late, near 1.62 V at tt and after the ramp's end at ss_cold, so READY
follows the wake's count there. READY rises at 98.7, 120.8, 101.5 and 85.2 us from the ramp's
start at tt, ss_cold, ss_hot and ff_hot. On a slower ramp the count ends first and READY waits
for VGOOD (doc/long_records.rst).

.. figure:: bruma_brownout.png

   Wake-up at 1 us, brownout to 1.45 V from 11 to 33 us, and the line cases from 38 us, tt, 5 mA,
   100 pF.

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
     - 63.42 / 62.95
     - 61.78 / 61.38
     - 66.60 / 65.89
     - 66.86 / 66.40
   * - PSRR at 1 MHz (dB)
     - 23.71 / 34.71
     - 22.33 / 30.81
     - 24.54 / 32.00
     - 26.58 / 41.65
   * - UGB, 0 pF (MHz)
     - 1.902 / 1.846
     - 1.485 / 1.444
     - 1.512 / 1.464
     - 2.328 / 2.258
   * - Phase margin, 0 pF (deg)
     - 93.9 / 92.9
     - 94.1 / 92.9
     - 95.6 / 94.4
     - 93.1 / 92.0
   * - Output noise (uVrms)
     - 43.08 / 42.54
     - 41.03 / 40.48
     - 48.18 / 47.26
     - 46.52 / 46.02
   * - Output at 1.65 V in (V)
     - 1.4000 / 1.4000
     - 1.4000 / 1.3999
     - 1.4000 / 1.4000
     - 1.4000 / 1.4001

The table comes from the model bench in the CI run, whose transistor side has the extracted
core and leaves. The model is fitted at 5 mA, so it holds best there. Its pass-device law reads high in deep
triode, so dropout well below 1.65 V is optimistic, and its first-order bias start-up makes the
start of the soft-start lag the transistors' by up to 0.17 V (doc/model.rst). Its injector has
one pole, so its PSRR at 1 MHz reads 7 to 15 dB below the transistors'.

Hard macro
----------

The macro is 223.7 by 222.9 um (49,854 um2, figure bruma_macro.area_um2), drawn by
layout/bruma_macro.py, which places the leaves' GDS and the logic block's routed GDS and writes
every wire between them. The core lies along the bottom with its ports on its upper edge. Above
it runs one channel of met3 tracks and met4 drops, and above that one row of leaves, from the
left: the VIN-good comparator, the power-on reset, the pass leaf under the VIN and VOUT pins,
the power-down network and the logic block, which sits over Cc and Cs, farthest from the input
pair. bruma_fb lies in the channel under the comparator and the reset, with its top under the
VOUT pin's sense wire and its FB pin 26 um from the core's INP. Every other block turns its
ports toward the channel.

.. figure:: bruma_macro_layout.png

   The macro, 224 by 223 um, with its pins named (doc/plot_layout.py). VIN, VSS and VOUT are at
   the top edge over the pass leaf, VREF at the left end of the channel, and EN, CLK and READY at
   its right end.

.. list-table::
   :header-rows: 1

   * - Pin
     - Metal, side
     - Width (um)
     - Current at most (mA)
     - Limit at 90 C (mA)
   * - VIN
     - met4, top, 141.4 to 146.3 um
     - 4.9
     - 5.1 (load and quiescent)
     - 33
   * - VSS
     - met4, top, 146.7 to 148.3 um
     - 1.6
     - 0.1
     - 10.9
   * - VOUT
     - met4, top, 115.1 to 118.7 um
     - 3.7
     - 5.0
     - 25
   * - VREF
     - met3, left, at 150.8 um
     - 0.4
     - 0
     - 2.7
   * - EN, CLK, READY
     - met3, right, at 150.1 (EN), 149.4 (CLK) and 148.7 um (READY)
     - 0.4
     - under 0.1
     - 2.7

The limits are the kit's DC current limits at 90 C for the pin's metal and width (met3 and
met4 6.8 mA/um). The VIN and VOUT pins are the upper ends of the pass leaf's 2.9 um buses, so
the IR drop from pin to load is the pass leaf's own (below): 2.71 mV on the VIN side and
2.60 mV on the VOUT side at 5 mA, as layout/bruma_pass.py estimates them. The pin shapes add
under 0.01 mV. The divider senses VOUT at the pin by a wire of its own, so the VOUT side's drop
sits inside the loop. The analog leaves and the logic block each take VIN and VSS through straps
of their own from the pins, 0.6 um wide, and the logic block's straps reach its own ring, so its
switching current does not flow in the core's supply.

The abstract, build/lef/bruma_macro.lef, is written by Magic's ``lef write -hide`` from the
macro's GDS (scripts/gds_lef.tcl, run by make): the size, each pin on its metal, and every other
shape as obstruction on each of li1 to met4. Nothing of the macro is drawn on met5.

Whole-macro wake
~~~~~~~~~~~~~~~~

macro_wake wakes the macro's whole extraction, with the logic block as the kit cells'
transistors and every wire between blocks, at 0.1 mA (14 kOhm) and 0 pF, where coupling from the
enables to PG shows most: EN rises at 0.1 us, READY rises, EN falls 0.5 us after READY and the run
ends 1.4 us later with READY down and the output falling. The deck prints no figure unless the
schedule holds to half a clock (256 clocks from SS_EN to SS_DONE, 64 from SS_DONE to READY), so a
count skipped in the transistor-level logic cannot pass. The figures below come from
``signoff sim`` of the deck at each corner on commit debe14a, four runs at once; DRC, LVS, the
extraction, the abstract, the area goal and the planted fault passed in ``signoff run
signoff/bruma_macro.toml`` on commit 7885ec1, whose layout and extraction are the same.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - EN rise to READY rise (macro_wake_ready)
     - at most 10 us
     - 7.726 us
     - 7.728 us
     - 7.727 us
     - 7.726 us
   * - Output against its settled value when READY rises (macro_wake_error)
     - at most 1%
     - under 0.0001%
     - under 0.0001%
     - under 0.0001%
     - under 0.0001%
   * - Highest output over the run (macro_wake_peak)
     - at most 1.47 V
     - 1.4059 V
     - 1.4141 V
     - 1.4104 V
     - 1.4019 V

The highest output at tt and the slow corners comes 2 to 3 ns after EN falls, and at ff_hot when
SS_DONE closes the soft-start bypass. The settled value is the output's mean over the 0.35 us
before EN falls, 0.12 us after READY. With device bypass on, an earlier deck raised READY one
clock early at ff_hot, a count that the simulator skipped (doc/design_notes.rst). The extraction
is Magic's, with each transistor's fingers merged and the parasitic capacitors under 0.1 fF
dropped, 98.3% of its capacitance kept (make).

Integration
~~~~~~~~~~~

- VIN and VSS must be strapped from the chip's supply to the top edge pins. VIN carries the
  load current, and the pin's 4.9 um is sized for 10 mA.
- VREF needs a quiet 0.70 V source of at most 10 kOhm. It draws no current in power-down.
- CLK, EN and READY are 0 to VIN logic. VREF, EN and CLK have a kit antenna diode
  (sky130_fd_pr__diode_pw2nd_05v5, 1 um2) beside the pin, because the chip routes them.
- The macro obstructs li1 to met4 over its whole area. met5 may pass over it, but not over the
  core (the lower 141 um) and never over the input pair (x 53 to 83 um, y 67 to 84 um from the
  macro's lower left corner), where the chip must place no fill on any layer either.
- The macro carries no fill. Metal fill must keep 1.34 um from Cc and Cs (the core's right half),
  bruma_fb's Cf and the MIMs of bruma_pwr and bruma_por.

Area
----

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
   * - Core (bias, error amplifier, injector, boost, Cc, Cs and Rz)
     - 216.0 by 140.6
     - 30,371
   * - bruma_pass (pass device and bleed)
     - 29.1 by 51.0
     - 1,487
   * - bruma_fb (divider and Cf)
     - 90.7 by 14.9
     - 1,355
   * - bruma_pwr (power-down network)
     - 44.6 by 67.4
     - 3,004
   * - bruma_por (power-on reset)
     - 51.4 by 48.8
     - 2,508
   * - bruma_uvlo (VIN-good comparator)
     - 62.3 by 70.9
     - 4,412
   * - Logic block, the flow's die with 106 cells (1,284 um2) and its ring
     - 29.4 by 70.7
     - 2,082
   * - Channel, pins, diodes and gaps
     -
     - 4,635
   * - Macro
     - 223.7 by 222.9
     - 49,854

Each figure is the block's bounding box in its GDS (signoff's CELL.area_um2 in
signoff/bruma_core.toml, signoff/bruma_blocks.toml and signoff/bruma_macro.toml), and the
macro's comes from ``signoff run signoff/bruma_macro.toml``. The macro meets its 50,000 um2 goal.
The attempts that brought it there from 54,527 um2 are in the design notes.

Pass leaf load path
~~~~~~~~~~~~~~~~~~~

Every conductor from the leaf's VIN port to the sources and from the drains to its VOUT port is
sized for 10 mA at the kit's DC current limits for 90 C, twice the load, and the IR drop at 5 mA
is estimated from the kit's sheet and cut resistances. layout/bruma_pass.py prints the table,
and tests/test_pass_layout.py fails if an item falls under its current or a side passes 5 mV.
The figures are the script's estimate, not an extraction, because extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Item, one side
     - Size
     - Current (mA)
     - Limit at 90 C (mA)
     - IR at 5 mA (mV)
   * - VIN or VOUT bus, met3 and met4
     - 2.90 um
     - 10
     - 19.7
     - 0.96 (VIN), 0.85 (VOUT)
   * - Bus via3
     - 749 (VIN), 868 (VOUT) cuts
     - 10
     - 360, 417
     - 0.02
   * - Source or drain strip, met2 to met4, one of 7
     - 2.30 um
     - 1.43
     - 6.44
     - 0.08
   * - Strip via2 and via3
     - 270 cuts each
     - 1.43
     - 129.6
     - 0.02
   * - Column via1, one of 140
     - 7 cuts
     - 0.071
     - 2.03
     - 0.02
   * - Column met1
     - 0.26 um
     - 0.071
     - 0.73
     - 0.05
   * - Column mcon
     - 13 cuts
     - 0.071
     - 4.68
     - 0.03
   * - Column li1 and licon
     - 0.17 um, 14 cuts
     - 0.071
     - no kit limit
     - 1.53
   * - Total
     -
     -
     -
     - 2.71 (VIN), 2.60 (VOUT), at most 5

The gate is fed from both ends of every row, and the script's estimate of its RC corner is
8.7 GHz (6.1 Ohm and 3.0 pF), far above the 200 MHz of the plan.

Curves
------

Each curve is drawn by doc/plot_curves.py from the CI run, with the core and the leaves
extracted. The cancellation leaves a notch in the PSRR near 1 MHz, where the
injection's phase and the loop's own rejection meet, and the model's one-pole injector misses it.

.. figure:: bruma_loop_gain.png

   Loop gain and phase at FB (Tian's method), 100 pF, 0.1 and 5 mA, at tt, ss_hot and ff_hot.

.. figure:: bruma_psrr.png

   PSRR from 10 Hz to 100 MHz at 5 mA, 0 and 100 pF, at every corner, with the model's curve at
   tt and at the worst corner at 10 kHz.

.. figure:: bruma_noise.png

   Output noise density at 5 mA at every corner with the injector running, reference source
   noiseless.

.. figure:: bruma_load_step.png

   Output for a 0.1 to 5 mA load step with 1 us edges, 0 and 100 pF, at tt and ss_hot.

.. figure:: bruma_release.png

   The load release of the same step at every corner, 0 and 100 pF: the peak at the end of the
   falling edge and the dip after it, with 1.40 V less 28 mV marked.

.. figure:: bruma_wake.png

   Wake-up, power-down at 12 us and a second wake at 14 us, tt, 5 mA, 100 pF.

.. figure:: bruma_core_layout.png

   The drawn core, 216 by 141 um, with Cc (top right) and Cs under it (doc/plot_layout.py).

.. figure:: bruma_pass_layout.png

   The pass leaf, 29 by 51 um: seven rows of 40 fingers between the VIN bus (left) and the VOUT
   bus (right), the bleed below, PG and IBL pins at the bottom (doc/plot_layout.py).

.. figure:: bruma_leaves_layout.png

   bruma_fb, bruma_pwr, bruma_por and bruma_uvlo from the left, on one scale
   (doc/plot_layout.py).

Open items
----------

The digitally trimmed output for a second supply rail, which the specification names as later
work, is not built. signoff/pending lists it as trimmed_rail.
