# BRUMA

BRUMA is a capless low-dropout regulator hard macro on SKY130, drawn and assembled: 223.7 by 222.9 um (49,854 um2), with VIN, VSS and VOUT on met4 at its top edge, VREF, EN, CLK and READY on met3 at the ends of its channel, an abstract in LEF, and nothing drawn on met5. The core lies along the bottom, one channel of wires above it, and one row of leaves above that: the VIN-good comparator, the power-on reset, the pass device under the VIN and VOUT pins, the power-down network and the routed logic block. `make macro` writes build/layout/bruma_macro.gds and build/lef/bruma_macro.lef, and `signoff run signoff/bruma_macro.toml` signs the whole macro off: DRC and LVS flat, with the logic as transistors, its abstract, its area and a wake of its whole extraction at every corner.

![The hard macro with its pins](doc/bruma_macro_layout.png)

It supplies a quiet 1.40 V at 0.1 to 5 mA to the clock-and-data-recovery VCO of an optical-link receiver, from a 1.65 to 1.98 V input, over a -40 to 100 C junction range, with 0 to 100 pF and no external capacitor on its output. Its output noise is at most 60 uVrms from 10 Hz to 100 kHz. Between bursts it powers down, and a sequencer wakes it on a fixed schedule from a 50 MHz clock.

The loop is a two-stage Miller amplifier. A PMOS-input folded-cascode error amplifier drives the gate (PG) of a pfet_01v8 pass device. Cc (cap_mim_m3_1) in series with the nulling resistor Rz (res_high_po) runs from VOUT to PG. Cc splits the poles, and Rz, above 1/gm of the pass device at its lowest-gm load, keeps the feedforward zero in the left half-plane at every corner.

Above the loop's crossover Cc holds PG to the quiet output, so supply ripple would appear whole as the pass device's Vsg. A sense capacitor Cs from VIN injects into the folding node FOLDN the current that PG needs to follow VIN, and the amplifier's NMOS cascode carries it into PG. A slew boost pulls PG up when the output rises about 28 mV above its set point after a load release, and the amplifier's cascodes wait for SS_EN, so the gate pull-up owns PG while the bias starts.

READY means that the output is good. It is the sequencer's count and VGOOD, the output of bruma_uvlo, a continuous-time comparator of a res_high_po divider of VIN against VREF that reads good above 1.60 V and not good below 1.55 V. A sag of VIN below 1.55 V, down to 1.45 V in the brownout deck, lowers READY at once and leaves the regulator running, and READY returns 66 clocks after VIN is back above 1.60 V. A short dip far below the input range fails: with VIN at 0.5 V for 5 us at ss_cold the power-on reset does not fire, READY stays high through the dip and rises again before the output is within 1%.

```
 VREF --> bruma_pwr --VREF_SS--> INN -+
                                      +-- bruma_ea --PG--+--> bruma_pass --+--> VOUT
 FB (divider in bruma_fb) ------> INP -+     ^   ^        +--- bruma_comp --+
 VIN --> bruma_src (Cs) --FOLDN--------------+   |
 FB, VREF_SS, VOUT --> bruma_boost --mirror gate-+
 bruma_bias --> bias currents of bruma_ea, bruma_src and the bleed
 VIN --> bruma_por --POR_N------+
 VIN, VREF, EN --> bruma_uvlo --VGOOD--+
 EN, CLK --> AND ---------------+--> bruma_seq --> buffers --> BIAS_EN, SS_EN, SS_DONE, READY
```

