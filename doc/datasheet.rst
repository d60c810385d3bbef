wenmere-vco datasheet
=====================

wenmere-vco is a 5.2 GHz differential LC oscillator hard macro in IHP SG13G2. An NMOS
cross-coupled pair (sg13_lv_nmos) drives one centre-tapped symmetric coil of 2 nH, a 3-bit
bank of MIM-switch-MIM units sets the band in eight codes from about 4.93 to 5.55 GHz at
typical, and a cascode tail mirror from a 100 uA reference sets 3 mA in the pair and powers
the core down. A CML buffer drives the mixer's input, 150 fF per side. The wake-up sequencer
wake_seq, synthesised with sg13g2_stdcell, fast-charges the tail's bias filter after PD falls
and raises READY 13 reference-clock cycles after the synchronised release, once the carrier
has settled.

Pair, tail and bank form the drawn cell vco_core. The coil is a SPICE model kept outside the
drawn core, and the buffer is a schematic. Every transistor figure below comes from the macro
with the core's extraction in place.

.. figure:: figures/vco_core.png
   :width: 480
   :alt: vco_core as drawn

   vco_core as drawn, written by layout/plot.py (``make figures``) from the GDS that ``make
   layout`` builds at 276c607.

Schematics
----------

The four leaf blocks are xschem schematics, each device with the reason for its size beside
it. The figures are exported by doc/schematics.py (``make schematics``) from the sheets in
xschem/ at the commit that the table below names.

.. figure:: figures/schematic_vco_pair.png
   :width: 560
   :alt: vco_pair schematic

   vco_pair: the cross-coupled NMOS pair.

.. figure:: figures/schematic_vco_tail.png
   :width: 900
   :alt: vco_tail schematic

   vco_tail: the cascode mirror, its bias filter with the FAST bypass and the fast-charge
   block, the power-down switches, the cascode bias and the VMID divider.

.. figure:: figures/schematic_vco_bank.png
   :width: 900
   :alt: vco_bank schematic

   vco_bank: the fixed MIM pair, the gate drivers of the three bits and the seven
   MIM-switch-MIM units.

.. figure:: figures/schematic_vco_buffer.png
   :width: 900
   :alt: vco_buffer schematic

   vco_buffer: the AC-coupled CML buffer with its rppd loads and hv footer.

Ports
-----

.. list-table:: vco_macro
   :header-rows: 1
   :widths: 14 12 24 50

   * - port
     - direction
     - level
     - function
   * - VDD
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - supply, also the coil's centre tap
   * - VSS
     - supply
     - 0 V
     - ground
   * - IREF
     - input
     - 100 uA into the pin
     - reference from the chip's bias generator, opened in power-down; the pin sits at
       least 0.3 V below VDD. The power-down figure is taken with the generator off; a
       generator left running adds the pin's leakage, at fast_hot 0.28 uA into IREF and
       0.56 uA together with VDD's (pd bench on dd1b5eb with the generator's reference held
       on through PD)
   * - PD
     - input
     - 0 or VDD
     - power-down, active high; must be high while the supply comes up
   * - FAST
     - input
     - 0 or VDD
     - bypasses the tail's bias filter while high, driven by wake_seq
   * - B0, B1, B2
     - input
     - 0 or VDD
     - band code, B2 the MSB; code 0 is the lowest frequency and 7 the highest
   * - OUTP, OUTN
     - output
     - at least 400 mVpp differential
     - buffer outputs into the mixer, 150 fF per side

.. list-table:: wake_seq
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - direction
     - function
   * - clk
     - input
     - 40 MHz reference clock
   * - pd
     - input
     - power-down; resets the sequencer asynchronously, so a pulse shorter than a clock
       period restarts the sequence
   * - fast
     - output
     - high in power-down, falls 6 cycles after the synchronised release
   * - ready
     - output
     - rises 13 cycles after the synchronised release (350 to 375 ns after PD falls)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply VDD
     - 1.08 to 1.32 V, typical 1.2 V
   * - temperature
     - -40 to 125 C, typical 27 C
   * - reference current IREF
     - 100 uA from a PMOS mirror output
   * - reference clock
     - 40 MHz
   * - load
     - 150 fF per output side

The corners are typ (tt, 1.2 V, 27 C), slow_cold (ss with wcs passives, 1.08 V, -40 C),
slow_hot (ss with wcs passives, 1.08 V, 125 C), fast_hot (ff with bcs passives, 1.32 V, 125 C)
and fast_cold (ff with bcs passives, 1.32 V, -40 C).

Performance
-----------

The table lists every row that the sign-off holds, with its typical figure, its worst figure
over the corners where it is held and the corner where it occurs; a row whose bench runs once
shows "once". The netlist column is signoff's own label. In vco.toml and vco_restart.toml
signoff calls the macro "schematic" because the buffer stays a schematic, while the core in
those runs is its extraction with the fingers merged and the folded resistors joined by
layout/merge_fingers.py, the netlist on which the band holds (the README, Set-up, ``make
extract``), and the coil is its model; vco_core.toml judges the drawn core itself.
Figures of the model and the phase noise are estimates of the real-number model, whose
parameters the model bench takes from that macro at each corner. Mismatch rows take every
sample at every corner.

.. include:: datasheet_rows.rst

