Design review
=============

Before design started, the block division, ports and budgets of the macro (the budgets as the
design notes now give them) were broken by working concrete cases through them at the worst
corner, and each fault that could be shown was fixed. The table keeps each finding with its
failing case, its severity, the fix and the run that shows it handled. A second reading found
one more case, which follows the table. Later sections review the signed-off macro and the
phase-noise budgets in the same way.

In the first two sections, figures come from the sign-off run of every row on 2026-12-25, on
the schematic netlists with estimated wire loads (``signoff run signoff/vco.toml --only spec``,
called the spec run here), or from the CI run, ``.ci/run`` on a clean clone of b1943f1 on
2026-12-25, as named. Those figures describe the design of that time. Every transistor row was met there at all five corners, and
the rows that failed were exactly those on the pending list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow_hot and code 0 the coil Q drops to about 6.6 and every bank switch is on, so
       the tank loses about 3.1 mS. A pair with 12 mS of gm has a start-up ratio near 1.9.
     - high
     - Pair sized for at least 15 mS of gm minus gds per device at slow_hot and code 0, with
       a 3 mA tail. The pair ended at 200 um per device.
     - Rows startup and startup_mc. CI run: 2.82 at slow_hot, 2.79 over mismatch. The
       reference-off run first found no operating point in 4 of 10 slow_cold samples; it now
       keeps 1 nA in the reference (0.05 to 0.13% on the ratio), and the 30-sample run of
       ``make mismatch`` gave an operating point in all 150 samples, worst 2.79 at slow_hot.
       Spec run: worst gm_ratio 3.30 at slow_hot and 3.19 over the ten mismatch samples
       (slow_hot sample 7).
   * - R2
     - Sized from the lossless resonance, code 7 lands at 5.348 GHz at slow_hot, because coil
       loss and harmonic pulling pull the simulated frequency down.
     - high
     - Band targets are simulated frequencies (4.92 and 5.55 GHz at typ).
     - Rows tune_low, tune_high and their mismatch rows. Spec run: code 7 no lower than
       5.405 GHz (fast_cold) and 5.393 GHz over mismatch, code 0 no higher than 5.029 GHz
       (fast_hot) and 5.038 GHz over mismatch. Case 1 below still threatens this margin.
   * - R3
     - At the wcs corners the effective LSB grows more than the code-7 capacitance, and the
       top step nears 2.5%.
     - medium
     - Steps of 1.6% to 1.95% at typ, with Coff/Con kept small by the switch size.
     - Rows tune_step and tune_step_mc. Spec run: largest step 2.15% (slow_hot) and
       2.16% over mismatch.
   * - R4
     - An off unit with drain and source at VDD and its gate at VSS sees 1.72 to 1.80 V
       gate-drain at the fast corners and code 7, over the 1.65 V gate rating.
     - high
     - Off units are biased to VMID (about 0.6 V) from the tail, and PD pulls VMID down.
     - The project's row stress on tune.stress_v at every corner. Spec run: largest lv
       gate voltage 1.43 V (fast_cold).
   * - R5
     - The fast_cold crossing was missing, and code 0 is highest and the swing largest there.
     - medium
     - fast_cold is a corner of the locked limits.
     - Every row runs at fast_cold in the spec run. Code 0 is not highest there in this
       design, fast_hot is (5.029 GHz), and fast_cold has the largest swing (952 mVpp).
   * - R6
     - An lv tail off at ff and 125 C leaks about 80 nA/um, so the tails and the off buffer
       tail leak microamperes in power-down.
     - high
     - Buffer input bias to VSS in PD, sg13_hv_nmos footers under the core tail, the reference
       branch and the buffer tail.
     - Row pd_current. The pd bench at fast_hot gave i_ua 0.200 as the first run of the first
       cut (``signoff sim signoff/vco.toml pd --corner fast_hot --samples 0``), and the spec
       run gave the same 0.200 uA at fast_hot as the worst corner.
   * - R7
     - With IREF pulled to VSS in PD, the bench's 1 MOhm from VDD carries 1.32 uA at fast_hot.
     - medium
     - A series switch opens IREF in PD, and the pd bench measures VDD and the reference
       together.
     - Row pd_current, spec run as for R6.
   * - R8
     - With 50 uA and up to 15 pF on the filtered node, the tail is still nearly off at 300 ns.
     - high
     - IREF of 100 uA, at most 6 pF on the filtered node, buffer tail on the unfiltered NBUF,
       FAST falling 6 clock cycles after the synchronised release.
     - Rows wake_settle and wake_order. Spec run: settling 54.4 ns at slow_cold as the
       worst corner, and READY 304.6 ns after it.
   * - R9
     - vco_core did not carry the buffer's tail bias, so the buffer had none.
     - high
     - NBUF is a port of vco_tail, vco_core and vco_buffer.
     - Rows swing and carrier_swing. Spec run: at least 860 mVpp from the tune bench
       (slow_hot) and 864 mVpp after wake-up (fast_hot).
   * - R10
     - A 10 ns PD pulse between clock edges stops the tail, but a synchroniser that only
       samples PD misses it and READY stays high without a carrier.
     - medium
     - PD resets both synchroniser flops, the counter and READY and sets FAST asynchronously.
     - Row logic_bench, CI run: 0 failures in the sequencer's bench around the model, whose
       cases include a 10 ns PD pulse between clock edges that restarts the whole sequence;
       the counter fault (the counter left out of the asynchronous reset) makes it fail in
       the same run. The pd_pulse bench, on the transistors with the sequencer through
       d_cosim at typ (vco_restart.toml in the CI run): READY low 1.08 ns and FAST high
       1.09 ns after the pulse rises, READY 361.0 ns after its release and 329.6 ns after the
       amplitude settled again; after PD during the fast charge, READY 356.0 ns after the
       release and 316.6 ns after settling.
   * - R11
     - vlnggen reorders scalar ports, so FAST and READY can swap in d_cosim.
     - medium
     - The wake_seq_cosim wrapper carries one input and one output vector.
     - Wake bench, CI run: READY at 359.0 ns at every corner, inside the 350 to 375 ns
       of 13 clock cycles, and settling well before it (263.6 ns before at slow_hot), which a
       swap of FAST and READY would not give. The logic bench in the same run (0 failures)
       checks FAST falling 6 cycles and READY rising 13 cycles after the synchronised
       release around the model, the order that the transistors show through d_cosim.
   * - R12
     - The Leeson noise factor was taken as 2, where 1 + gamma times the start-up ratio gives
       3 to 5.
     - low
     - The budget now takes F from .noise and Ps from the simulated amplitude.
     - Row phase_noise, CI run: the Leeson estimate of the model bench, with F from .noise
       of the pair at the resonance at every code (at most 6.8 at typ) and Ps from the
       transient swing, is -113.7 dBc/Hz at typ and worst -110.4 at slow_hot, where Q_L falls
       to 6.4. With the tail's FM term (own row phase_noise_total) it is worst at fast_cold,
       -106.4 dBc/Hz.