| Cell | Contents |
|---|---|
| cells/bruma_bias.spice | Beta multiplier on a res_high_po source resistor, start-up branch, power-down by BIAS_EN, cascode hold until SS_EN |
| cells/bruma_ea.spice | PMOS-input folded-cascode error amplifier |
| cells/bruma_src.spice | Supply-ripple injector: Cs from VIN into FOLDN through an enable switch, and its sense bias units |
| cells/bruma_boost.spice | Load-release boost: an offset comparator of FB against VREF_SS on OUT that pulls the mirror's gate |
| cells/bruma_comp.spice | Rz in series with Cc, VOUT to PG |
| cells/bruma_pass.spice | Pass device and 12 of the 16.4 uA bleed (the release boost's tail draws the rest) |
| cells/bruma_fb.spice | 1:1 divider of four res_high_po units with a feedforward MIM |
| cells/bruma_pwr.spice | Gate pull-up, VOUT pull-down, soft-start with its series switch, bypass and discharge |
| cells/bruma_por.spice | VIN power-on reset |
| cells/bruma_uvlo.spice | VIN-good comparator: a 32-unit res_high_po divider of VIN against VREF, hysteresis by a shorted divider unit, biased from EN |
| cells/bruma_core.spice | Bias, error amplifier, injector, boost and compensation (the drawn core) |
| cells/bruma_ldo.spice | The analog regulator |
| cells/bruma.spice | The macro for the benches of signoff/bruma.toml: regulator, power-on reset, comparator, clock gate, the sequencer in d_cosim and its output buffers |
| cells/bruma_macro.spice | The drawn macro's schematic: regulator, power-on reset, comparator, the logic block's routed netlist and the antenna diodes |
| rtl/bruma_seq.sv | Wake-up sequencer |
| rtl/bruma_digital.sv | The macro's logic block: the clock gate at the CLK pin, the sequencer and a buffer on each output |
| model/bruma_ldo.va | Verilog-A model of the analog regulator, with model/bruma_ldo_model.spice (the wrapper with the ports of bruma_ldo) and model/fit.py (its block fits) |
| flow/ | The logic block through the stock OpenROAD flow on sky130hd, slow and fast corners, in a die for its slot in the macro with its own ring |
| layout/bruma_core.py | Layout of bruma_core, with layout/devices.py (transistor stacks, guard rings, poly resistors, MIM capacitors) and layout/plan.py (rows, channels and spines) |
| layout/bruma_pass.py, bruma_fb.py, bruma_pwr.py, bruma_por.py, bruma_uvlo.py | Layouts of the leaves; bruma_pass.py prints its load path's current and IR budget |
| layout/bruma_macro.py | The hard macro: places the leaves and the logic block and writes every wire between them |
| scripts/merge_fingers.py | Merges the extracted fingers of the pass leaf and of the macro for the benches |
| scripts/digital_spice.py | Types out the logic block's routed netlist (the flow's DEF) as SPICE for the macro's schematic |
| scripts/gds_lef.tcl | Magic script that writes a block's abstract from its GDS |

## Layout

The core (bias, error amplifier, supply-ripple injector, release boost and compensation) is drawn by layout/bruma_core.py with klayout.db on the kit's layers, and `make layout` writes build/layout/bruma_core.gds. It measures 216 by 141 um (30,371 um2, figure bruma_core.area_um2), of which Cc takes 59 by 59 um and Cs, hung 1.7 um under it, 67 by 67 um. Transistors stand in rows, each row in a guard ring of its own, with a channel of met2 tracks above it. Met3 stubs rise from each device's straps to its tracks, and met4 spines join a net's tracks across channels, to the left of the bias for the nets of the bias alone and to the right of the amplifier for the rest. The input pair is one common-centroid row (ABBA BAAB, three fingers a unit) with a dummy at each end, in a TAIL well with its own ring. The folded sinks, with the injector's six sense bias units among them, and the PMOS mirror are interleaved pair by pair, and the beta multiplier's 1 unit sits between its two groups of four. The release boost's load mirror has a well of its own on OUT, with the boost's NMOS beside it. The enables take spines beside IBL and VIN, away from INP and PG. Cc, Cs and Rz sit beside the PG and SENSE spines. doc/bruma_core_layout.png is drawn by doc/plot_layout.py.

The leaves are drawn by a script each, with the same helpers, and `make layout` writes their GDS to build/layout:

