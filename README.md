# BRUMA

BRUMA is a capless low-dropout regulator hard macro on SKY130. It supplies a quiet 1.40 V at 0.1 to 5 mA to the clock-and-data-recovery VCO of an optical-link receiver, from a 1.65 to 1.98 V input, over a -40 to 100 C junction range, with 0 to 100 pF and no external capacitor on its output. Its output noise is at most 60 uVrms from 10 Hz to 100 kHz. Between bursts it powers down, and a sequencer wakes it on a fixed schedule from a 50 MHz clock.

The loop is a two-stage Miller amplifier. A PMOS-input folded-cascode error amplifier drives the gate (PG) of a pfet_01v8 pass device. Cc (cap_mim_m3_1) in series with the nulling resistor Rz (res_high_po) runs from VOUT to PG. Cc splits the poles, and Rz, above 1/gm of the pass device at its lowest-gm load, keeps the feedforward zero in the left half-plane at every corner.

```
 VREF --> bruma_pwr --VREF_SS--> INN -+
                                      +-- bruma_ea --PG--+--> bruma_pass --+--> VOUT
 FB (divider in bruma_pass) ----> INP -+                  +--- bruma_comp --+
 bruma_bias --> bias currents of bruma_ea and of the bleed
 VIN --> bruma_por --POR_N--+
 EN, CLK --> AND ----------+--> bruma_seq --> buffers --> BIAS_EN, SS_EN, SS_DONE, READY
```

| Cell | Contents |
|---|---|
| cells/bruma_bias.spice | Beta multiplier on a res_high_po source resistor, start-up branch, power-down by BIAS_EN |
| cells/bruma_ea.spice | PMOS-input folded-cascode error amplifier |
| cells/bruma_comp.spice | Rz in series with Cc, VOUT to PG |
| cells/bruma_pass.spice | Pass device, 1:1 divider with a feedforward MIM, 20 uA bleed |
| cells/bruma_pwr.spice | Gate pull-up, VOUT pull-down, soft-start with its series switch, bypass and discharge |
| cells/bruma_por.spice | VIN power-on reset |
| cells/bruma_core.spice | Bias, error amplifier and compensation (the core to be drawn) |
| cells/bruma_ldo.spice | The analog regulator |
| cells/bruma.spice | The macro: regulator, power-on reset, clock gate, sequencer and its output buffers |
| rtl/bruma_seq.sv | Wake-up sequencer |
| model/bruma_ldo.va | Verilog-A model of the analog regulator, with model/bruma_ldo_model.spice (the wrapper with the ports of bruma_ldo) and model/fit.py (its block fits) |
| flow/ | The sequencer through the stock OpenROAD flow on sky130hd, slow and fast corners |
| layout/bruma_core.py | Layout of bruma_core, with layout/devices.py (transistor stacks, guard rings, poly resistors, MIM capacitors) and layout/plan.py (rows, channels and spines) |

## Layout

The core (bias, error amplifier and compensation) is drawn by layout/bruma_core.py with klayout.db on the kit's layers, and `make layout` writes build/layout/bruma_core.gds. It measures 181 by 130 um (23,671 um2, figure bruma_core.area_um2), of which Cc takes 59 by 59 um. Transistors stand in rows, each row in a guard ring of its own, with a channel of met2 tracks above it. Met3 stubs rise from each device's straps to its tracks, and met4 spines join a net's tracks across channels, to the left of the bias for the nets of the bias alone and to the right of the amplifier for the rest. The input pair is one common-centroid row (ABBA BAAB, three fingers a unit) with a dummy at each end, in a TAIL well with its own ring. The folded sinks and the PMOS mirror are interleaved pair by pair, and the beta multiplier's 1 unit sits between its two groups of four. Cc and Rz sit beside the PG spine. doc/bruma_core_layout.png is drawn by doc/plot_layout.py.

`signoff run signoff/bruma_core.toml` checks the drawn core: KLayout's and Magic's DRC with no error, an LVS match and its core_start row on the extraction at every corner. Its run in the clean-clone `.ci/run` of 2026-12-25 ended SIGNOFF PASS.

## Results

The datasheet, doc/datasheet.rst, gives every figure with its corner, its source and its run, with the main curves and the area. Below is the worst case over the corners tt, ss_cold, ss_hot and ff_hot of the specification. The column "Extracted core" is from the whole `signoff run signoff/bruma.toml` in the clean-clone `.ci/run` of 2026-12-25 on commit 08e368b, which ended SIGNOFF PASS, in which every bench simulates Magic's extraction of the core with its wiring capacitance, and the pass device, power-down network, power-on reset and kit cells as their schematics. The row core_start is from the `signoff run signoff/bruma_core.toml` of the same CI run. The column "Schematic" repeats the worst figure of the earlier run on the core's schematic with estimated wire loads, for comparison.

