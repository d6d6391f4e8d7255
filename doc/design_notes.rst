Design notes
============

Each note is a failure met while the first cut, the second revision, the VIN-good READY or the
drawn leaves were designed, with its cause and the fix. Figures of the first cut come from block benches on the schematic, at the
corner named. Figures of the second revision name their source (schematic or extracted core)
and come from `signoff sim` runs of one bench at the corner named, on the commits of this
revision.

Bias
----

- **Slow start from a kick into the NMOS gate.** Start-up took 1.2 us, because the kick current
  through Rs slewed the large PMOS gate. The kick now pulls the PMOS gate down, and the core
  reaches 95% in 0.36 to 0.48 us.
- **A kick between the two gates stalled at ss_cold.** It left the core at 50 nA after 4 us. Dropped
  for the PMOS-gate kick.
- **Small units lost supply rejection.** Units small enough to start fast moved the core current
  by 3% and the IBP outputs by 9% from 1.65 to 1.98 V. Self-cascoded NMOS units with an lvt upper
  device bring that to 0.3% and 1%.
- **IBP mirrored from the core diode matched poorly.** Sigma was 15%. IBP now has its own larger
  sink reference, with 7% sigma.
- **Arming switch leaked while running.** At W = 1 um, L = 0.15 um it leaked 89 nA at ff_hot.
  W = 0.42 um brings that to 6.5 nA. A longer device lost the zero-state pull-up when hot.

Error amplifier and compensation
--------------------------------

- **gm1 short of 0.25 mS.** The first pair (W = 30 um, L = 0.5 um) gave 0.17 mS at 10 uA, and
  pfet_01v8_lvt tops out near 20 per volt of gm/Id at that current. The pair is now
  4 x (W = 45 um, L = 0.35 um) a side at 0.17 to 0.22 mS. With Cc of 9.8 pF the UGB fell to
  1.06 MHz at ss_hot and PSRR at 10 kHz to 40.4 dB, so Cc is 7.0 pF, which holds the UGB at 1.4 to
  2.2 MHz. The load-tracking tail was not needed.
- **PMOS cascode in triode.** The first IBP2 diode left the mirror 0.3 V below VIN, and the output
  cascode had 57 mV across it at ff_hot, 0.1 mA. A wider diode and mirror raised the DC gain at tt
  from 77 to 87 dB.
- **Folded sinks near the edge.** The first cascode bias left them 0.05 V above Vdsat. A longer
  IBN2 diode (L = 8 um) holds them at 0.21 to 0.30 V.

Pass device, power-down network and power-on reset
--------------------------------------------------

- **Pass device in triode.** W = 450 um, L = 0.15 um had Vov 0.285 V against Vdsat 0.278 V at
  5 mA, 0.25 V across it, ss_hot.
- **Pass device leakage.** W = 700 um, L = 0.15 um was saturated but leaked 38.9 uA at ff_hot with
  PG at VIN. L = 0.25 um and W = 1,400 um leak 1.6 nA and stay saturated (Vov 0.16 V at ss_hot).
  The cost is a PG load of 1.35 to 2.0 pF and gm2 of 1.9 mS at 0.1 mA, 100 C, below the 2.4 mS of
  the plan. Rz x gm2 is still at least 4.9 at every corner.
- **Bypass switch leakage from VREF.** A low-Vt transmission gate drew about 20 uA from VREF in
  power-down at ff_hot, and an L = 0.15 um one 6.6 uA. The bypass is an NMOS alone, because a PMOS
  hardly conducts at 0.70 V.
- **Bypass charge injection.** A W = 8 um, L = 0.5 um switch injected 4.6 to 7.4 mV onto VREF_SS.
  W = 5 um, L = 0.35 um with an equal shorted dummy brings it to 1.3 mV or less.
- **Soft-start margin.** A 39 x 39 um Css gave a 0.889 us time constant at ss_hot. 37 x 37 um gives
  0.81 us.
- **Power-on reset too short at ff_hot.** Its delay after a 1 us ramp was 1.0 us there. A larger
  delay capacitor gives 1.45 us.
- **Early power-on reset after a short drop.** A strong detector NMOS released 3.5 us before VIN
  reached 1.4 V at ss_hot. A weaker NMOS and a low-Vt discharge diode fix this.

Benches
-------

- **Trapezoidal drift.** With the default integration a diode-connected nfet held at a fixed bias
  drifted from 2.41 to 2.01 uA over 3 us at ss_hot, and the bias outputs looked as if they took
  3 us to settle. Gear integration holds the operating point, so every bench sets it.
- **Power-on wake cut short at ss_cold.** The power-on reset holds about 20 us after VIN reaches
  1.4 V at ss_cold, so READY came after the end of a 30 us porwake run and the run gave no figure.
  The run is 45 us long now.