| Leaf | Size | Drawn as |
|---|---|---|
| bruma_pass | 29.1 by 51.0 um (1,487 um2) | 280 fingers of 5 um in 7 rows of 40 that share source and drain, source and drain strips on met2 to met4 over each row, VIN and VOUT buses of 2.9 um on met3 and met4 down either side, PG into each row from both ends, in a VIN well with its ntap ring; the bleed below the array; a VSS ptap ring around all |
| bruma_fb | 90.7 by 14.9 um (1,355 um2) | six strips in one row, dummy, XRU1, XRL1, XRL2, XRU2, dummy (A B B A), in a VSS ring, Cf beside |
| bruma_pwr | 44.6 by 67.4 um (3,004 um2) | switches in one row, RSS in five straight segments, Css below |
| bruma_por | 51.4 by 48.8 um (2,508 um2) | devices in one row, CD and CY above it |
| bruma_uvlo | 62.3 by 70.9 um (4,412 um2) | 54 strips under one resistor implant, dummy, the 32 divider units interleaved upper and lower about their centre, dummy, then the 20 bias units; the devices in two rows |

layout/bruma_pass.py prints each strap's width and each cut array's count against its current at the kit's 90 C limits (10 mA, twice the load), and its estimate of the IR drop at 5 mA from the kit's sheet and cut resistances: 2.71 mV from the leaf's VIN port to the sources and 2.60 mV from the drains to its VOUT port, of which 1.49 mV on each side is the licon to the diffusion. tests/test_pass_layout.py fails if an item falls under its current or either drop passes 5 mV. The divider's top is its own VOUT port, which the macro joins to the VOUT pin apart from the pass leaf's drain strap, so that the strap's drop sits inside the loop; here both ports are the net VOUT of bruma_ldo. doc/bruma_pass_layout.png and doc/bruma_leaves_layout.png (bruma_fb, bruma_pwr, bruma_por and bruma_uvlo from the left) are drawn by doc/plot_layout.py.

`signoff run signoff/bruma_blocks.toml` checks the leaves: DRC, LVS and extraction of each, and one row on each leaf alone at every corner (pass_leak, fb_ratio, pwr_ss_error, por_release, uvlo_rise), with a planted fault that draws one divider unit 1 um short, which LVS passes and fb_ratio fails. The pass leaf's 280 extracted fingers made the whole-macro benches twice as slow, so the pass leaf is signed off and simulated on Magic's extraction with each transistor's fingers merged (build/extracted/bruma_pass_merged.spice, every capacitor kept), which `make layout` writes.

layout/bruma_macro.py places the core, the leaves' GDS and the logic block's routed GDS from the flow, and writes each wire between them. The core's ports, every leaf's ports and the logic block's pins face one channel above the core, where each net has a met3 track and met4 drops to its ports. The tracks are packed onto levels 0.7 um apart, and the script stops with an error if two drops of different nets meet. bruma_fb lies in the channel over the core's upper band, its top under the VOUT pin, so that a wire of its own senses VOUT at the pin. The analog leaves and the logic block take VIN and VSS through straps of their own from the pins, and the logic block's reach its own ring, so its switching current does not flow in the core's supply. VREF, EN and CLK each have a kit antenna diode beside the pin. The script prints each pin with its metal, place and DC limit. The abstract is written by Magic's `lef write -hide` (scripts/gds_lef.tcl). doc/bruma_macro_layout.png is drawn by doc/plot_layout.py, and doc/datasheet.rst gives the pin table, the IR drop from pin to load and the integration notes.

`signoff run signoff/bruma_core.toml` checks the drawn core: KLayout's and Magic's DRC with no error, an LVS match and its core_start row on the extraction at every corner. Its run in the clean-clone `.ci/run` of 2026-12-25 ended SIGNOFF PASS.

## Results

