Long records
============

Two transients are too long for CI on the transistors: a 1 ms VIN ramp of the whole macro with EN
tied high, and a 1.65 to 1.98 V line step. We run them on the Verilog-A model of the regulator
with ``make records``, which is not part of ``make all`` or CI. The benches are in
benches/records.toml and the printed figures go to build/records.log, which is not kept.

Every figure below comes from the run of ``make records`` on 2026-12-25. In each record the
regulator is the Verilog-A model (model/bruma_ldo.va) with its card fitted at that corner by
model/fit.py, from block simulations that hold Magic's extraction of the core and the schematics of
the pass device and the power-down network. In the ramp record the sequencer is its RTL in
d_cosim, and the power-on reset, the clock gate at the pin and the output buffers are simulated
as transistors. No figure here is from a transistor-level run of the regulator.

Ramp record
-----------

The macro is built as in its top-level netlist, with the regulator model in place of bruma_ldo.
VIN rises from 0 to the corner's vdd in 1 ms and holds there for 100 us. EN is tied to VIN through
50 Ohm. CLK runs at 50 MHz through 50 Ohm with 1 ns edges and swings from 0 to VIN, as the pin
range allows. The output carries 280 Ohm (5 mA at 1.40 V) and 100 pF. The figures are read from
the waveforms as follows:

- The power-on reset releases where POR_N last rises through half of VIN.
- READY rises where it first crosses half of the corner's vdd, the level of the bridges into the
  sequencer. Its time counts from the start of the ramp.
- The settled output is the mean over the last 20 us, with VIN at vdd.
- The output error at READY is taken against that settled output.
- The output is good from its last entry into the band within 1% of the settled output.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_hot
   * - VIN at the power-on reset's release (V)
     - 1.350
     - 1.210
     - 1.095
   * - READY rises (us)
     - 757.5
     - 740.8
     - 560.6
   * - VIN when READY rises (V)
     - 1.364
     - 1.222
     - 1.110
   * - Output error when READY rises (%)
     - 4.21, fails
     - 14.8, fails
     - 22.7, fails
   * - Output good, within 1% (us)
     - 782.6
     - 855.7
     - 710.9
   * - VIN when the output is good (V)
     - 1.409
     - 1.412
     - 1.408
   * - Highest output (V)
     - 1.4015
     - 1.4018
     - 1.4021
   * - Settled output (V)
     - 1.4000
     - 1.4000
     - 1.4000

The ramp record fails at every corner it ran. The power-on reset releases at 1.10 to 1.35 V of
VIN, the sequencer runs its normal 7.7 us schedule, and READY rises while the pass device is still
in dropout. The output is then 4.2% (tt) to 22.7% (ff_hot) below its settled value, against the
specification's limit of 1% for the output error when READY rises. It comes within 1% only once
VIN reaches about 1.41 V, which is 25 us after READY at tt, 115 us at ss_hot and 150 us at ff_hot.
This is the open item por_slow_ramp, now seen in the whole macro, and the release thresholds
agree within 10 mV with the 1.10 to 1.35 V of the power-on reset's block bench. READY rose once in
each run. The highest and the settled output stay inside the specification's wake-up limits (at
most 1.47 V, and 1.372 to 1.428 V).

The ramp was not run at ss_cold.

Line record
-----------

Two copies of the regulator model share VIN, one loaded with 5 mA and one with 0.1 mA, each from an
ideal current sink with 100 pF. BIAS_EN, SS_EN and SS_DONE are tied to VIN, so both start woken.
The deck sets VIN itself, so the record starts from 1.65 V at every corner. VIN steps to 1.98 V
over 1 us at 10 us and back over 1 us at 31 us. The card is fitted at the corner's own vdd (1.80 V
at tt, 1.98 V at ff_hot), so at those corners the record starts away from the fit point.

Rise and fall are the largest excursions of VOUT above and below its value at the start of the
edge, up to the next step. The settling time runs from the start of the edge, so it includes the
1 us edge itself, to the last exit from 1% of the mean output over the last 1 us before the next
step.

.. list-table::
   :header-rows: 1

   * - Load, step, figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 5 mA, up, rise (mV)
     - 28.9
     - 36.8
     - 35.9
     - 23.9
   * - 5 mA, up, fall (mV)
     - 0
     - 0
     - 0
     - 0
   * - 5 mA, up, settling (us)
     - 1.08
     - 1.13
     - 1.12
     - 1.05
   * - 5 mA, down, rise (mV)
     - 0
     - 0
     - 0
     - 0
   * - 5 mA, down, fall (mV)
     - 29.1
     - 37.0
     - 36.2
     - 24.1
   * - 5 mA, down, settling (us)
     - 1.08
     - 1.13
     - 1.13
     - 1.05
   * - 0.1 mA, up, rise (mV)
     - 28.8
     - 35.8
     - 35.1
     - 24.9
   * - 0.1 mA, up, fall (mV)
     - 0.80
     - 0
     - 0.41
     - 1.91
   * - 0.1 mA, up, settling (us)
     - 1.10
     - 1.13
     - 1.14
     - 1.08
   * - 0.1 mA, down, rise (mV)
     - 0.42
     - 0
     - 0.13
     - 1.39
   * - 0.1 mA, down, fall (mV)
     - 29.0
     - 35.9
     - 35.1
     - 25.2
   * - 0.1 mA, down, settling (us)
     - 1.09
     - 1.13
     - 1.13
     - 1.07

The specification has no line-step row, so this record shows no failure. The output follows the
edge by 24 to 37 mV, most at the slow corners, and is back within 1% at most 0.14 us after the
edge ends. At 0.1 mA a small swing of up to 1.9 mV the other way follows the first excursion. At
ss_cold and ss_hot the output moves about 36 mV from 1.400 V, which takes it up to 9 mV past the
1.372 to 1.428 V bounds of the regulated-output rows. Those rows judge a settled output and not a
transient. The excursion depends on the model's supply coupling, which
is fitted from small-signal block runs. It has not been checked against a transistor-level line
step.

Run times
---------

Wall times in the run of 2026-12-25, two simulations at a time, one thread each, with the model
fit at the corner included.

.. list-table::
   :header-rows: 1

   * - Record
     - Corner
     - Minutes
   * - ramp
     - tt
     - 17.3
   * - ramp
     - ss_hot
     - 15.6
   * - ramp
     - ff_hot
     - 20.5
   * - line
     - all four, two at a time
     - 1.0

The whole ``make records`` took 37 minutes.