- **Divider gain read in the Tian run.** Read in the voltage-injection run, v(FB)/v(VOUT) carries
  the probe's drive into the input gate and showed +8 dB at ten times the UGB. The loop bench reads
  the divider in a third AC run driven from the output instead.

Layout of the core
------------------

The core is drawn by layout/bruma_core.py on the track plan of layout/plan.py. Each failure
below was met in the first drawings, and each is gone from the DRC and LVS of
signoff/bruma_core.toml.

- **Met1 short of its mcon at the top of each source and drain column.** The column stopped
  0.03 um above the last mcon and Magic's met1.5 wants 0.06 um in one direction. The column now
  runs to 0.04 um below the diffusion edge, with the mcons kept 0.1 um inside it.
- **Notches between via pads on a strap.** The via1 and via2 pads stood 10 to 35 nm proud of the
  0.30 um met2 strap, and two pads 20 nm apart left a notch that both decks read as a met2
  spacing error. The pads are now no taller than the strap and get their enclosure along it.
- **Met4 spine under the minimum area.** A spine that met one track was 0.4 um long. Every spine
  is now at least 0.6 um long.
- **Bias row overlapping the amplifier's ring.** The start-up kick stack pushed the third bias row
  past the amplifier column at 44 um. It now sits in the amplifier's ring of that row, and the
  plan refuses sections that come closer than 1.6 um.
- **Start-up capacitor's bottom plate open.** The VIN band stopped at the plate's edge while its
  met3 riser sat 1.5 um inside, so LVS found the plate on a net of its own. The band now reaches
  the riser.
- **Bias start-up slowed by wiring on the beta multiplier's gates.** The first extraction put
  119 fF of wiring on pgate and 79 fF on ngate, because every track of the bias ran across the
  amplifier to spines on the far right. The core_start row went from 0.48 us on the schematic
  to 0.72 us at ss_hot. Removing the wiring of pgate alone from the extracted netlist gave
  0.51 us, and of ngate alone 0.59 us. The nets of the bias alone now take spines left of the
  bias column, and the power-down switches and the third stack of the pgate mirror moved from
  the amplifier's rings into the bias rings. The start-up kick stays in the amplifier's ring of
  its row for want of room. That leaves 99 fF and 56 fF, and 0.66 us at ss_hot.
- **Met4 over met3 across Cc.** Magic extracts 297 fF from the top plate's met4 to the bottom
  plate's met3 over the whole capacitor, beside the cap_mim_m3_1 device itself. Every bench on
  the extraction therefore carries about 4% more Cc than drawn, which lowers the UGB and PSRR
  at 10 kHz slightly and is left in as the pessimistic side.

Benches on the extracted core
-----------------------------

- **Probes into the core voided every bench.** The first loop run on the extraction stopped at
  its @r and @c probes of Rz and Cc, and the other decks probed the core through bruma_ldo or
  bruma. The regulator-level decks now instantiate bruma_core at their top level, the macro decks
  read the bleed reference diode of bruma_pass, and the loop bench takes Rz and Cc from their
  drawn sizes.
- **Whole-macro benches 2.7 times slower.** The extracted core has 166 transistors against 125
  in its schematic, because every finger is a device of its own, and 297 coupling capacitors.
  A 6 us wake run at tt spent 87 s loading the matrix against 51 s on the schematic, with the
  same 16,200 time points. The first whole sign-off run on the extraction took 41 minutes
  while other simulations shared the machine. Device bypass cut an isolated 6 us run by a
  third, but moved the power-on reset's release in porwake by 0.34 us in 26.3 us at ss_cold.
  Two clean-clone CI runs took 27.5 minutes with full evaluation and 16 minutes with bypass in
  the wake, porwake, iq and pd decks. Their figures agree within 0.1 mV of output, 1 nA of
  power-down current and 0.011% of output error at READY, so those four decks keep bypass,
  which leaves CI well inside its 30 minutes.

Model, sequencer bench and records
----------------------------------

- **Model UGB 15% high at ss_cold.** The first card took Cc at its nominal value. Cc and Rz now
  come from the corner's models.
- **Model UGB still 4 to 5% high.** With Cc of the MIM alone at each corner the model missed the
  0.30 pF of wiring between OUT and PG that the extraction carries beside the MIM (7.29 against
  7.00 pF at tt). The fit now takes Rz and Cc from the core's own OUT-to-PG branch.
- **Model noise 6% low at tt.** A plain 1/f density did not fit the amplifier's input noise. The
  flicker exponent is fitted now (0.87 at tt).
- **False operating point of the model.** Its pass law's channel-length factor could reach zero,
  which allowed a solution with VOUT at 4 V. The factor now acts on positive source-drain voltage
  alone.
- **Repeated time stamps in the sequencer bench.** wrdata's default precision wrote equal times
  near the clock edges, and the checker stopped. The deck sets 12 digits, and the checker accepts
  equal times but fails on time running backwards.
