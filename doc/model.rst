Behavioural model
=================

The Verilog-A model ``bruma_ldo_va`` (model/bruma_ldo.va) stands in for the analog regulator
bruma_ldo in benches that need speed more than transistors, such as the sequencer's bench. It is
continuous in time: the enables act through tanh functions of each pin against VIN/2, and its only
internal states are the nodes PG, VREF_SS, the Rz-Cc junction, the bias level and the amplifier's
pole. ``make model`` compiles it with OpenVAF into build/model/bruma_ldo.osdi.

A deck instantiates the wrapper ``bruma_ldo_model`` (model/bruma_ldo_model.spice), whose ports are
those of bruma_ldo (VIN VSS VREF VOUT BIAS_EN SS_EN SS_DONE), and includes a card named
``bruma_ldo_fit``. The card is written at each corner by model/fit.py. Every parameter defaults to
its tt fit, so an empty card (``.model bruma_ldo_fit bruma_ldo_va``) runs at tt. ngspice loads the
compiled model through an ``osdi`` line in its start-up file, which the line
``osdi = ["build/model/bruma_ldo.osdi"]`` under ``[spice]`` in signoff/bruma.toml writes for every
simulation. The device itself has two more terminals, the divider tap FB and the amplifier input
INP, which the wrapper ties together and which the model bench opens for Tian's method.

Equations
---------

The groups below follow the order of the source. Voltages of the pass device are taken from VIN,
which is its source and bulk. ``bias`` is the bias level from 0 to 1.

- **Bias.** ``bias`` follows the enable of BIAS_EN with the time constant ``t_bias``. It scales
  gm1, the amplifier's output conductance, its noise and the bleed.
- **Error amplifier.** The input difference ``V(INP) - V(VREF_SS)`` passes a single pole at
  ``f_amp`` and drives ``i = bias * i_max * tanh(gm1 * v / i_max)`` into PG. Each half of that
  current fades within ``v_swing`` of its rail, which sets the PG swing. The output conductance is
  split into ``g_pg_vin`` to VIN and ``g_pg_vss`` to VSS, each acting about the PG voltage of the
  fit point so that it adds no offset. The share to VIN is the supply coupling through the PMOS
  mirror. PG has ``c_pg_vin`` and ``c_pg_vss`` of its own and INP has ``c_inp``.
- **Supply-ripple injector.** The internal node SENSE carries, in uA, ``c_inj`` times VIN's
  slope behind one pole at ``f_inj``, and ``bias * en_soft`` times that current flows from VIN
  into PG. It stands for bruma_src, whose sense capacitor feeds FOLDN and whose current the
  cascode passes to PG.
- **Amplifier noise.** A current ``gm1 * v_n`` into PG, with
  ``S_v(f) = sv_white * (1 + (f_flicker / f) ^ flicker_exponent)``.
- **Pass device.** ``I = i_spec * (F(v_p) - F(v_p - v_sd)) * (1 + lambda * v_sd)`` with
  ``F(x) = ln^2(1 + exp(x / 2 U_T))`` and ``v_p = (v_sg - v_th) / n_slope``. Channel-length
  modulation acts on a smoothed positive part of ``v_sd``. Dropout at low VIN comes out of this
  law. Its capacitances are ``c_gs`` (PG to VIN), ``c_gd`` (PG to VOUT), ``c_out`` (VOUT to VIN)
  and ``c_out_vss``.
- **Compensation.** ``r_z`` in series with ``c_c`` from VOUT to PG, both noisy as resistors are.
- **Divider and bleed.** ``r_upper`` with ``c_ff`` across it from VOUT to FB, ``r_lower`` with
  ``c_fb`` from FB to VSS, both with thermal noise, and a bleed of ``bias * i_bleed`` at VOUT.
- **Power-down and soft-start.** With SS_EN high, VREF charges VREF_SS through ``r_soft`` into
  ``c_soft``. SS_DONE high adds ``r_bypass`` in parallel. SS_EN low opens ``r_soft``, discharges
  VREF_SS through ``r_discharge``, pulls PG up with ``i_pullup`` and pulls VOUT down through
  ``r_pulldown`` with a saturation current of ``i_pulldown``. The soft-start path is noisy.

Parameters and their fit
------------------------

