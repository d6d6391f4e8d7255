Plan review
===========

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand and ran no simulation. A second reading of the plan added cases C1 to
C3. The plan for the drawn core, the model and the logic had its own review, whose findings
are D1 to D5, and the plan of the second revision another, whose findings are E1 to E5, with
Em1 to Em4 for its minor findings on the VIN-good comparator. The plan for the drawn macro had a
fourth review, whose findings are F1 to F5, with Fm1 and Fm2 for its minor findings. The table
keeps each finding in our own terms, with the run or test that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 0.1 mA and 100 C the pass device sits in moderate inversion, gm2 is 2.0 mS, p2 at
       100 pF falls near 3 MHz and the ff_hot phase margin drops to 39 to 46 degrees.
     - serious
     - Larger pass device, UGB window 1.5 to 2.5 MHz, Rz of at least 4/gm2 at the lowest-gm load.
     - pm row at every corner, 0.1 mA, 100 pF; loop bench prints UGB and gain margin.
   * - R2
     - Sized for 0.15 V, the pass device is in triode at 1.65 V and 5 mA, A2 is about 1 and
       PSRR at 10 kHz falls to 39 to 42 dB.
     - serious
     - Pass device saturated at 5 mA with 0.25 V across it at ss_hot.
     - psrr_10k row at ss_hot and ss_cold.
   * - R3
     - The divider's Thevenin resistance and the input-pair gate make a pole at 13 to 64 MHz
       that costs up to 12 degrees.
     - serious
     - MIM feedforward capacitor across the upper divider resistor.
     - pm row; loop bench prints the divider gain at the UGB and a decade above it.
   * - R4
     - A bias stuck at zero passes the start-up row, the supply row and the phase-margin code.
     - serious
     - Every bench checks VOUT within 2% and the bias current above half its typical value
       before it prints a figure. The phase-margin code fails on a loop gain with no 0 dB
       crossing.
     - bias_start row at every corner; tests/test_meas.py.
   * - R5
     - A fast gate pull-up at power-down couples through Cc and lifts an unloaded VOUT to 1.8 V.
     - serious
     - Weak pull-up (PG rises over at least 1 us) and a VOUT pull-down in bruma_pwr.
     - wake_peak row, whose bench powers down and wakes a second time.
   * - R6
     - The drawn core has no configuration that runs DRC, LVS and extraction.
     - serious
     - A configuration of kind analog for bruma_core once it is drawn.
     - signoff/bruma_core.toml (DRC, LVS, extraction and the core_start row).
   * - R7
     - The CPU budget counted only the wake runs.
     - minor
     - Every bench is counted and timed.
     - benches/run_times.rst and the CI log.
   * - R8
     - The sequencer draws no current in d_cosim, while its flip-flops at 50 MHz would break
       the power-down row.
     - minor
     - Clock gated in power-down and after READY; Liberty leakage added to iq and ipd.
     - iq and power_down rows, which print the logic part apart. After READY only the
       sequencer's clock stops. The clock gate at the pin and the buffers ahead of the latch
       keep switching while EN is high, which the iq row leaves out.
   * - R9
     - The error amplifier's upper swing was short of the larger pass device's Vsg at ff_hot.
     - minor
     - Upper swing to VIN - 0.2 V.
     - pm and function rows at ff_hot, 0.1 mA.
   * - C1
     - EN held high while VIN ramps leaves the flip-flops in any state with no reset, and
       READY can rise with the output off.
     - serious
     - VIN power-on reset (bruma_por) ANDed with EN ahead of the reset synchroniser.
     - tests/seq_powerup_tb.sv holds the locked state with EN high and shows the power-on reset
       pulse clearing it. The por_wake rows of the project's own configuration run the whole macro
       through a 10 us VIN ramp with EN tied to VIN. They pass with bruma_por removed too, because
       the sequencer in d_cosim starts in reset, so they show the wake-up works and not that the
       reset is needed. Slow ramps are open (pending row por_slow_ramp).
   * - C2
     - In power-down the soft-start resistor still ties VREF to the discharged VREF_SS and
       draws about 1.4 uA from the reference.
     - serious
     - Series switch in the soft-start path, open while SS_EN is low. The pd bench counts the
       VREF pin current.
     - power_down row (ipd_ua includes the VREF current).
   * - C3
     - The logic's supply current was left out of the power-down figure and alone can use up
       the 1 uA.
     - serious
     - CLK ANDed with EN at the pin, so nothing behind it toggles in power-down. The
       sequencer's Liberty leakage at ff_hot is added to ipd_ua.
     - power_down row (ipd_logic_ua is printed apart).
   * - D1
     - Once bruma_core is drawn, every bench simulates its extraction, so a circuit fault
       written into the core's schematic alone leaves the GDS and every figure as they were,
       and a layout or logic fault without a build key is judged on the clean build.
     - serious
     - A circuit fault sits in a block that stays schematic, or is written into the layout
       script and the schematic together. Every fault's build key remakes what it touches.
     - The faults of signoff/bruma.toml, each rebuilt by its build key and run in CI:
       cc_side_slip (Cc at a tenth of its side, build ``make layout``, fails pm),
       tail_half_units (the amplifier's tail with five units for ten, build ``make layout``,
       fails psrr_10k) and ready_at_done_count (build of the logic bench's image, fails
       logic_bench). The pair_unit_swapped fault of signoff/bruma_core.toml fails LVS.
   * - D2
     - The extraction is flat, so probes through bruma_ldo or bruma into the core, and device
       probes of Rz and Cc, void every bench on the extracted view.
     - serious
     - Each deck that stops at the regulator instantiates bruma_core at its top level. The
       decks of the whole macro read the bias from the bleed reference diode of bruma_pass,
       which stays schematic. The loop bench takes Rz and Cc from their drawn sizes.
     - Every bench of signoff/bruma.toml, run on the extraction at every corner in CI.
   * - D3
     - The model row has only a maximum, and a model that reads low prints a negative error
       that passes.
     - serious
     - The model bench prints the absolute difference, with tests of a model 5 dB low and
       5 dB high.
     - model_psrr row at every corner, whose bench (model/bench.py) prints the absolute
       difference; tests/test_model_meas.py reads a model 5 dB low and 5 dB high as 5 dB each.
   * - D4
     - The Icarus reset test's outcome depends on how time zero is written, because with the
       clock gated at the pin only the falling edge of the reset clears the outputs.
     - minor
     - The test starts EN and the power-on reset unknown, asserts them at a nonzero time and
       checks every output while reset is held and after release.
     - logic_reset row: benches/seq_reset_tb.sv, run by the logic bench, leaves EN and the
       power-on reset unknown until 15 ns. tests/test_logic_reset.py shows that an output left
       out of the reset is counted.
   * - D5
     - Fitting the amplifier at the flat core's PG port counts Cc twice in the model.
     - minor
     - The model bench fits the core as one block with Cc and Rz taken out of what it reads
       at PG, and gives the model one Cc branch of its own.
     - model_psrr row at every corner. model/fit.py holds OUT on PG through a DC source, so Cc
       and Rz carry no AC current in the runs read at PG, and takes Rz and Cc from the core's
       own OUT-to-PG branch.
   * - L1
     - On the first extraction, wiring on pgate (119 fF) and ngate (79 fF) slowed the bias
       start-up from 0.48 us to 0.72 us at ss_hot.
     - minor
     - Spines left of the bias column for the nets of the bias alone, and the stacks on pgate,
       ngate and disable inside the bias rings. 0.66 us at ss_hot.
     - bias_start row of signoff/bruma.toml and core_start row of signoff/bruma_core.toml.
   * - L2
     - The extraction adds 297 fF of met4-to-met3 coupling across Cc and about 120 fF of
       wiring on each folding node, whose pole falls from 314 MHz to 227 MHz at tt, 0.1 mA
       and 100 pF.
     - minor
     - None needed. Phase margin and PSRR at 10 kHz stay above their rows.
     - pm and psrr_10k rows, and the loop bench's node-pole printout.
   * - E1
     - The injector's output transconductance is fixed near 1.3 times gm1 by its sense pole,
       so its noise cannot fit a 5 uVrms budget.
     - serious
     - A noise budget of 15 to 25 uVrms for the injector with the total under 50 uVrms, and
       .noise with and without Cs before any PSRR tuning.
     - noise row at every corner. The injector has no sense device of its own: Cs feeds
       FOLDN and the amplifier's cascode is its sense device, so Cs adds almost no noise
       (47.06 against 47.26 uVrms at ss_hot on the extracted core, SRC_EN low and high,
       noise bench on commit ab7fa29). The six sense bias units add about 5 uVrms there (42.2 uVrms in the
       first revision). doc/design_notes.rst.
   * - E2
     - With the injector inside the core, c_pg_vin holds the injection, c_pg_vss comes out
       negative and the model counts the injection twice.
     - serious
     - The core's VIN-to-PG admittance is fitted with the injector held off (SRC_EN low) and
       the injector on its own, and a negative c_pg_vss fails the fit.
     - model_psrr row at every corner; tests/test_model_meas.py fits a core with an injector
       and fails a fit that reads the injection into c_pg_vss.
   * - E3
     - The quiescent budget did not close with the injector, the comparator and a bleed-based
       release fix, and the iq bench read the VIN source alone.
     - serious
     - At most 15 uA for the injector, 110 uA at tt from VIN, EN and VREF together, and a
       release fix with no DC current.
     - iq and power_down rows, whose benches sum the three sources. The injector takes 12 uA
       and the release boost draws its 2 uA tail from one bleed unit moved out of bruma_pass.
   * - E4
     - READY could not fall while the clock is gated, because its VGOOD synchroniser would be
       clocked by the gated clock.
     - serious
     - VGOOD low clears READY asynchronously, only its release is synchronised, and the gate
       opens whenever READY is low.
     - logic_bench row: the logic bench drops VGOOD for 100 ns after READY, makes it chatter
       with pulses of 5 to 60 ns, and holds it low at EN, and benches/logic_check.py checks
       that READY falls within a few ns and returns 66 clocks after the last VGOOD rise. The
       fault vgood_clear_synchronous (READY cleared on a clock edge alone) fails that row.
       logic_reset row with VGOOD unknown at start. brownout_fall and brownout_return rows on
       the whole macro at every corner.
   * - E5
     - The whole-macro ramp, brownout and line benches would overrun CI.
     - minor
     - One deck that wakes once per corner for brownout and line, the clock gated while the
       sequencer is held, and each deck's run time entered before it lands.
     - benches/brownout.sp wakes once at 5 mA and 100 pF and runs the brownout and the line
       cases in one 58 us transient. The clock gate shuts while the sequencer is held in reset
       (tests/seq_powerup_tb.sv fails a clock that runs with the power-on reset low).
       benches/run_times.rst keeps each bench's time and the clean-clone CI's total.
   * - Em1
     - The falling threshold must trip on the 1.45 V brownout and stay clear of ripple at
       1.65 V.
     - minor
     - Falling threshold 1.48 to 1.60 V, hysteresis of at least 20 mV, and a line case with
       50 mV peak to peak of 1 MHz ripple at 1.65 V.
     - uvlo_fall and uvlo_hysteresis rows (bruma_uvlo falls at 1.550 V, 50 mV below its rise)
       and line_ready_drops at every corner.
   * - Em2
     - A comparator starved at VIN of 1.1 to 1.5 V could read good.
     - minor
     - VGOOD must be low for every VIN from 0.8 to 1.5 V. Below its threshold the tap is under
       VREF, so even a starved tail steers VGOOD low.
     - uvlo_low row: a DC sweep and a transient ramp from 0 V with EN tied to VIN, counting
       every 10 mV from 0.8 to 1.5 V.
   * - Em3
     - A clocked comparator's kickback would reach the amplifier through VREF's source
       impedance and the bypass.
     - minor
     - A continuous-time comparator, whose input on VREF is a gate alone.
     - cells/bruma_uvlo.spice has no clock. The wake, brownout and line benches run it beside
       the regulator on the same VREF.
   * - Em4
     - With VREF absent VGOOD reads good.
     - minor
     - None in the circuit. The datasheet and the README state that VREF must be valid for
       READY to mean anything.
     - Not simulated.
   * - F1
     - Probes into devices of bruma_pass name nothing once the leaf is drawn, because Magic
       renumbers extracted devices, so the loop and the whole-macro benches would print no
       figure.
     - serious
     - No deck probes a device inside a drawn leaf. The macro decks read the bias from a 0 V
       source in series with IBL, and the loop bench reads its pole estimates from a schematic
       copy of the pass device at the same operating point.
     - Every row of signoff/bruma.toml on the drawn leaves. benches/bruma_ldo_probe.inc holds
       the source; tests/test_ldo_probe.py fails if it differs from cells/bruma_ldo.spice in
       anything else, if a macro deck probes a device, or if the loop bench's copy differs from
       the pass device.
   * - F2
     - A 10 to 90% rise of VREF_SS within 1 us would start the output at about 1.8 times the
       amplifier's slew rate.
     - serious
     - The row holds what the bypass needs: VREF_SS within 0.5% of VREF 5.12 us after SS_EN,
       through 10 kOhm. wake_peak bounds the fast side.
     - pwr_ss_error row of signoff/bruma_blocks.toml on the extracted bruma_pwr at every corner
       (benches/pwr_ss.sp).
   * - F3
     - A mismatch row on the divider's ratio could not pass at the kit's mismatch and could not
       see the layout.
     - serious
     - The leaf's row is the nominal ratio on the extraction, within 0.05% of 0.5, which catches
       a unit drawn at another length. The divider's mismatch stays in dropout_mismatch.
     - fb_ratio row of signoff/bruma_blocks.toml at every corner; the planted fault
       fb_unit_length (one unit drawn 1 um short in layout/bruma_fb.py, which LVS passes) fails
       it.
   * - F4
     - A power-on reset row of 1.10 to 1.35 V on a 10 us ramp failed by construction.
     - serious
     - POR_N low until VIN passes 1.0 V on a 1 ms ramp, the logic's lowest working supply. The
       fast ramp stays with por_wake.
     - por_release row of signoff/bruma_blocks.toml on the extracted bruma_por at every corner
       (benches/por_release.sp); por_wake in signoff/bruma.toml.
   * - F5
     - The CPU budget mixed run times taken on a busy machine with one taken alone.
     - serious
     - Run times on an idle machine with each bench's CPU-s, and the pass leaf on a merged-finger
       netlist if its fingers slow the macro decks by more than half.
     - benches/run_times.rst, with each bench's wall time and CPU-s at tt. The 280 extracted
       fingers took the wake bench from 166 to 378 CPU-s at tt, so the pass leaf is simulated on
       its extraction with merged fingers (scripts/merge_fingers.py, 183 CPU-s). The clean-clone
       CI's time is recorded there too.
   * - Fm1
     - The macro's wake row read only READY's time and the output's error, so coupling from the
       enables to PG and INP on the macro's wiring would go unseen.
     - minor
     - macro_wake powers down after READY and holds the peak over the run to 1.47 V.
     - macro_wake_peak row of signoff/bruma_macro.toml on the macro's extraction, with the logic
       as transistors, at every corner (benches/macro_wake.sp). EN falls 0.5 us after READY. In
       ``signoff sim`` runs of the bench the run's peak came 2 to 3 ns after that fall at tt,
       ss_cold and ss_hot, and at SS_DONE at ff_hot.
   * - Fm2
     - The area budget of 45,000 um2 was already spent, and MIM cannot go over the pass leaf's
       straps.
     - minor
     - A macro budget of 50,000 um2, and a smaller core as a goal of its own.
     - The goal on bruma_macro.area_um2 in signoff/bruma_macro.toml: 49,854 um2, after the
       attempts in doc/design_notes.rst. The smaller core (MIM over its device rows) is not
       built, and has no goal yet.