Second reading of the block division
------------------------------------

1. No netlist cell matched the drawn core. vco_core held the coil model as well as the pair,
   tail and bank, so a layout of the core could not pass LVS against it, and the TP and TN
   wiring that joins pair and bank would have been in no extracted cell and no estimate. At
   slow_hot code 7 has little margin, so about 20 fF per side of that wiring could push it under
   5.35 GHz while the rows pass on the schematic. This case held for the block division. vco_core is now
   exactly pair, tail and bank, and the coil sits in vco_macro beside the core and the buffer,
   with estimated loads on TP, TN, NBUF and the outputs. The layout, its LVS against vco_core as
   one cell and the extracted core in every bench are not built yet and stand on the pending
   list. In the spec run the smallest code-7 margin is at fast_cold, 5.405 GHz or 1.0% above
   5.35 GHz. With about 0.43 pF across the tank at code 7, that margin is near 18 fF per side
   beyond the estimates already in place, so the extracted core must show it. The layout,
   its LVS and the extracted core in every bench were built later (R13 below), and in the CI
   run the smallest code-7 margin on the extracted core is 2.0% (5.455 GHz at slow_cold).

Findings on the first cut
-------------------------

The first cut met every transistor row at all five corners on the schematic. A reading of its
netlists, logs and waveforms found the faults below. The runs named here are those of
2026-12-25 on the drawn core, with its extraction in every bench. The CI run, here and in the
table above, is the run of ``.ci/run`` on a clean clone of commit b1943f1, which ran ``signoff
run`` on vco.toml, vco_core.toml and vco_restart.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - vco_core held the coil model, so no netlist cell matched the drawn core.
     - high
     - vco_core is exactly pair, tail and bank, and the coil sits in vco_macro.
     - LVS of vco_core as one cell in the CI run (match, DRC clean), and every bench of
       vco.toml on its extraction there.
   * - R14
     - At typ and code 4 the carrier moved by about 150 MHz per mA of tail, and the bias
       filter's own resistor noise gave 0.20 nA/rtHz in the tail at 1 MHz, about -93 dBc/Hz.
     - high
     - The tail_fm bench prints the FM term from K_I and the tail's .noise. The filter is now
       6.6 MOhm and 10.8 pF with a fast-charge block, the cascode gate has its own isolated
       RC, and the bias branch runs at 100 uA. Three recorded attempts are in the design
       notes, and the mirror's own noise limits the term near -110 dBc/Hz.
     - The project's row tail_fm (at most -105 dBc/Hz) at every corner. CI run: -109.8 dBc/Hz
       at typ and -106.9 at fast_cold, with K_I from the extracted core and i_n from a
       schematic replica of the tail.
   * - R15
     - ``.ic`` clamped TP and TN during the operating point, so the transients did not start
       from 1 mV at the bias point.
     - medium
     - Each transient runs an op first and clamps to that solution plus 0.5 mV each side.
       The kick measurement refuses a start that is not near 1 mV and judges growth against
       the first cycle.
     - Row oscillates at every corner (1 at all five in the CI run). The kick measurement
       refuses a first sample outside 0.5 to 2 mV.
   * - R16
     - The start-up ratio over mismatch took the pair's conductance from a second pair with
       its own draw.
     - medium
     - The startup bench runs each code twice on the same macro and sample, with the
       reference on and off, and the pair's conductance is the difference.
     - Rows startup and startup_mc. CI run: 2.82 at slow_hot, 2.79 over mismatch. The
       reference-off run first found no operating point in 4 of 10 slow_cold samples; it now
       keeps 1 nA in the reference (0.05 to 0.13% on the ratio), and the 30-sample run of
       ``make mismatch`` gave an operating point in all 150 samples, worst 2.79 at slow_hot.
   * - R17
     - Code 7 cleared 5.35 GHz by only 1.0% at fast_cold before extraction.
     - medium
     - The pair was narrowed to 144 um and redrawn, the bank units grown to 5.85 um and the
       band trimmed with the fixed MIM pair (6.3 um) on the extracted core. The units then
       grew to 6.04 um and the fixed pair shrank to 6.06 um, so that the band also holds at
       the crossings of the MOS corners with the opposite MIM corners.
     - Rows tune_low, tune_high and their mismatch rows. CI run: code 0 no higher than
       5.048 GHz (fast_hot, 2.0% below 5.15) and code 7 no lower than 5.455 GHz (slow_cold,
       2.0% above 5.35), 5.049 and 5.436 GHz over mismatch (2.0% and 1.6%), so the 1.5% aim
       is met at both ends. At the crossings of ``make corners`` every row is met, code 7 no
       lower than 5.367 GHz (ff MOS with wcs passives, -40 C) and code 0 no higher than 5.128
       GHz (ss MOS with bcs passives, 125 C). ``make mismatch``, 30 samples at each of the
       five corners: code 0 no higher than 5.060 GHz (fast_hot), code 7 no lower than
       5.433 GHz (slow_cold, 1.55% above 5.35), largest step 2.33% (slow_hot), start-up
       ratio at least 2.79 (slow_hot), every sample met.
   * - R18
     - IREF sat 0.16 V below VDD at slow_cold, at the edge of triode for the chip's PMOS
       source, and the bench's ideal source hid it.
     - low
     - The cascode gate has its own bias branch, and IREF reaches the diode through a pass
       gate. The benches model the generator as a 1:10 kit PMOS mirror.
     - IREF at 0.711 V with VDD at 1.08 V at slow_cold (0.369 V below) in the operating point
       of the tail_fm bench on the schematic tail, and every wake and pd run through the
       PMOS generator.
   * - R19
     - The leaf schematics were a script's grid of devices with a label on every pin.
     - high
     - The four sheets are drawn. Only the bank's seven identical units are typed, by
       xschem/bank_units.py.
     - LVS of the drawn core against these sheets (vco_core.toml), and the sheets as figures in
       the datasheet (``make schematics``).