| Row | Limit | Extracted core | Where | Schematic |
|---|---|---|---|---|
| Phase margin, 0.1 and 5 mA, 0 to 100 pF | at least 45 deg | 60.0 deg | ff_hot, 0.1 mA, 100 pF | 60.2 deg |
| Output noise, 10 Hz to 100 kHz, 5 mA | at most 60 uVrms | 42.2 uVrms | ss_hot | 42.2 uVrms |
| PSRR at 10 kHz, 5 mA | at least 40 dB | 43.2 dB | ss_cold | 43.5 dB |
| PSRR at 1 MHz, 5 mA (stretch) | at least 20 dB | 5.5 dB, not met | ss_cold | 5.7 dB |
| Undershoot, 0.1 to 5 mA in 1 us | at most 100 mV | 77.1 mV | ss_hot, 100 pF | 74.7 mV |
| Settling to 1% | at most 3 us | 1.01 us | ss_hot, 100 pF | 1.01 us |
| Output at 5 mA, 1.65 V in | at least 1.372 V | 1.3999 V | ss_cold | 1.3999 V |
| Same, mean minus 3 sigma of 30 mismatch samples | at least 1.372 V | 1.3867 V | tt | 1.3865 V |
| Power-down release to READY | at most 10 us | 7.73 us | every corner | 7.73 us |
| Output error when READY rises | at most 1% | 0.011% | ss_hot, 5 mA, 100 pF | 0.0001% |
| Highest output during wake-up and power-down | at most 1.47 V | 1.403 V | ss_cold, 0 pF, 5 mA | 1.404 V |
| Output after a sequenced wake-up, tt | 1.386 to 1.414 V | 1.4000 to 1.4003 V | tt | 1.4000 to 1.4003 V |
| Output after a sequenced wake-up | 1.372 to 1.428 V | 1.3998 to 1.4005 V | every corner | 1.3999 to 1.4005 V |
| Bias start-up to within 5% | at most 1 us | 0.67 us | ss_hot | 0.48 us |
| Core alone, bias start-up to within 5% (core_start) | at most 1 us | 0.66 us | ss_hot | no row then |
| Quiescent current, no load, tt | at most 120 uA | 79.4 uA | tt | 79.4 uA |
| Power-down current, ff_hot (stretch) | at most 1 uA | 0.39 uA, of which 0.38 uA is the Liberty estimate of the sequencer | ff_hot | 0.39 uA |
| Model against transistors, PSRR at 10 kHz (model_psrr) | at most 3 dB | 0.036 dB (model and extraction) | ss_hot | no row then |
| Sequencer bench around the model, failed checks | 0 | 0 (RTL and model) | tt | no row then |
| Reset test in Icarus, unknown outputs | 0 | 0 (RTL) | | no row then |
| Sequencer setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 7.7 ns and 0.15 ns (routed by the stock flow) | slow, fast | no row then |
| Sequencer routing and design-rule violations | 0 | 0 (routed by the stock flow) | | no row then |

Two rows of the project's own, from the same run, wake the whole macro through a 10 us VIN ramp with EN tied to VIN:

| Row | Limit | Extracted core | Where | Schematic |
|---|---|---|---|---|
| Output after a 10 us VIN ramp with EN tied to VIN (own row) | 1.372 to 1.428 V | 1.4002 to 1.4005 V | every corner | 1.4002 to 1.4005 V |
| Output error when READY rises after that ramp (own row) | at most 1% | 0.0008% | ss_hot | 0% |

The extraction slows the bias start-up through the wiring on the beta multiplier's gates (doc/design_notes.rst). Each of the four planted faults (tests/faults/) was caught in that CI run: Cc at a tenth of its side fails pm, the amplifier's tail with half its units fails psrr_10k, a swapped pair unit fails the core's LVS, and READY at the soft-start count fails the sequencer bench.

## Pins

| Pin | Direction | Range |
|---|---|---|
| VIN | supply | 1.65 to 1.98 V, for every block and the sequencer |
| VSS | ground | |
| VOUT | output | 1.40 V, 0.1 to 5 mA, 0 to 100 pF |
| VREF | analog input | 0.70 V through a source impedance of up to 10 kOhm. No current flows in power-down |
| CLK | digital input | 50 MHz, 0 to VIN. Gated by EN at the pin |
| EN | digital input | High runs the regulator, low powers it down. Asynchronous. Hold EN low until VIN is above 1.65 V: on a slow VIN ramp the power-on reset can release at 1.10 to 1.35 V (pending row por_slow_ramp). A 10 us ramp with EN tied to VIN is covered by the por_wake rows |
| READY | digital output | High once the output is within 1% |

## Wake-up

EN low, or the power-on reset while VIN is not valid, holds the sequencer in reset, the bias off, PG pulled to VIN, VOUT pulled down, VREF_SS discharged and READY low. The reset is released through a two-stage synchroniser. The sequencer then raises BIAS_EN, waits 64 clocks, raises SS_EN (VREF_SS charges from VREF through the soft-start resistor), waits 256 clocks, raises SS_DONE (the bypass shorts the soft-start resistor) and raises READY 64 clocks later, 7.73 us after EN (wake bench, extracted core). The clock is stopped by EN at the pin and by a latch-based gate once READY is up.

## Running it

Two commands do the whole set-up on a fresh machine with the image's ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with its stock flow ($FLOW_HOME), Magic, Netgen, KLayout (its Python module in $PYTHON_EXE) and sky130A kit. Both build the sequencer, the model and the core's GDS first. The first runs the main job, the whole macro waking, powering down and waking again at the typical corner with 5 mA and 100 pF. The second runs the tests of the measurement, checking and plotting code.

    make wake
    make test

The project needs the sign-off tool `signoff`, which judges the drawn core (DRC, LVS, extraction and its own row) and every row of the specification at every corner:

    make signoff

`make crossings` runs the shortest benches at the corner crossings outside CI, `make records` runs the long records on the model (doc/long_records.rst), and `make flow` takes the sequencer through the stock flow into build/flow. doc/plot_curves.py draws the datasheet's curves from a sign-off run folder.

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists every part not built yet. `.ci/run` builds everything, runs the tests and runs `signoff run` on each configuration in signoff/.

## Documents

- doc/datasheet.rst: the datasheet, with every figure, its corner, its source and its run.
- doc/model.rst: the Verilog-A model, its fit and its agreement with the transistors.
- doc/long_records.rst: records too long for CI, run on the model by `make records`.
- doc/design_review.rst: the plan review, with the run or test that covers each finding.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/corner_crossings.rst: the shortest benches at the crossings of the specification's ranges.
- benches/run_times.rst: the run time of each bench at the typical corner.