- **Float residues in the line record.** Averaging the output before each step printed rises of
  2e-13 mV where the output never moved that way. The record now reads the value at the start of
  the edge.

Second revision
---------------

The second revision added bruma_src (supply-ripple cancellation), bruma_boost (load release)
and the hold on IBN2 (clean wake), and drew them into the core.

**Wake glitch.** In the first revision the output rose between EN and SS_EN. A wake run at tt,
5 mA, 0 pF on the schematic with the bias nodes saved showed the cause. About 0.15 us after
BIAS_EN the IBN2 diode overshot to 1.55 V and IBN1 reached 0.43 V, while the PMOS tail and
cascode biases (IBP1, IBP2) stayed at VIN until 0.25 us. For that time the FOLDN cascode drew
its sink current from PG and the PMOS mirror gave nothing back, against 5.7 uA of pull-up. PG
fell from 1.80 to 1.58 V on the first wake. On the wake 2 us after power-down PG had only
climbed back to 0.98 V, fell to 0.92 V, and the output jumped from 0.04 to 0.20 V (glitch
109 mV on the schematic; 0.2 to 1.09 V on the extracted core). The fix parks IBN2 until SS_EN
through an inverter in bruma_bias, so neither cascode conducts and the pull-up owns PG while
the bias starts. Glitch 0.7 mV on the schematic at tt, and 0.2 to 6.9 mV on the extracted core
at tt and ss_cold.

**Load release.** With the load falling from 5 to 0.1 mA in 1 us and 0 pF, the output peaked at
1.511 V at ss_hot and 1.49 V at tt (schematic) at the very end of the falling edge. A trace at
ss_hot showed PG rising from 0.69 to 1.00 V, most of it in the last 0.1 us, because the pass
device's gm falls with its current and Vsg must move fastest at the lowest current. The
amplifier drives Cc only as fast as gm1 times its input error, so FB sat 33 mV above
VREF_SS there. A slew boost (bruma_boost) senses FB against VREF_SS with an offset pair and
pulls the PMOS mirror's gate down once the output is about 28 mV high, so the mirror drives PG
up. Its loads sit on OUT and its tail is one bleed unit moved out of bruma_pass, so it costs no
DC current and never acts with the output low, in dropout or in a brownout. Attempts, release
peak at ss_hot on the schematic:

- Boost device W = 0.42 um, L = 2 um, lvt pair of L = 2 um (W 2 against 3): 1.487 V, because
  the boost device moved the mirror's gate by only 17 mV.
- Boost device W = 2 um, L = 0.5 um: 1.458 V. W = 4 um gave no lower peak.
- Pair L = 1 um, W 4 against 5: 1.428 V, but with lvt devices TRIP rested at 0.44 V at ff_hot,
  the boost device drew 0.13 uA, and its gain in the loop cut the phase margin at ff_hot,
  0.1 mA, 100 pF from 52.9 to 44.1 degrees.
- Standard-Vt pair: TRIP rests at 0.34 V, 19 nA, 50.5 degrees, 1.428 V.
- A second stage (PMOS from OUT and a bleed sink) to rest the boost device at 0 V: the trip
  came late, 1.464 to 1.478 V.
- Pair W 4 against 5.5 (kept): 1.439 V on the schematic and 1.452 V on the extracted core, with
  the boost device off at rest at ff_hot (52.4 degrees extracted). With W 5 the rest current
  also bent the model fit at PG, whose Y run moves OUT with PG, and model_psrr read 10.4 dB at
  ff_hot.

**Supply-ripple cancellation.** Cs from VIN feeds FOLDN through an enable switch. The NMOS
cascode passes its current on as less current drawn from PG, which raises PG with VIN, the
needed sign, with no mirror of its own: the cascode is the sense device, so the injector adds
no noise source and no DC into PG. 1/gm of the cascode against Cs is the sense pole. PSRR at
1 MHz, 5 mA, 0 pF:

- Cs = Cc (59 um square), cascode at 10 uA: 19.7 dB at tt, 17.2 dB at ss_cold, 16.0 dB at
  ss_hot, 20.8 dB at ff_hot, 17.2 dB at mean minus 3 sigma of 30 mismatch samples at tt
  (schematic). A sweep of the side from 50 to 72 um peaked near 66 um at 17.4 to 23.3 dB.
- Three more IBN1 units under each folding node, so the cascodes carry 16 uA and the sense pole
  lies at 5.0 MHz at tt (loop bench, p_sense_mhz). Cs of 64 um: 25.6, 23.1, 21.4 and 27.6 dB,
  22.0 dB at 3 sigma (schematic). On the first extraction of that core it fell to 17.4, 16.0,
  14.2 and 18.7 dB.