The bench fits the blocks that the regulator is built from, at the corner, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The core and the leaves are Magic's extractions
(bruma_pass with its fingers merged). A first operating point of the whole regulator at 5 mA sets the DC
values at which every block is then held (INP, INN, PG, OUT, IBL, and the bleed reference current).
Two ngspice runs do the whole fit: one with the regulator and every block circuit (operating
points, one AC sweep from 100 Hz to 100 MHz and the amplifier's .noise), and one with the pass
device curves and the bias start-up transient.

The core is fitted as one block with PG held through a 0 V sense source. Because OUT follows PG
through a DC source, Rz and Cc carry no AC current in the runs read at PG, so Cc is not counted
in the PG admittance. Rz and Cc come instead from a separate run with OUT driven and PG held. That
branch holds 0.30 pF of wiring between OUT and PG on top of the drawn MIM at every corner (7.30
against 7.00 pF at tt). With Cc of the MIM alone at the corner the model's UGB read 4 to 5% high
at every corner, and with Cc at its nominal value as well it read 15% high at ss_cold. The tt
column below is the card that the model bench fitted in the clean-clone ``.ci/run`` on commit
8dae756.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Fitted from
     - tt
   * - t_bias
     - Bias time constant
     - A third of the time to within 5% of the final bleed reference current after BIAS_EN, core
       loaded by a pass block whose device is off
     - 0.233 us
   * - gm1, f_amp
     - Amplifier transconductance and its pole
     - Short-circuit current into PG for AC on INP, at 1 kHz, and its phase lag at 2 MHz
     - 0.184 mS, 9.69 MHz
   * - i_max
     - Output current limit
     - Short-circuit current into PG with INP 0.3 V above and below the fit point
     - 19.2 uA
   * - g_pg_vin, c_pg_vin
     - Output admittance to VIN
     - Short-circuit current into PG for AC on VIN, at 1 kHz and 1 MHz, with the injector held
       off (SRC_EN low)
     - 150 nS, 37 fF
   * - g_pg_vss, c_pg_vss
     - Rest of the PG admittance
     - PG admittance with OUT following PG, less the share to VIN, plus the pass block's PG
       wiring. A negative c_pg_vss fails the fit
     - 0.65 nS, 161 fF
   * - c_inj, f_inj
     - Injector
     - The short-circuit current into PG for AC on VIN with the injector running less the same
       with it held off: c_inj from 10 to 100 kHz, f_inj from the phase from 0.1 to 20 MHz
     - 8.96 pF, 4.83 MHz
   * - c_inp
     - Amplifier input capacitance
     - Admittance at INP at 1 MHz
     - 134 fF
   * - sv_white, f_flicker, flicker_exponent
     - Input noise density
     - .noise of the core from 10 Hz to 1 MHz referred to INP, least squares on relative error,
       exponent from a grid
     - 37 nV/rtHz, 30 kHz, 0.90
   * - v_th, n_slope, i_spec, lambda
     - Pass device law
     - Seven curves from 0.05 to 0.6 V source-drain, gate swept, above 0.1 mA, with the current,
       gm2 and gds2 at the fit point held exact
     - 0.896 V, 1.71, 1.17 mA, 0.445 /V
   * - c_gs, c_gd, c_out, c_out_vss
     - Pass block capacitances
     - Admittances of bruma_pass at the fit point with gate, output and supply driven in turn
     - 2.13 pF, 154 fF, 328 fF, 525 fF
   * - r_z, c_c
     - Compensation branch
     - Core's own current into PG for AC on OUT
     - 2.88 kOhm, 7.30 pF
   * - r_upper, r_lower, c_ff, c_fb
     - Divider
     - bruma_fb beside bruma_pass with its device off, the tap held, output and tap driven in turn
     - 69.8 kOhm, 69.8 kOhm, 213 fF, 14 fF
   * - i_bleed
     - Bleed current
     - Output current of bruma_pass and a running core with and without the bleed reference
       current, so the release boost's tail counts with the bleed
     - 16.4 uA
   * - r_soft, c_soft, r_bypass
     - Soft-start path
     - bruma_pwr with VREF_SS held at 0.35 V and driven, then with the bypass closed at 0.70 V
     - 200 kOhm, 2.93 pF, 877 Ohm
   * - r_discharge, i_pullup, r_pulldown, i_pulldown
     - Power-down pulls
     - bruma_pwr with SS_EN low, PG at its fit point, VOUT and VREF_SS at 0.1 V, VOUT at 1.40 V
     - 5.80 kOhm, 5.69 uA, 2.32 kOhm, 217 uA

c_out is the net coupling from VIN to VOUT, which the BSIM transcapacitances bring close to zero,
so it may be negative. The card also carries, as comments, gm2 and gds2 of the transistors at the
fit point, the law's RMS error on the log of the current, and Rz and Cc of the drawn devices.

What the model leaves out
-------------------------

- The pass law fits the curves above 0.1 mA with an RMS error of 0.08 to 0.15 on the log of the
  current over the corners. At tt it reads 48% high in deep triode (0.05 V across, 1.2 V of gate
  drive), so dropout well below 1.65 V is optimistic. Weak inversion is not fitted.
- One pole stands for the folding and mirror nodes, and the coupling from VIN to PG is a
  conductance, a capacitance and the injector's one pole. The injection bends below 1 MHz with
  the supply ripple that reaches IBN2 through the bias mirror, which the model does not hold,
  so its PSRR lies within 0.4 to 0.8 dB of the transistors' at 10 kHz and 7 to 15 dB below them
  at 1 MHz, where the cancellation deepens the transistors' notch.
- The release boost is not modelled. It rests off, and its tail from VOUT is fitted as part of
  the bleed.
- The noise of the pass device, the bleed and the bias through IBL, the coupling from VIN through
  the bleed's mirror, and the non-reciprocal gate-drain capacitance of the pass device (0.58 pF
  from PG to VOUT against 0.10 pF back) are not modelled.