The datasheet, doc/datasheet.rst, gives every figure with its corner, its source and its run, with the main curves and the areas. Below is the worst case over the corners tt, ss_cold, ss_hot and ff_hot of the specification, from `signoff run signoff/bruma.toml` in the clean-clone `.ci/run` on commit 8dae756, in which every bench simulates Magic's extraction of the core and of each drawn leaf with its wiring capacitance (the pass leaf with its fingers merged), and the kit cells as their schematics. Mismatch rows are signed off at tt. The column "Schematic leaves" repeats the figure of the second revision and the VIN-good READY (the figure runs on ab7fa29, the uvlo bench on e99b946 and the clean-clone CI on 577e5e2), with the core extracted and the leaves as schematics.

| Row | Limit | Drawn leaves | Where | Schematic leaves |
|---|---|---|---|---|
| Phase margin, 0.1 and 5 mA, 0 to 100 pF | at least 45 deg | 52.6 deg | ff_hot, 0.1 mA, 100 pF | 52.4 deg |
| Output noise, 10 Hz to 100 kHz, 5 mA | at most 60 uVrms | 47.3 uVrms | ss_hot | 47.3 uVrms |
| PSRR at 10 kHz, 5 mA, 0 and 100 pF | at least 40 dB | 61.4 dB | ss_cold, 0 pF | 60.9 dB |
| PSRR at 1 MHz, 5 mA, 0 and 100 pF (stretch) | at least 20 dB | 30.8 dB | ss_cold, 100 pF | 30.8 dB |
| Undershoot, 0.1 to 5 mA in 1 us | at most 100 mV | 86.2 mV | ss_hot, 100 pF | 84.9 mV |
| Settling to 1% | at most 3 us | 1.01 us | ss_hot, 100 pF | 1.01 us |
| Output at 5 mA, 1.65 V in | at least 1.372 V | 1.3999 V | ss_cold | 1.3999 V |
| Same, mean minus 3 sigma of 30 mismatch samples | at least 1.372 V | 1.3864 V | tt | 1.3872 V (tt) |
| Power-down release to READY | at most 10 us | 7.73 us | every corner | 7.73 us |
| Output error when READY rises | at most 1% | 0.032% (0fbe8e8) | ss_hot, 0.1 mA, 100 pF | 0.017% |
| Highest output during wake-up and power-down | at most 1.47 V | 1.431 V | ff_hot, 5 mA, 0 pF | 1.425 V |
| Output after a sequenced wake-up, tt | 1.386 to 1.414 V | 1.4000 to 1.4004 V | tt | 1.4000 to 1.4004 V |
| Output after a sequenced wake-up | 1.372 to 1.428 V | 1.3999 to 1.4006 V | every corner | 1.3999 to 1.4007 V |
| Bias start-up to within 5% | at most 1 us | 0.68 us | ss_hot | 0.69 us |
| Core alone, bias start-up to within 5% (core_start) | at most 1 us | 0.67 us | ss_hot | 0.69 us |
| Quiescent current, no load, tt, from VIN, EN and VREF | at most 120 uA | 89.3 uA, of which 2.6 uA is the VIN-good comparator's, with the sequencer at its Liberty leakage. The logic block's clock path keeps switching at 50 MHz after READY and is not in this figure, so the macro draws more with the clock running | tt | 92.7 uA |
| Power-down current, ff_hot (stretch) | at most 1 uA | 0.60 uA, of which 0.59 uA is the Liberty estimate of the sequencer | ff_hot | 0.60 uA |
| Model against transistors, PSRR at 10 kHz (model_psrr) | at most 3 dB | 0.71 dB | ss_hot | 1.16 dB |
| Sequencer bench around the model, failed checks | 0 | 0 | tt | 0 |
| Reset test in Icarus, unknown outputs | 0 | 0 | | 0 |
| Logic block setup and hold slack, slow and fast Liberty, 5% derate (the sequencer alone on 8dae756) | at least 0 ns | 7.64 ns and 0.17 ns (CI run on ea079c6) | slow, fast | 7.69 ns and 0.15 ns |
| Logic block routing and design-rule violations | 0 | 0 (CI run on ea079c6) | | 0 |