- The extraction's loss was bisected by taking capacitors out of the extracted netlist: with no
  parasitic capacitance 26.6 dB at tt, with the coupling capacitors of the bias PMOS gate
  (pgate) and of IBN1, IBN2 and IBP out about 26 dB, and with any one other net's out no
  change. Supply ripple reaches IBN2 through the bias mirror, and the cascode gates turn it
  into PG current on the FOLDN side alone, because Cs holds FOLDN to VIN. A 2.7 pF MOS bypass
  on IBN2 (four gates of W = 10 um, L = 8 um) gave 35.5 dB at tt and 28.7 dB at ss_hot on the
  schematic.
- With the bypass, a sweep of the side on the extracted core (58 to 73 um) peaks at 67 um:
  36.1 dB at tt, 31.8 dB at ss_cold, 33.0 dB at ss_hot, 45.7 dB at ff_hot, and 27.2 dB at mean
  minus 3 sigma at tt. PSRR at 10 kHz is 61 to 66 dB, and the lowest PSRR to 100 MHz stays
  positive (1.8 dB at ss_hot).
- At 67 um the mismatch row read 23.4 dB at ss_cold in a run of that corner alone and 20.2 dB
  in a run of all four corners, which draws other samples (mean 31.7 dB, sigma 3.8 dB). Over
  those samples the PSRR at 1 MHz follows the bias current (correlation 0.75, not with the
  output's offset), because the notch is deep and the bias moves its balance. Bypassing IBN1
  (3 pF) or pgate to VIN (1 pF), or more on IBN2, narrowed the spread but moved the notch, and
  with the side set again gave no better mean minus 3 sigma (20.0 to 20.7 dB). Two more sense
  bias units (16 uA, over the 15 uA budget) gave 22.8 dB. Resizing Cs in the extracted netlists
  of those samples: 62 um 21.3 dB, 63 um 22.4 dB, 64 um 23.0 dB, 65 um 22.4 dB, 66 um 19.8 dB,
  68 um 20.6 dB at ss_cold, and at 64 um 28.6, 23.1 and 26.9 dB at tt, ss_hot and ff_hot. Drawn
  at 64 um and run a corner at a time, though, it drew other samples again and missed the row at
  ss_cold (18.1 dB) and ss_hot (19.1 dB), and its PSRR at 10 kHz reached 80 dB at ff_hot, where
  model_psrr read 4.8 dB. Cs went back to 67 um. Mean minus 3 sigma of 30 samples moves by about
  3 dB from draw to draw at this notch, which leaves the row with little margin at ss_cold:
  20.2 dB in the run of ss_cold alone on commit ab7fa29, whose layout differs from the first
  67 um drawing by 0.3 um in where Cs hangs.
- Noise at ss_hot: 42.2 uVrms in the first revision, 47.2 uVrms with the injector and
  47.1 uVrms with SRC_EN low, on the schematic with Cs of 64 um before the IBN2 bypass, and
  47.26 against 47.06 uVrms on the extracted core of commit ab7fa29 (noise bench, SRC_EN high
  and low). Cs itself adds almost
  nothing; the six sense bias units add about 5 uVrms.
- The extra FOLDN pole sits in half of the amplifier's signal path and costs about 6 degrees
  of phase margin at 0.1 mA and 100 pF (ff_hot 60.0 to 54.0 degrees, schematic).

**Model of the injector.** The first fit took c_inj and f_inj by least squares from 0.1 to
20 MHz. The injected current bends below 1 MHz with the IBN2 path (c_inj of 9.93 pF at 10 kHz
against 9.63 pF from the band at ss_hot), and the model's PSRR at 10 kHz, which the model row
compares, read 5.5 dB high there. c_inj now comes from 10 to 100 kHz and the sense pole from the
band above. The model's PSRR at 1 MHz stays 9 to 17 dB below the transistors' (model bench),
because one pole does not hold the bias path.

**Model injector in the logic bench.** The first form put the sense pole on a node that
followed VIN and took c_inj times that node's slope into PG, scaled by the enables. The logic
bench stopped at 15 ns on a time step too small at the DAC bridge's output, with c_inj at zero
too, and passed with the node alone or the injection alone. The node now carries the injected
current itself (c_inj times VIN's slope behind the pole, in uA) and the enables scale a plain
current. That form, built by OpenVAF, gave 36.3 against 43.1 uVrms of output noise at tt
although its AC response was unchanged, and a 1 pS conductance on the node restores 43.1 uVrms.
The cause of either is not traced.

**Layout of the second revision.**

- The boost's load well (OUT) beside the amplifier's tail well (VIN) broke nwell.2a, because
  each ring's nwell reaches past the ring. Two wells of different nets now stand 2 um apart.
- The start-up capacitor's drawing reused the sense capacitor's variable names and put Cs at the
  bottom edge, where its SENSE band met the start-up band when Cs was drawn at a tenth of its
  side. Cs now hangs under Cc with its own riser to the VIN band. Hung 2 um under Cc at 67 um,
  its bottom edge came 1.17 um above the VIN band, and Magic's capm.11 wants 1.34 um from
  unrelated met3. A second band 1.5 um lower then came 1.25 um from the start-up capacitor.
  Cs now hangs 1.7 um under Cc, so each plate stays 1.5 um from the other capacitor.
- A power-down lifted the output to 1.45 V at tt, 0 pF on the extracted core (1.41 V on the
  schematic). SRC_EN's spine ran beside INP (5.8 fF) and SS_EN's track beside PG's in the top
  channel (6.9 fF), and a 1.8 V edge on either pulled PG down for a few nanoseconds, while Rz
  parts PG from Cc. The enables now take spines beside IBL and VIN, away from INP, and the hold
  inverter's PMOS moved to a row whose channel has no PG track. The peak fell to 1.425 V.
- That last 25 mV at power-down (9 mV on the schematic) is not traced. Within 0.3 ns of the
  enables falling, FB dips by 15 mV and PG by 5 mV while the amplifier's tail dies ahead of its
  sinks and cascodes, and FOLDN falls from 0.22 to 0.15 V. A four times wider park device on
  IBN2 left the peak at 1.426 V, wider parks on IBN1 and IBN2 raised it to 1.444 V, and the
  schematic without the boost gave 1.411 V against 1.409 V with it. It stays within wake_peak.
- The amplifier's tail fault (half its units) no longer fails psrr_10k: the cancellation holds
  PSRR at 10 kHz at 55 to 56 dB with half the tail. It now fails the noise row (82 uVrms at
  ss_hot).

READY that watches the supply
-----------------------------

bruma_uvlo compares 14/32 of VIN with VREF, so VGOOD rises at 1.600 V, and shorts the top
divider unit while VGOOD is high, so it falls at 1.550 V. The sequencer clears READY at once when
VGOOD falls and raises it again 2 + 64 clocks after VGOOD returns. Figures below are from
``signoff sim`` runs of one bench while the parts were designed, on the schematic of bruma_uvlo
with the extracted core where the bench holds the regulator.

**Input pair too small.** The first pair (nfet_01v8_lvt, W = 5 um, L = 2 um) with a
pfet_01v8_lvt mirror of W = 1 um, L = 4 um gave a rising threshold with 8.85 mV of sigma over
30 mismatch samples at tt, so its mean plus and minus 3 sigma spanned 1.572 to 1.626 V. An
offset at the tap moves VIN's threshold by 32/14 times. Both sides were doubled (pair 10/4, load
2/8), which gives 4.4 mV.

**Slow second stage.** With the second stage sized like the load (W = 2 um, L = 8 um) its gate
capacitance slowed the first stage, and the rising threshold read about 4 mV late on a
0.5 mV/us ramp at tt. The second-stage devices are now W = 1 um, L = 4 um at the same W/L, and
the block bench ramps at 0.25 mV/us through the thresholds, which moves each one by at most
0.7 mV against a ramp eight times slower.

**Block bench.** Ramp times declared with ``.csparam`` alone are not seen by the netlist, and
ngspice stopped on an undefined parameter, so they are ``.param`` with ``.csparam`` copies for
the control block. After ``linearize`` the transient's vectors belong to another plot, and the
counts of false good points disappeared. The deck now reads them by plot name.

**Reset test with no figure.** With the synchronous-clear fault applied, the first version of the
reset test stopped on ``$fatal`` once READY stayed high after VGOOD fell, so the logic bench
exited before its failures were read, and the fault gave no figure. The reset test now logs that
case and goes on counting unknowns, and the fault fails logic_bench with 15 failures.

**Test cases without the new column.** tests/cases/logic_garbled.dat and logic_no_gclk.dat had no
VGOOD column, so their tests failed on the header instead of the garbled row and the missing
clock they hold. The column was added.

**Power-on reset on the 100 us ramp.** On a 1 ms ramp bruma_por releases at 1.10 to 1.35 V,
but on the 100 us ramp its delay capacitor lags VIN, and it released at 1.62 V at tt. At ss_cold
it released after VIN had reached 1.65 V, and READY rose at 120.8 us, 20 us after the ramp's end.
The deck first ended at 106 us, before that READY, and then at 125 us, 4 us after it. It now
holds VIN until 135 us.


Drawn leaves
------------

The pass device, the divider, the power-down network, the power-on reset and the VIN-good
comparator are drawn as leaves of their own, each signed off in signoff/bruma_blocks.toml and
simulated as its extraction in every bench of signoff/bruma.toml. Figures below come from
``signoff sim`` runs of one bench while the leaves were drawn, with the core extracted; each
names whether the leaves were schematics or extractions.

**What the drawn pass leaf moved.** PSRR was run first on the drawn leaves, because PG's wiring
beside VIN in the pass leaf (82 fF on its extraction) adds to the capacitance that the injector
cancels. PSRR at 1 MHz came out at 30.8 dB at ss_cold, 100 pF, as before, and its mean less
3 sigma over 30 samples at tt at 27.0 dB (26.9 dB before), so Cs stays at 67 um. Phase margin,
noise and dropout were read next, in ``signoff sim`` runs at the four corners with the pass
leaf's fingers extracted one by one: 52.6 degrees at ff_hot, 0.1 mA, 100 pF (52.4 before),
47.3 uVrms at ss_hot (47.3) and 1.3999 V at ss_cold (1.3999).

**Release dip.** With 100 pF, the output fell 51 mV below its settled 1.4007 V at ff_hot about
0.15 us after the load-release peak (step bench, extracted core, schematic leaves; 41 mV at tt
and ss_hot, 26 mV at ss_cold). A trace of PG, the mirror's gate and TRIP at ff_hot showed the
cause. The output peaked at 1.4325 V at 31.0 us, when the load reached 0.1 mA, and fell back
through the boost's threshold (about 1.429 V) within 10 ns. TRIP stayed at 0.72 V until
31.05 us, because near its threshold the offset pair steers only a few per cent of its 2 uA into
TRIP's 50 fF (half of it wiring), so the boost kept the mirror's gate 40 mV low and drove PG on
to 1.471 V, 82 mV above its 0.1 mA value of 1.389 V. The pass device was cut off, and the output
fell at the bleed and load current into 100 pF until the amplifier brought PG back to 1.37 V at
31.2 us, linearly and at about 0.9 V/us. With 0 pF the peak passes before PG overshoots, and the
dip stays under 4 mV. The schematic core gave 23 mV at ff_hot, so the extracted wiring on TRIP
and on the pair's diode node doubled the lag. Attempts, worst dip and highest release peak
on the extracted core, schematic leaves:

- Two and three tail units (bleed units moved from bruma_pass): 44.1 and 38.8 mV at ff_hot,
  100 pF, with the peak up to 1.439 V there. More current alone is not enough.
- The offset pair's FB device at W = 4.5 um, so the boost acts earlier: 55.0 mV, peak 1.419 V at
  ff_hot. An earlier trip holds PG high for longer.
- A diode-connected NMOS (XMK, W = 0.42 um, L = 0.5 um) on TRIP, so that the boost device XMB
  mirrors the pair's excess current and TRIP never swings to 0.7 V: the lag is gone. With XMB
  at W = 2 um the dip was 18.6 mV at ff_hot but the peak reached 1.482 V at ss_hot, 0 pF. With
  three tail units, XMB at W = 8, 12, 16 and 24 um gave dips of 21.5, 23.9, 26.3 and 30.9 mV
  (ff_hot, 100 pF) and peaks of 1.4645, 1.4596, 1.4570 and 1.4549 V (ss_hot, 0 pF).
- Kept: XMK, XMB at W = 12 um in two fingers, and four tail units (three bleed units moved out
  of bruma_pass): 22.6 mV and 1.4588 V. On the drawn leaves the step bench gives a dip of at most
  22.3 mV (ff_hot, 100 pF) and a peak of at most 1.4585 V (ss_hot, 0 pF).

The fix costs no DC current. The four tail units run in triode with TAIL at 67 mV and carry
1.05 uA each at tt (operating point, schematic), so the bleed from VOUT is 16.4 uA at tt
against 20.2 uA before. The core's boost NMOS moved beside the boost's loads, which shortens
TRIP and made the core 15 um narrower (30,371 um2, was 32,492 um2).

**Device probes in the macro decks.** The wake, iq, pd, porwake, ramp and brownout decks read the
bias current at the bleed reference diode inside bruma_pass, and the loop bench read gm2 and
the pass capacitances at the pass device. Magic renumbers extracted devices, so both probes
would name nothing. The macro decks now include benches/bruma_ldo_probe.inc, bruma_ldo with a
0 V source in series with IBL between the core and the pass leaf, and a test fails if that copy
and cells/bruma_ldo.spice differ in anything else. The loop bench reads the pole estimates from
a schematic copy of the pass device whose gate and drain follow PG and VOUT through ideal
buffers.

**280 fingers in every macro deck.** The wake bench at tt, 5 mA, 100 pF took 378 CPU-s with the
pass leaf's 280 extracted fingers, 342 CPU-s with the pass leaf alone extracted, 166 CPU-s with
every leaf but the pass extracted, and 163 CPU-s with the leaves as schematics. The pass leaf is
therefore simulated and signed off on its extraction with each transistor's fingers merged
(scripts/merge_fingers.py, every capacitor kept), and the same run took 178 to 183 CPU-s.

**Planted comparator fault on the schematic.** uvlo_tap_slip patched the comparator's schematic,
which signoff/bruma.toml no longer simulates once the leaf is drawn, so the first sign-off run on
the drawn leaves failed its faults check: no item of uvlo_rise went from pass to fail. The fault
now slips the layout script, with the join of the two divider strings drawn one unit low, and
make remakes the GDS. uvlo_rise then reads 1.503 V at tt on the extraction.

**Bleed fit of the model.** The model's bleed came from bruma_pass alone, which left out the boost's
tail once it held four units. The fit deck now feeds IBL from a running core with its pair
balanced, so the tail counts with the bleed (i_bleed 16.4 uA at tt, was 20.2 uA).

Layout failures of the leaves, each gone from the DRC and LVS of signoff/bruma_blocks.toml:

- Pass leaf, via.5a (287 places in KLayout, 1,148 in Magic): the met1 column over each source and
  drain stopped 0.04 um inside the diffusion, so the end via1 lacked its met1 enclosure on two
  adjacent sides. The columns now run the full height of the diffusion.
- Divider, met3 minimum area (m3.6): ResistorChain puts a via stack to met3 at both ends of each
  body, and the stacks that carry no wire were isolated met3 of 0.12 um2. bruma_fb draws its
  strips with met1 pads alone and a stack only where a wire leaves.
- VIN-good comparator, LVS: the schematic still held its wire-load estimates, which are ideal
  capacitors. They were removed, because the extraction carries the wiring (STAGE1 and STAGE2 now
  carry about 40 fF each against 3 fF estimated).
- VIN-good comparator, area: with its spines beside the resistor array the leaf was 4,972 um2.
  The spines moved beside the device rows, and it is 4,412 um2.
- Power-on reset block bench: near 0 V the output inverters have no gain and POR_N sits near
  half of VIN, so the first search found its crossing at the first time point. The search now
  starts once POR_N has fallen below a quarter of VIN (0.22 to 0.73 V of VIN over the corners,
  extraction).
- A fb_ratio bench whose deck never used the supply parameter stopped the run. The row carries
  the reason, because the divider has no supply pin.

Hard macro
----------

The leaves and the routed logic block are assembled by layout/bruma_macro.py and signed off in
signoff/bruma_macro.toml. Figures below come from the script's own printout, from ``signoff run
--only drc,lvs`` on a scratch copy of that configuration, and from ``signoff sim`` runs of
macro_wake on the macro's extraction, on the working tree of this revision.

**Logic block.** The clock gate at the CLK pin and the four output buffers moved into the
routed block (rtl/bruma_digital.sv), so that every logic cell of the macro sits in one grid and
no kit cell is placed by hand. Four failures met in the flow:

- The SDC marks the pin cells not to be touched, and OpenROAD's global connection skips such
  cells (ODB-0383), which left the clock gate and the buffers with no supply. flow/pdn.tcl lifts
  the mark around its global connection.
- The stock flow buffered every port and then removed the output buffers as redundant. With
  DONT_BUFFER_PORTS and the mark, the netlist keeps and2_1 and buf_2 as the schematic names them,
  and no input buffer toggles with CLK in power-down.
- The ring's met3 lay 0.16 um from the via stacks of the lowest and highest met1 rails, so the
  grid could not join them (PDN-0179). The ring now sits 0.7 um off the core.
- The clock tree took 16x buffers (11 clkbuf_16, 275 um2) for 24 flip-flops. With the buffer list
  held to clkbuf_2 and clkbuf_4, the cells take 1,284 um2 instead of 1,465 um2, and the die is
  29.4 by 70.7 um at about 80% with no route violation.

**Area.** The leaves' boxes and the logic die add to 45,219 um2, and the core alone is
216 um wide, so the upper row (comparator, reset, pass leaf, power-down network, logic block)
sets the macro's width. Attempts, each a printout of layout/bruma_macro.py with DRC and LVS run
on the last:

- First floorplan: bruma_fb in the channel between the core and the upper row, under the
  comparator and the reset, tracks of 0.8 um pitch, the logic die at 36.8 um with the flow's
  cells: 234.2 by 232.9 um, 54,527 um2, over the 50,000 um2 goal.
- bruma_fb moved down into the 7.5 um band above the core's device rows left of its ports, with
  the tracks packed onto shared levels: 53,122 um2. The VOUT sense then ran straight down from
  the pin onto the divider's VOUT pin, and with the smaller clock buffers the logic die narrowed
  to 30.4 um: 51,661 um2.
- Supply straps of 0.6 um (4 mA each, each carrying under 1 mA), gaps of 1.0 um between leaves,
  and a ring of 0.5 um in a die of 29.4 um: 50,570 um2.
- bruma_fb lowered 2.4 um further, over the core's met2 and met3 band below 133.1 um (the
  divider has nothing above met1 at its lower edge), and tracks at 0.7 um pitch with each drop's
  via3 inside its track: 223.7 by 222.9 um, 49,854 um2, which meets the goal with 146 um2 to
  spare.