The table comes from the CI run of 276c607: ``.ci/run`` on a clean clone with an empty HOME on
2026-12-26, which ran ``signoff run`` on signoff/vco.toml, signoff/vco_core.toml,
signoff/vco_restart.toml and signoff/vco_model.toml side by side in 24 minutes on 8
cores. The last holds only the model's total phase-noise row, also judged in vco.toml, and the
model's planted fault. All four ended SIGNOFF PASS, with every binding row met and all five
planted faults caught (two in vco.toml, two in vco_core.toml and one in vco_model.toml). No
binding row of the specification is on the pending list. The stretch phase-noise row gates
nothing and is printed as not met at fast_hot (-109.5 against -110 dBc/Hz), and the pending
list names it too. The list also holds the part not built yet (the varactor input) and the
project's own budgets that are missed, each with its figure and the attempts recorded for it: the
tail's FM term, its 2 f0 term and, by 0.02 dB, the tank term against their
budgets, the step budget, the band-edge budget over mismatch, the TP and TN wiring budget and
the supply-current budget (6.82 mA at typ); the design notes give each budget (Budgets).
The total's aim of -107 dBc/Hz is met at every corner. The phase-noise terms at each corner are
below.

.. include:: pn_terms.rst

At the eight corner crossings of ``make corners`` and in the 30 mismatch samples of ``make
mismatch`` every row is met (doc/corners.rst, which names the commit of each run).

Main curves
-----------

Each figure below is written by doc/plots.py from the waveforms and values of the CI run of
276c607 (build/signoff/vco of that run).

.. figure:: figures/tune.png
   :width: 560
   :alt: frequency against band code

   Carrier frequency against band code at the five corners, from the tune bench's stepping
   transient on the extracted core, each code measured by zero crossings after its first 10 ns.
   The dashed lines are the band edges, 5.15 and 5.35 GHz.

.. figure:: figures/wake.png
   :width: 560
   :alt: wake-up envelope with FAST and READY

   Wake-up at typ and code 4, from the wake bench: the tank's differential swing, peak to peak in
   1 ns windows, with PD, FAST and READY from the sequencer through d_cosim.

.. figure:: figures/coil.png
   :width: 560
   :alt: coil Q against frequency

   Q of the coil model at typ under differential drive (centre tap on the supply) and under
   single-ended drive (TN grounded), from the coil bench's .ac sweep; the dotted line marks
   5.2 GHz.

.. figure:: figures/phase_noise.png
   :width: 560
   :alt: phase-noise estimate against offset

   The real-number model's phase-noise estimate against offset at its worst code at each corner
   (Leeson, with F from .noise, the tail's noise at twice the carrier as a second noise factor
   and Q_L from .ac), the open markers with the tail's and the supply's FM terms added at 1 MHz,
   and the -105 dBc/Hz limit at 1 MHz. Every line is an estimate: ngspice has no periodic noise
   analysis.

Real-number model
-----------------

model/vco_model.sv is the macro for chip simulations. Its inputs are pd, the band code, the
supply and the reference current, and it gives the frequency, the differential amplitude, the
supply current, a settled flag, the phase-noise estimates at 1 MHz and a clock at the modelled
frequency. The equations are:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - quantity
     - equation
   * - frequency
     - f = 1 / (2 pi sqrt(L C)), C = C_0 - code C_step + C_swing + code C_swing,step,
       plus the code's pushing K_V (VDD - VDD_corner)
   * - amplitude
     - V = V_0 + code V_step, fitted at codes 0 and 7, scaled with IREF below its nominal value
   * - supply current
     - I_DD proportional to IREF awake, the power-down current asleep
   * - wake-up
     - t = t_charge + 2C / (G_pair - G) ln(0.9 V / sqrt(kT/C))
   * - Leeson (pn_1m_dbc)
     - L(1 MHz) = 10 log10[((F + F_tail) 2 k T / P_s)(1 + (f / (2 Q_L 1 MHz))^2)],
       P_s = V^2 G / 2, with F the tank's noise factor and F_tail the tail's noise at 2 f0
   * - total (pn_total_1m_dbc)
     - L + (K_I i_n / (sqrt(2) 1 MHz))^2 + (K_V v_n / (sqrt(2) 1 MHz))^2, added as powers, with
       K_I per code (interpolated between codes 0, 4 and 7) and v_n = 20 nV/rtHz on VDD

The n_on C_on + n_off C_off of the bank fold into C_0 and C_step, since n_on + n_off = 7 at
every code. The model bench (model/extract.py, with its decks in bench/model_*.sp and
bench/tail_fm.inc) takes the parameters at each corner from the macro's own simulations: .ac of
the tank with the pair biased and with the reference nearly off at every code (resonance, C
from the susceptance's slope, the tank loss G and the pair's conductance), .noise at every code
(F as the noise current at the resonance over the loss's own 4kTG), transients at codes 0 and 7
at the corner's supply and 50 mV above (the large-signal shift, the amplitude and the pushing)
and at codes 0, 4 and 7 with 2 uA more reference (K_I, from the macro's centre-tap current
averaged over whole carrier cycles), a bias transient with the coil replaced by its resistance
(the charge time and the power-down current), and .ac and .noise of the tail and pair replicas
(i_n and the tail's noise at 2 f0). Codes 0 and 7 are the fit codes. The model's frequency at
codes 1 to 6 is a prediction, and at typ the bench compares all eight codes with one transient
that steps through them. Every frequency transient runs trap at a 2 ps step.

The phase noise is an estimate, because ngspice has no periodic noise analysis. F comes from
.noise at the bias point, where the pair conducts all the time, the tail's noise at 1 MHz and
at 2 f0 from a replica of the tail's schematic, and the supply's from the pushing. The model
bench prints each term and their sum at every corner, and the design notes give the budget of
each term.