Since commit 0fbe8e8 the six whole-macro decks (wake, iq, pd, porwake, ramp, brownout) solve with KLU, which CI needed to stay under 30 minutes with the macro's sign-off beside it. In the clean-clone `.ci/run` on that commit, which ended SIGNOFF PASS for every configuration, the four output errors when READY rises moved (figures marked 0fbe8e8), all under 0.05% of the 1% limit, and every other figure moved by under 0.5% of itself.

Rows of the project's own, from the same run:

| Row | Limit | Drawn leaves | Where | Schematic leaves |
|---|---|---|---|---|
| Highest output after the load falls from 5 to 0.1 mA in 1 us, 0 and 100 pF (release_peak) | at most 1.47 V | 1.4585 V | ss_hot, 0 pF | 1.452 V |
| Lowest output in the 3 us after that fall, below the settled output, 0 and 100 pF (release_dip) | at most 28 mV | 22.4 mV | ff_hot, 100 pF | 51 mV, no row |
| Output rise between EN and SS_EN, both wakes (wake_glitch) | at most 50 mV | 12.2 mV | ff_hot, 0.1 mA, 0 pF | 20.7 mV |
| Lowest PSRR from 10 Hz to 100 MHz, 5 mA, 0 and 100 pF (psrr_floor) | at least -3 dB | 1.5 dB | ss_hot, 0 pF | 1.8 dB |
| PSRR at 1 MHz, held once met (psrr_1m_held) | at least 20 dB | 30.8 dB | ss_cold, 100 pF | 30.8 dB |
| PSRR at 1 MHz, mean minus 3 sigma of 30 mismatch samples (psrr_1m_mismatch) | at least 20 dB | 27.0 dB | tt, 100 pF | 26.9 dB (tt) |
| Output after a 10 us VIN ramp with EN tied to VIN (por_wake) | 1.372 to 1.428 V | 1.4003 to 1.4006 V | every corner | 1.4003 to 1.4007 V |
| Output error when READY rises after that ramp (por_wake_ready_error) | at most 1% | 0.0046% (0fbe8e8) | ss_hot | 0.0051% |
| VIN at which VGOOD rises (uvlo_rise) | 1.56 to 1.64 V | 1.6015 to 1.6021 V | every corner | 1.5999 to 1.6004 V |
| VIN at which VGOOD falls (uvlo_fall) | 1.48 to 1.60 V | 1.5483 to 1.5491 V | every corner | 1.5498 to 1.5506 V |
| Hysteresis (uvlo_hysteresis) | at least 20 mV | 52.7 mV | ff_hot | 49.9 mV |
| VIN points from 0.8 to 1.5 V that read good (uvlo_low) | 0 | 0 | every corner | 0 |
| Rising threshold, mean less and plus 3 sigma of 30 samples (uvlo_rise_mismatch) | 1.56 to 1.64 V | 1.5894 to 1.6143 V | tt | 1.5867 to 1.6135 V |
| Output error when READY rises, 100 us VIN ramp with EN tied to VIN (ramp_ready_error) | at most 1% | 0.022% (0fbe8e8) | ss_hot | 0.012% |
| Highest output on that ramp (ramp_peak) | at most 1.47 V | 1.4016 V | ff_hot | 1.4025 V |
| READY low after VIN passes 1.55 V in a brownout to 1.45 V (brownout_fall) | at most 2 us | 0.91 us | ss_cold | 0.56 us |
| READY high again after VIN starts its return (brownout_return) | at most 10 us | 3.93 us | ss_hot | 3.25 us |
| Output error when READY rises again (brownout_ready_error) | at most 1% | 0.041% (0fbe8e8) | ff_hot | 0.061% |
| Highest output through the brownout (brownout_peak) | at most 1.47 V | 1.4477 V | ff_hot | 1.4486 V |
| Falls of READY in the line step and the 1 MHz ripple at 1.65 V (line_ready_drops) | 0 | 0 | every corner | 0 |