Review of the signed-off macro
------------------------------

The signed-off macro (CI run of fa39f28) was reviewed by reading its netlists, waveforms and
model bench and by re-deriving its phase noise by another method. Each finding below was shown
on that design. The runs named in the last column are those of this repair: ``signoff sim``
runs of one bench, and the final CI run, ``.ci/run`` on a clean clone of 276c607 with an empty
HOME on 2026-12-26 (called the final run here).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - In power-down the detector node boost_supply floated between leakages; at sf, 1.32 V,
       125 C it reached 0.33 V and the charger gate's pull-up drew 2.2 uA (2.261 uA in all).
     - high
     - MPD5 (1 um at 0.13 um, gate on pd_buf) holds the detector node low in PD.
     - Row pd_current_skew of vco_restart.toml at sf_hot and fs_hot. On the schematic:
       0.095 uA at sf_hot, 0.138 uA at fs_hot (``signoff sim signoff/vco_restart.toml pd
       --corner sf_hot,fs_hot --schematic``). Final run: 0.094 uA at sf_hot and 0.136 uA at fs_hot.
   * - R21
     - F came from .noise at the balanced bias point, where the tail's noise is common mode,
       so its noise at 2 f0 was missing.
     - high
     - The model bench adds F_tail = (4/9) S_tail(2 f0) / (4kT G_loss) to F, with S_tail the
       tail's noise divided between its own admittance and the pair's. CT (0.66 pF on TAIL)
       halves S_tail.
     - Rows phase_noise (pn_1m_dbc now holds the term) and phase_noise_total; the model bench
       prints pn_tail_2f0_est_1m_dbc at every corner. Final run: the 2 f0 term is -116.55 dBc/Hz at fast_hot and
       -118.5 or lower elsewhere, and pn_1m_dbc -109.52 at fast_hot.
   * - R22
     - K_I was taken at code 4 only and from the replica's current, 4% high; at code 7 it is
       largest.
     - high
     - K_I from the macro's own centre-tap current (a 0 V meter in vco_macro) at codes 0, 4
       and 7, the worst printed; the model takes K_I per code. The current is averaged over
       whole carrier cycles, since a mean over part cycles read K_I at code 7, fast_cold, as
       -143 instead of -117 MHz/mA (design notes, Failures); tests/test_post.py and
       tests/test_wave.py hold a rippled tail current of known mean.
     - Rows tail_fm and phase_noise_total. Final run: the tail_fm row gives -109.48 dBc/Hz at
       fast_cold (K_I -116.8 MHz/mA at code 7), the model's FM term -109.52.
   * - R23
     - Gear at 3.5 ps read the carrier 0.25 to 0.3% low, so the band edges looked safer than
       they were.
     - medium
     - bench/step_study.py compared gear and trap at 3.5 to 0.5 ps against gear at 0.25 ps at
       codes 0 and 7 (typ, fast_cold, ss MOS with bcs passives): trap at 2 ps is within 0.04%,
       at the old CPU time. Every frequency bench and the model's transients use it, from
       bench/constants.inc.
     - The step study's table in the design notes; the tune rows and ``make corners`` judged
       again on trap at 2 ps (doc/corners.rst).
   * - R24
     - The 1 mV start was about 16 mV, because the .ic clamps left current in the coil.
     - medium
     - The transient starts from the unclamped operating point with a 0.5 fC differential
       charge kick (50 uA for 10 ps).
     - Kick bench, which prints first_peak_mv and fails outside 0.5 to 2 mV: 1.065 mV at typ
       (``signoff sim signoff/vco.toml kick --corner typ``). Final run: 1.069 mV at typ.
   * - R25
     - Supply current was a plain mean of uneven samples (6.742 against 6.828 mA).
     - low
     - meas.wave.time_mean integrates over the time points; every mean of transient samples
       uses it.
     - tests/test_wave.py, non-uniform samples of known mean; wake idd at typ 6.832 mA.
   * - R26
     - One amplitude, the largest fit code's, served every code.
     - low
     - Amplitude per code, fitted at codes 0 and 7 like the capacitance.
     - Model bench and model_frequency row; doc/plots.py recomputes the model's 1 MHz figure
       and stops if it differs.
   * - R27
     - The fast-charge loop's stability was shown only through the wake settling.
     - medium
     - bench/tail_loop.sp cuts the loop at MDT's gate with the charger partly on. The first
       cut had 17 degrees at fast_cold; MDT 12 um on 33 kOhm and a 10 kOhm charger pull-up
       give at least 57 degrees with the same trip point.
     - Row tail_loop_margin (at least 45 degrees, every corner): 57.4 degrees at fast_cold on
       the schematic (``signoff sim signoff/vco.toml tail_loop --schematic``). Final run:
       57.4 degrees at fast_cold, 73.9 to 87.0 at the other corners.
   * - R28
     - FAST's opening stepped the carrier by 5.1 MHz at fast_cold, and the filter kept
       drifting after READY, unbounded by any bench.
     - low
     - bench/tail_drift.sp runs the tail alone to 300 us and prints the tail current's change
       after READY times a K_I bound of 200 MHz/mA.
     - Row tail_drift (at most 16 MHz, every corner): 14.7 MHz at fast_cold on the schematic.
       Final run: 14.7 MHz at fast_cold, 13.0 at typ.
   * - R29
     - The model bench started all its decks at once, whatever the job count.
     - low
     - It runs at most OMP_NUM_THREADS decks at once (signoff sets 1 for a command bench) and
       stops if the variable is missing. It takes K_I from its own fit transients, 2.5 minutes
       a corner, and its planted fault runs in signoff/vco_model.toml beside the other
       configurations.
     - tests/test_model.py; the model bench's log in the final run.
   * - R35
     - The documents called the finger merge a speed step and omitted the power-down
       figure's IREF condition.
     - medium
     - README and datasheet state both.
     - On dd1b5eb: 5.12 GHz at code 7, typ, on Magic's netlist; 0.28 uA into IREF at
       fast_hot.