**DRC and LVS of the assembly.** The first assembly passed both. After the packing, three
failures:

- met3.2 (119 places): the logic block's pin stacks at 151.2 um came within 0.16 um of the
  highest track, and bruma_fb's VOUT and VSS stubs reached 0.25 um from the lowest track over it.
  The tracks now stop 0.8 um under the stacks, and the stubs at the pins' top.
- capm.11 (33 places): the highest tracks passed 0.8 um under the power-on reset's MIM, and the
  VOUT track started 0.45 um from bruma_fb's Cf. Tracks now stay 1.2 um under the row's lower
  edge left of the logic block, the channel keeps out of a 1.34 um margin around Cf, and VOUT
  leaves the pass leaf's bus from its right side, clear of that margin.
- LVS, EN and CLK shorted: their antenna diodes sat at the same x on neighbouring tracks 0.7 um
  apart, and the diffusions merged. They now sit 2.5 um apart along the edge.

**macro_wake's run time.** A 2 us slice of the wake (3 us in all, EN at 1 us) took 196 CPU-s on
the schematic at tt, about 65 CPU-s for each microsecond of clocking, against 7 CPU-s in the
wake bench with the sequencer in d_cosim. On the extraction a 0.5 us slice of clocking took
83 CPU-s, about three timepoints a nanosecond and six Newton iterations a timepoint over
1,500 devices. KLU (1.6 times faster on the schematic slice), the parasitic capacitors under
0.1 fF dropped from the extraction (two thirds of the capacitors, 1.7% of the capacitance;
60 CPU-s), and a truncation tolerance of 20 (32 CPU-s, half the timepoints) brought the whole
13 us run to 659 CPU-s at tt and 836 CPU-s at ff_hot, with t_ready_us 7.73 us, err_ready_pct
0.022% and peak_v 1.4063 V at tt. The run was then cut to 10.8 us, with EN at 0.2 us and down
0.9 us after READY, because the CLK pin's edges cost timepoints whether or not the logic
switches. Turning device bypass off (below) took the ss_hot run from 455 to 620 CPU-s, and the
run was cut again to 9.7 us, with EN at 0.1 us and down 0.5 us after READY.