- The bias start-up is first order, so the kick's overshoot of the bleed reference current
  (about eight times its final value for 0.1 us) is not reproduced. The fit point is 5 mA, so
  figures at 0.1 mA rest on the large-signal law alone.

Model against transistors
-------------------------

Each column comes from the model bench (``python3 model/bench.py``) at that corner in
``signoff run`` of signoff/bruma.toml in the clean-clone ``.ci/run`` on commit 8dae756. The
transistor side simulates the extracted core and leaves, and its PSRR, loop, noise and dropout
figures equal those of the psrr, loop (5 mA, 0 pF), noise and dropout benches. Figures are at
5 mA, the loop with no load capacitance, noise from 10 Hz to 100 kHz with the reference source
noiseless, and dropout at 1.65 V in.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - psrr_err_db (at most 3 dB)
     - 0.47
     - 0.40
     - 0.71
     - 0.46
   * - PSRR at 10 kHz, model / transistors (dB)
     - 63.42 / 62.95
     - 61.78 / 61.38
     - 66.60 / 65.89
     - 66.86 / 66.40
   * - PSRR at 1 MHz, model / transistors (dB)
     - 23.71 / 34.71
     - 22.33 / 30.81
     - 24.54 / 32.00
     - 26.58 / 41.65
   * - UGB, model / transistors (MHz)
     - 1.902 / 1.846
     - 1.485 / 1.444
     - 1.512 / 1.464
     - 2.328 / 2.258
   * - Phase margin, model / transistors (deg)
     - 93.9 / 92.9
     - 94.1 / 92.9
     - 95.6 / 94.4
     - 93.1 / 92.0
   * - Output noise, model / transistors (uVrms)
     - 43.08 / 42.54
     - 41.03 / 40.48
     - 48.18 / 47.26
     - 46.52 / 46.02
   * - Output at 1.65 V in, model / transistors (V)
     - 1.4000 / 1.4000
     - 1.4000 / 1.3999
     - 1.4000 / 1.4000
     - 1.4000 / 1.4001

The bench writes both PSRR curves (psrr_transistors.dat and psrr_model.dat, complex vout/vin from
100 Hz to 100 MHz) in its run folder for the datasheet. One run took 52 to 61 s a corner on one
core.

A wake-up at tt with 280 Ohm and 100 pF on the output, enables switched on the sequencer's
schedule, was run once outside the bench, on the transistors and the model side by side with the
tt card, from a scratch deck that is not kept.
The outputs agree within 0.4 mV from 1.7 us after SS_EN rises until power-down. In the first
0.7 us of the soft-start the model's output lags (0.48 against 0.65 V), because its amplifier and
pass device start from a smoother law than the transistors. In power-down the model's output falls
a little faster, by at most 35 mV (0.5 us after SS_EN falls).
