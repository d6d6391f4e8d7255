Long records
============

Two transients are too long for CI on the transistors: a 1 ms VIN ramp of the whole macro with EN
tied high, and a 1.65 to 1.98 V line step. We run them on the Verilog-A model of the regulator
with ``make records``, which is not part of ``make all`` or CI. The benches are in
benches/records.toml and the printed figures go to build/records.log, which is not kept.

Every figure below comes from the run of ``make records`` on 2026-12-26, on commit e99b946. In
each record the regulator is the Verilog-A model (model/bruma_ldo.va) with its card fitted at that
corner by model/fit.py, from block simulations that hold Magic's extraction of the core and the
schematics of the pass device and the power-down network. The model carries the supply-ripple
injector of the second revision. In the ramp record the sequencer is its RTL in d_cosim, and the
power-on reset, the VIN-good comparator, the clock gate at the pin and the output buffers are
simulated as transistors. No figure here is from a transistor-level run of the regulator.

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
   * - Output good, within 1% (us)
     - 782.6
     - 855.7
     - 710.9
   * - VIN when the output is good (V)
     - 1.409
     - 1.412
     - 1.408
   * - READY rises (us)
     - 893.0
     - 974.4
     - 812.1
   * - VIN when READY rises (V)
     - 1.607
     - 1.608
     - 1.608
   * - Output error when READY rises (%)
     - 0.0021
     - 0.0010
     - 0.0001
   * - READY rises, count
     - 1
     - 1
     - 1
   * - Highest output (V)
     - 1.4012
     - 1.4016
     - 1.4019
   * - Settled output (V)
     - 1.4000
     - 1.4000
     - 1.4000

The power-on reset still releases at 1.10 to 1.35 V, and the sequencer's count ends while the pass
device is in dropout. READY now waits for VGOOD, which rises as VIN passes 1.60 V, and comes 66
clocks later with the output within 0.003% of its settled value at every corner that ran. The
output had come within 1% about 100 us earlier, at VIN of 1.41 V. In the run of 2026-12-25,
before the comparator, READY rose at VIN of 1.11 to 1.36 V with the output 4.2 to 22.7% low.
READY rose once in each run, and the highest and the settled output stay inside the
specification's wake-up limits (at most 1.47 V, and 1.372 to 1.428 V).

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
     - 1.48
     - 1.94
     - 2.23
     - 1.50
   * - 5 mA, up, fall (mV)
     - 5.10
     - 6.28
     - 5.17
     - 3.83
   * - 5 mA, up, settling (us)
     - 0
     - 0
     - 0
     - 0
   * - 5 mA, down, rise (mV)
     - 4.93
     - 6.02
     - 4.70
     - 3.57
   * - 5 mA, down, fall (mV)
     - 1.41
     - 1.81
     - 1.94
     - 1.37
   * - 5 mA, down, settling (us)
     - 0
     - 0
     - 0
     - 0
   * - 0.1 mA, up, rise (mV)
     - 1.56
     - 2.01
     - 2.27
     - 1.44
   * - 0.1 mA, up, fall (mV)
     - 5.79
     - 7.34
     - 6.43
     - 4.34
   * - 0.1 mA, up, settling (us)
     - 0
     - 0
     - 0
     - 0
   * - 0.1 mA, down, rise (mV)
     - 5.73
     - 7.25
     - 6.28
     - 4.29
   * - 0.1 mA, down, fall (mV)
     - 1.52
     - 1.94
     - 2.17
     - 1.40
   * - 0.1 mA, down, settling (us)
     - 0
     - 0
     - 0
     - 0

The specification has no line-step row, so this record shows no failure. With the injector the
model's output moves against the edge: it dips by 3.8 to 7.3 mV as VIN rises and lifts by 3.6 to
7.3 mV as VIN falls, with at most 2.3 mV the other way, and never leaves the band within 1% of
its final value, so every settling time is 0. In the run of 2026-12-25, before the injector,
the output followed the edge by 24 to 37 mV. The model's PSRR at 1 MHz reads 9 to 17 dB below
the transistors' (doc/model.rst), and its excursion has not been checked against a
transistor-level line step. The brownout deck of signoff/bruma.toml runs the same step on the
transistors with the extracted core, and there READY stays high.

Run times
---------

Wall times in the run of 2026-12-26, two simulations at a time, one thread each, with the model
fit at the corner included. Other simulations of the project shared the machine for most of the
ramp record.

.. list-table::
   :header-rows: 1

   * - Record
     - Corner
     - Minutes
   * - ramp
     - tt
     - 19.4
   * - ramp
     - ss_hot
     - 17.5
   * - ramp
     - ff_hot
     - 22.0
   * - line
     - all four, two at a time
     - 0.8