**Skipped counts with device bypass.** The first decks set device bypass, as the d_cosim macro
decks do. On the logic block alone at ss_hot (schematic, 2.6 us of clocking), the counter's bit 6
rose 880 ns after bit 2 instead of 1,200 ns (60 clocks), with bypass and the default truncation
tolerance, and 1,040 ns with extra breakpoints 1.2 to 3.3 ns after each rising clock edge. With
bypass and a truncation tolerance of 20 it happened to count right, and so did the whole macro on
its extraction at tt, ss_cold and ss_hot, but at ff_hot READY came one clock early (7.706 us,
against 7.726 us with bypass off). A whole-macro run with bypass and the default tolerance raised
READY 24 clocks early at ss_hot on the schematic. With bypass off, the counter counted
right at every corner with a truncation tolerance of 20 (105 to 149 CPU-s for the 2.6 us) and
at ss_hot with the default (157 CPU-s). Bypass reuses a device's last evaluation while its terminal
voltages move less than the tolerances; which flip-flop node it mistimes was not traced. macro_wake
now turns bypass off and checks the schedule: 256 clocks from SS_EN to SS_DONE and 64 from
SS_DONE to READY, to within half a clock, or it prints no figure.

**Power-down in the first deck.** With a 0.1 mA current source as the load, VOUT sat 0.2 V below
ground at tt 4 us after EN fell, on the schematic. The load is now 14 kOhm. The deck first waited
for PG to pass half of VIN, but at ss_cold PG was at 0.65 V 2 us after EN fell (extraction),
because Cc holds PG down while the pull-down drags VOUT, and PG came within 50 mV of VIN only
7.1 to 7.4 us after EN fell at ss_hot and ss_cold, in a run of the first deck with the sequencer
in d_cosim.
Simulating that would add about half to every run, so the deck checks that READY has fallen and
the output is 0.1 V below its settled value. The power-down's own peak comes within 3 ns of EN's
fall, long before.

**CI over 30 minutes.** With the macro's sign-off beside the other configurations, the
clean-clone CI took 1,988 s on an idle machine. Its tail was the macro's ff_hot run, 1,754 s of
wall time beside the other runs, and signoff/bruma.toml's ramp and brownout runs, which started
last among its rows. KLU in the six whole-macro decks of signoff/bruma.toml (the wake bench at
tt took 131 against 166 CPU-s with its figures the same to four digits) and those rows listed
first among the project's rows brought the run to 1,645 s. The READY errors of that run moved
by up to 0.025 percentage points, and every other figure by under 0.5% of itself.