Each drawn leaf holds one row of its own on its extraction alone at every corner, in `signoff run signoff/bruma_blocks.toml` of the same CI run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| Pass leaf, current from VIN into VOUT with PG at VIN and VOUT at 0 V (pass_leak) | at most 0.3 uA | 0.0018 uA | ff_hot |
| Divider, FB / VOUT against 0.5 (fb_ratio) | at most 0.05% | 3e-12% (equal bodies, no mismatch drawn) | ss_hot |
| Power-down network, VREF_SS against VREF 5.12 us after SS_EN, through 10 kOhm (pwr_ss_error) | at most 0.5% | 0.18% | ss_hot |
| Power-on reset, VIN at which POR_N releases on a 1 ms ramp (por_release) | at least 1.0 V | 1.109 V | ff_hot |
| VIN-good comparator, VIN at which VGOOD rises (uvlo_rise) | 1.56 to 1.64 V | 1.6014 to 1.6021 V | every corner |

The assembled macro holds three rows of its own, from one wake of its whole extraction with the logic block as transistors at 0.1 mA and 0 pF, in `signoff sim` of benches/macro_wake.sp at each corner on commit debe14a, and its DRC, LVS, extraction, abstract, area goal and planted fault passed in `signoff run signoff/bruma_macro.toml` on commit 7885ec1:

| Row | Limit | Worst | Where |
|---|---|---|---|
| EN rise to READY rise (macro_wake_ready) | at most 10 us | 7.728 us | ss_cold |
| Output against its settled value when READY rises (macro_wake_error) | at most 1% | under 0.0001% | every corner |
| Highest output over the wake and the power-down (macro_wake_peak) | at most 1.47 V | 1.4141 V | ss_cold |
| Macro area (goal) | at most 50,000 um2 | 49,854 um2 | |

The cancellation costs 12 uA of quiescent current and about 5 uVrms of noise at ss_hot (its sense bias units; Cs itself adds none), and the extra pole on FOLDN and the boost's input cost about 8 degrees of phase margin at ff_hot. The release boost now mirrors its pair's excess current, so it lets go as the output falls back through its threshold, and the dip after a release with 100 pF is 22.4 mV at ff_hot, where it was 51 mV. Its tail takes four bleed units, so the bleed from VOUT fell from 20.2 to 16.4 uA at tt and the quiescent current with it. The extraction slows the bias start-up through the wiring on the beta multiplier's gates (doc/design_notes.rst). Ten planted faults (tests/faults/) are run by `signoff run`: Cc at a tenth of its side fails pm, Cs at a tenth of its side fails psrr_1m_held, the amplifier's tail with half its units fails noise, a swapped pair unit fails the core's LVS, READY at the soft-start count and READY cleared by VGOOD on a clock edge alone each fail the sequencer bench, the join of the comparator's divider strings drawn one unit low fails uvlo_rise, a divider unit of bruma_fb drawn 1 um short, which LVS passes, fails fb_ratio (0.34% at every corner), and SS_EN and SS_DONE swapped where the macro's channel meets bruma_pwr's pins fail the macro's LVS.

## Pins

| Pin | Direction | Range |
|---|---|---|
| VIN | supply | 1.65 to 1.98 V, for every block and the sequencer |
| VSS | ground | |
| VOUT | output | 1.40 V, 0.1 to 5 mA, 0 to 100 pF |
| VREF | analog input | 0.70 V through a source impedance of up to 10 kOhm. No current flows in power-down |
| CLK | digital input | 50 MHz, 0 to VIN. Gated by EN at the pin |
| EN | digital input | High runs the regulator, low powers it down. Asynchronous. May be tied to VIN. Raised soon after VIN comes up, it waits for the power-on reset |
| READY | digital output | High once the wake-up has ended and VIN is above the VIN-good threshold, with the output within 1%. Falls at once when VIN sags below 1.55 V, for sags down to 1.45 V. A short dip far below the input range fails: with VIN at 0.5 V for 5 us at ss_cold the power-on reset does not fire, READY stays high through the dip and rises again before the output is within 1%. VREF must be valid for READY to mean anything, because the loop and the comparator both use it: with VREF absent VGOOD reads good |