Review of the phase-noise budgets and of fine tuning
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R30
     - A varactor between the tank at VDD and a ground-referred VTUNE sees VDD - VTUNE, so
       pushing would grow to 150 to 300 MHz/V.
     - high
     - For the fine-tuning input: AC-coupled varactors biased from a ground-referred voltage.
     - Not built; the fine-tuning input stands in signoff/pending.
   * - R31
     - The budget's terms summed to -107.9 against -108, and the Leeson and FM terms were
       over their budgets.
     - high
     - A budget per term at its own worst corner, the four summing to -107.4 against a total
       aim of -107 (design notes, Budgets); each term printed.
     - Model bench figures pn_tank_est, pn_tail_2f0_est, pn_tail_fm_est, pn_supply_est and
       pn_total at every corner. Final run: the total is -107.73 dBc/Hz at fast_hot and
       -108.01 at fast_cold, -109.66 or lower elsewhere (doc/pn_terms.rst).
   * - R32
     - The crossing margins came from 3.5 ps runs that read the carrier low.
     - medium
     - Band edges from converged steps; the bank was resized after CT widened the band.
     - ``make corners`` on trap at 2 ps, run on commit d086434 (doc/corners.rst): every row met
       at the eight crossings, code 0 at 5.121 GHz at ss MOS with bcs passives, 125 C (0.56%
       under 5.15 GHz), and code 7 at 5.380 GHz at ff MOS with wcs passives, -40 C (0.56% over
       5.35 GHz).
   * - R33
     - A capacitor from TAIL to VSS is invisible to the differential .ac, so start-up and Q_L
       pass whatever it does.
     - medium
     - CT judged in transients at code 7, with and without it: R_p,eff = pi V / (2 I), Leeson
       recomputed, the 2 f0 term from the same run. At fast_cold one unit costs 1.8 dB of
       Leeson (-114.5 to -112.8) and gains 2.7 dB on 2 f0; at slow_cold 1.3 dB and 3.4 dB; at
       slow_hot it gains 5 dB on 2 f0 for nothing. Two units cost more than they gave.
     - Scratch transients at fast_cold, slow_cold and slow_hot, code 7, on the schematics
       (design notes, Tail and its filter), and the model bench's terms in the final run.
   * - R34
     - A pump on the macro's supply reaches only 0.88 V at 1.08 V, so the fine range sized over
       0.2 to 1.0 V is short.
     - medium
     - For the fine-tuning input: window 0.2 V to VDD - 0.2 V.
     - Not built; the fine-tuning input stands in signoff/pending.
