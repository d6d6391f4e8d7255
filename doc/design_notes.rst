Design notes
============

Each note is a failure met while the first cut was designed, with its cause and the fix. Figures
come from block benches on the schematic, at the corner named.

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