## Wake-up

EN low, or the power-on reset while VIN comes up from 0 V until its release, holds the sequencer in reset, the bias off, PG pulled to VIN, VOUT pulled down, VREF_SS discharged and READY low. The power-on reset does not fire on a later dip of VIN to 0.5 V or 0.8 V. The reset is released through a two-stage synchroniser. The sequencer then raises BIAS_EN, waits 64 clocks, raises SS_EN (VREF_SS charges from VREF through the soft-start resistor), waits 256 clocks, raises SS_DONE (the bypass shorts the soft-start resistor) and raises READY 64 clocks later, 7.73 us after EN (wake bench, extracted core and leaves). These times hold once the power-on reset has released. After a fast VIN ramp it releases well after VIN is in range, and an EN raised before that waits for it: with a 1 us ramp and EN raised 1 us later, READY comes more than 10 us after EN at tt and at ss_cold. EN stops the clock at the pin. Once READY is up, or while the sequencer is held in reset, a latch-based gate stops the sequencer's clock, but the clock gate at the pin and the clock buffers ahead of the latch keep switching while EN is high.

READY also needs VGOOD. VGOOD low clears READY at once, without the clock, because the gate has stopped it. The gate then opens, and VGOOD's return passes two synchroniser stages and a wait of 64 clocks before READY rises again. A sag only lowers READY: the bias, the soft-start and the loop keep running, so the output rides through a brownout as far as its dropout allows, and READY returns 2.4 to 3.9 us after VIN starts to come back from 1.45 V (brownout deck, extracted core and leaves, clean-clone CI on commit 8dae756), where a restarted wake would take over 8 us. With EN tied to VIN on a slow ramp, the wake can end before VIN is good, and READY then waits for VGOOD.

## Running it

Two commands do the whole set-up on a fresh machine with the image's ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with its stock flow ($FLOW_HOME), Magic, Netgen, KLayout (its Python module in $PYTHON_EXE) and sky130A kit. Both build the sequencer, the model, the GDS of the core and of every leaf, and the pass leaf's merged extraction first. The first runs the main job, the whole macro waking, powering down and waking again at the typical corner with 5 mA and 100 pF. The second runs the tests of the measurement, checking and plotting code.

    make wake
    make test

The project needs the sign-off tool `signoff`, which judges the drawn core, the drawn leaves and the assembled macro (DRC, LVS, extraction, the macro's abstract and each block's own row) and every row of the specification at every corner:

    make signoff

`make crossings` runs the shortest benches at the corner crossings outside CI, `make records` runs the long records on the model (doc/long_records.rst), and `make flow` takes the sequencer through the stock flow into build/flow. doc/plot_curves.py draws the datasheet's curves from a sign-off run folder, or from `signoff sim` folders of the plotted benches copied under one spec folder.

Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists every part not built yet. `.ci/run` builds everything, runs the tests and runs `signoff run` on each configuration in signoff/.

## Documents

- doc/datasheet.rst: the datasheet, with every figure, its corner, its source and its run.
- doc/model.rst: the Verilog-A model, its fit and its agreement with the transistors.
- doc/long_records.rst: records too long for CI, run on the model by `make records`.
- doc/design_review.rst: the plan review, with the run or test that covers each finding.
- doc/design_notes.rst: design failures met so far, with cause and fix.
- doc/corner_crossings.rst: the shortest benches at the crossings of the specification's ranges.
- benches/run_times.rst: the run time of each bench at the typical corner.
