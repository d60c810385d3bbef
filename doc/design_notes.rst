Design notes
============

wenmere-vco is an NMOS cross-coupled LC oscillator on one centre-tapped coil of 2 nH. The
coil's centre tap is the supply, the pair's sources meet at TAIL, and a cascode mirror under
TAIL sets 3 mA. A 3-bit bank of MIM-switch-MIM units and a fixed MIM pair set the band, and a
CML buffer takes the tank to the mixer. These notes explain each block and the arithmetic
behind its sizes, then list the design failures we met with their causes and fixes. Figures
from simulation name the run that made them. The sign-off's own figures for every row are in
the results table of the README and the datasheet, generated from one sign-off run.

Budgets
-------

The budgets below are the project's own. They are tighter than the specification's rows, so
that the rows hold with margin at the corners, the crossings and over mismatch. A budget that
is missed stands in signoff/pending with its figure.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - item
     - budget
     - reason
   * - coil
     - 2.00 nH differential, Q 10 at 5.2 GHz and 27 C
     - TopMetal2 series resistance with its 3800 ppm/K (SG13G2 Process Specification, section
       2.13), so Q falls to about 7.3 at 125 C
   * - band edges
     - code 0 at least 1.5% below 5.15 GHz and code 7 at least 1.5% above 5.35 GHz at every
       corner, on the extracted core, mismatch included
     - room for the MIM-against-MOS crossings and the drift after calibration
   * - steps
     - 1.6% to 1.95% at typ, at most 2.1% at the slow corners
     - mismatch takes the rest of the specification's 2.5%
   * - start-up
     - gm minus gds of each pair device at least 15 mS at slow_hot and code 0
     - lowest R_p (coil Q 6.6, every switch on); 15 mS gives a ratio near 2.4
   * - tail
     - 3 mA from a 1:30 mirror; TAIL at least 0.35 V at slow_cold, cascode Vov at most 0.12 V
     - amplitude (2/pi) I R_p near 0.9 V peak at typ
   * - buffer
     - 3 mA from NBUF, 150 Ohm rppd loads, at least 480 mVpp at every corner into 150 fF per
       side
     - 80 mV above the specification's 400 mVpp
   * - device stress
     - every lv gate within 1.65 V of source and drain at every corner
     - SG13G2 Process Specification, section 2.1
   * - supply current
     - about 6.3 mA into VDD and IREF at typ
     - 3 mA each for the pair and the buffer and the 100 uA reference; the specification
       allows 10 mA
   * - power-down
     - at most 0.5 uA into VDD and IREF at fast_hot, and at the skew corners at 125 C
     - lv off current reaches tens of nA/um at 125 C
   * - wake-up
     - amplitude within 10% of final by 200 ns, READY at 350 to 375 ns
     - the specification allows 300 ns and 400 ns
   * - TP and TN wiring
     - at most 20 fF per side inside the core, equal within 1 fF
     - every femtofarad of wiring is taken from the bank
   * - phase noise, tank and pair
     - at most -110.5 dBc/Hz at 1 MHz, at the term's own worst corner
     - Leeson with the tail's 2 f0 term counted separately below
   * - phase noise, tail at 2 f0
     - at most -117 dBc/Hz, at its own worst corner
     - the switching pair mixes the tail's noise at 2 f0 to the carrier
   * - phase noise, tail FM
     - at most -112 dBc/Hz, at its own worst corner
     - the carrier moves with the tail current
   * - phase noise, supply
     - at most -121 dBc/Hz for 20 nV/rtHz on VDD, at its own worst corner
     - a typical LDO at 1 MHz
   * - phase noise, total
     - at most -107 dBc/Hz at every corner and code
     - the project's own row is -105 dBc/Hz; the four budgets above, each at its own worst
       corner, sum to -107.4

The corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss MOS with wcs passives,
1.08 V, -40 and 125 C) and fast_hot and fast_cold (ff MOS with bcs passives, 1.32 V, 125 and
-40 C). The power-down row is also held at sf and fs MOS, 1.32 V, 125 C.

Tank and band
-------------

The tank is the coil's 2 nH against the differential capacitance of everything on TP and TN.
For a carrier f the tank needs C = 1 / ((2 pi f)^2 L), which is 468 fF at 5.2 GHz. With the
band-edge budget (Budgets) the band runs from 5.07 GHz or lower to 5.43 GHz or higher at every
corner. The MIM capacitors move 10% between their corners while the MOS capacitance moves much
less, and the two move independently at the crossings.
That puts code 0 near 4.93 GHz and code 7 near 5.55 GHz at typ, which asks for about 520 fF
and 410 fF.

Two corrections keep this honest. The simulated carrier sits 1% to 3.4% below the small-signal
resonance, because the coil's loss and the off units' junctions pull it down under the full
swing. Every band figure is therefore a transient frequency at a converged time step. The
second is that only the bank is ours to size. The pair, the coil's winding and substrate
capacitance, the buffer's input and the wiring bring about 200 fF at typ, and the fixed MIM pair
trims what is left.

An .ac of the bank's schematic alone at typ, 5.2 GHz (a scratch deck around build/vco_bank.spice
with TP and TN at VDD and VMID at 0.6 V) gives 305.5 fF differential at code 0, 285.3 fF at
code 1 and 164.6 fF at code 7. So one LSB unit is worth 20.1 fF, and the fixed pair with the
seven off units is 164.6 fF, of which the two 6.50 um fixed plates are about 128 fF.

With 2 nH a step between adjacent codes is half the relative change of C. The tank near code 0
holds about 520 fF in the transient, so one LSB gives about 1.9% of C and a step near 1.5%
(1.53% at typ). At code 7 the tank is smallest and the same LSB is a larger share, so the top
step is the largest, 1.94% at typ and 2.12% at slow_hot, where the MIM is at its wcs corner.

The unit and the fixed pair were set by the tune bench on the extracted core, at the five
corners and at the two MIM-against-MOS crossings that bound the band (ss MOS with bcs passives
at 125 C for code 0, ff MOS with wcs passives at -40 C for code 7). Three attempts are recorded
with the failures below. The units are 5.75 um and the fixed plates 6.50 um: code 0 is no higher
than 5.059 GHz (fast_hot, 1.76% below 5.15 GHz), code 7 no lower than 5.445 GHz (slow_cold, 1.78%
above 5.35 GHz), and at the crossings code 0 is at 5.121 GHz and code 7 at 5.380 GHz
(``signoff sim signoff/vco.toml tune`` at the five corners and ``signoff sim
build/crossings/crossings.toml tune`` at the two crossings, on commit f7fc966). Over the 30
mismatch samples of ``make mismatch`` (doc/corners.rst) code 0 reaches 5.075 GHz at fast_hot
and code 7 falls to 5.429 GHz at slow_cold, 1.46% and 1.48% from the edges, so the band-edge budget
is missed by a few hundredths of a percent and stands in signoff/pending; every band row of the
specification holds in every sample.

Coil model
----------

The kit has no inductor model, so coil_sym (spice/coil_sym.spice) is our own compact model of
a two-turn symmetric octagon on TopMetal2, split at the centre tap. Each half-winding is
0.6245 nH with 2.762 Ohm and TopMetal2's temperature coefficient, and the two halves couple
with k = 0.55, which gives 2 L (1 + k) = 1.94 nH differential at low frequency. The winding
and oxide capacitances lift the apparent inductance to 2.00 nH at 5.2 GHz, which the coil bench
measures. The winding capacitance is 8 fF, and each terminal has its oxide capacitance into a substrate network (25 fF, 10 fF and
800 Ohm at TP and TN; 15 fF, 6 fF and 1.2 kOhm at the tap). The series resistance sets Q = 10
at 5.2 GHz and 27 C under differential drive.

Under differential drive the two substrate networks are in series and the centre tap is a
virtual ground, so less current flows through the lossy substrate than under single-ended drive.
The coil bench shows the differential Q above the single-ended one, which is what sets this
design apart from two single-ended coils (Danesh and Long, Differentially driven symmetric
microstrip inductors; High-Q symmetric inductor thesis, sections 2.2 and 5.2). The model's
topology follows the thesis's compact pi model, section 4.1. The coil stays outside the drawn core.

Cross-coupled pair
------------------

The pair must overcome the tank loss with margin at the worst case, which is slow_hot at code
0. There the coil's Q falls to about 6.6 at 4.74 GHz, so R_p = Q 2 pi f L = 393 Ohm, and with
the bank's on switches the tank loses about 3.1 mS. A cross-coupled pair gives -g_m / 2
differentially, so a ratio of 2 needs g_m of 12.4 mS per device at 1.5 mA. We sized for 15 mS
(ratio near 2.4) at minimum length, for the highest g_m per femtofarad.

The pair is 144 um at 0.13 um, 72 fingers a device (xschem/vco_pair.sch), and the startup
bench gives its ratio on the extracted core at every code and corner (row startup). Its gate and drain
capacitance is the largest fixed part of the tank, about 54 fF per side after extraction with
its straps, so a wider pair would cost band. The layout splits each device into quarters in a common-centroid
cross-quad with dummies at both ends.

Band bank
---------

Each LSB unit is a MIM plate from TP to a node, an NMOS switch across to a second node, and a
MIM plate from there to TN (xschem/vco_bank.sch). The plates' bottom plates sit on TP and TN,
so their own substrate capacitance adds to the fixed part and not to Coff. The plates are
5.75 um a side, about 50 fF each, so an on unit is about 25 fF differential. Bit k switches 2^k
identical units, which xschem/bank_units.py types out as a regular array.

The switch is 20 um at 0.13 um in five fingers. Its on-resistance sets the bank's Q, and its
off-state junction capacitance sets Coff, about 5 fF per unit, which does not follow the MIM
corner and so lifts the top step at wcs. The same .ac of the bank alone gives 6.63 kOhm in
parallel at code 0, a Q near 66, well above the coil's 10.

A set bit turns a unit off. Its local inverter pulls the switch gate to VSS and a pass gate
takes both unit nodes to VMID (0.6 V) through 8 um rhigh resistors, so the off switch's
junctions are reverse-biased and its gate stays within the 1.65 V rating under the full swing.
A clear bit drives the gate to VDD and the nodes to VSS. The gate inverters are hv devices,
against their leakage in power-down.

Tail and its filter
-------------------

The tail (xschem/vco_tail.sch) mirrors the 100 uA reference into 3 mA for the pair through 30
mirror units of 8 um at 0.5 um under 30 cascode units, with the reference unit interdigitated
among them. Each unit has an hv footer on the inverted PD, so the whole stack is cut in
power-down. At 3 mA the amplitude is about (2/pi) I R_p, near 0.9 V peak differential at typ.

Headroom sets the sizes. When the pair's gates cross, TAIL sits at VDD minus one pair device's
V_gs at 1.5 mA, about 0.45 V at slow_cold, and the cascode, the mirror and the footer must fit
under it. The cascode units run at V_ov near 0.11 V and the mirror at about 0.2 V, which at
slow_cold leaves 40 mV above V_dsat on the mirror and 65 mV on the cascode. That is also why
the mirror has no degeneration.

The mirror's gates are filtered. NBUF, the reference's diode node, feeds the filtered gate
through 6.6 MOhm of rhigh into eight 30 um MIM units (about 10.8 pF), a corner near 2 kHz, so
neither the reference's nor the generator's noise reaches the tail at 1 MHz. The cascode gate
has its own filter, 6.6 MOhm into six hv MOS capacitors through 1 kOhm, because a capacitor
straight on that gate held it still at twice the carrier and raised K_I by 15%.

CT, a 21 um MIM unit of about 0.66 pF from TAIL to VSS, filters the tail's noise at twice the
carrier, which the switching pair mixes to the carrier. The capacitor is invisible to the
differential .ac, where TAIL is a virtual ground, so it was judged in transients at code 7.
It halves the tail's noise current at 2 f0 (about 14 to 8 pA/rtHz) and cuts K_I by about 18%,
but when a pair device enters triode it gives that device a low-impedance path that loads the
tank. At fast_cold, where the core is voltage-limited, one unit costs 1.8 dB of the Leeson term
and raises code 7 by 1.5%; two units cost more than they gave, so one stays.

Waking needs the 10.8 pF filtered node charged within the wake-up budget. While FAST is high
the filter is bypassed by a transmission gate with matched NMOS and PMOS widths (so its gate
charge cancels when FAST opens), and a fast-charge block lifts the node from VDD. MDT detects
the node; it runs at about half the mirror's current density, so it trips below the diode
voltage and the charger stops before the node overshoots. MIV inverts the detector and MCH
charges the node. These three close a loop on the filtered gate, and the tail_loop bench cuts
it at MDT's gate with the charger partly on. With MDT 12 um on 33 kOhm and the charger's gate
pulled up through 10 kOhm, the loop has at least 57 degrees of phase margin at fast_cold, where
its unity gain is near 180 MHz; the first cut's 4 um on 100 kOhm and 30 kOhm had 17 degrees,
because the detector and charger-gate poles sat close to the unity gain.

In power-down, PD pulls the mirror gates, NBUF and VMID to VSS and opens IREF. MPD5 holds the
detector's node low as well. Without it, boost_supply floated between leakages, reached 0.33 V
at slow NMOS with fast PMOS, 1.32 V and 125 C, and let the charger gate's pull-up draw 2.2 uA.

The tail's FM term
^^^^^^^^^^^^^^^^^^

The carrier moves with the tail current, by K_I of about -80 to -117 MHz/mA at code 7
depending on corner, and less at the lower codes, so the tail's noise current at 1 MHz
frequency-modulates the carrier. With i_n near 40 pA/rtHz at fast_cold this is the largest term
of the budget. Seven attempts are recorded below. Their K_I figures were read with the tail
current averaged over a window of part cycles (see Failures, K_I from part of a cycle), so they
are too large by up to about a quarter; their i_n figures are not affected.

1. A 2.2 MOhm filter, four MIM units and a separate cascode-bias branch: -96.1 to -101.1
   dBc/Hz. The new branch brought its own noise onto the cascode gate.
2. 1 kOhm between the cascode gate and its capacitor, a 6.6 MOhm filter with eight units and a
   fast-charge block: -106.4 dBc/Hz at the worst corner.
3. The same with the footers at their first density: -105.5 dBc/Hz at fast_cold on the
   schematic pair.
4. CT on TAIL (kept): K_I at code 7, fast_cold, from -198 to -163 MHz/mA with i_n unchanged
   at 40.7 pA/rtHz, so -104.9 became -106.6 dBc/Hz (measured from the macro's centre-tap
   current on the schematics).
5. Mirror, reference and replicas at 1 um instead of 0.5 um: the flicker noise fell and i_n
   reached 30.2 pA/rtHz (-108.3 dBc/Hz), but 960 um2 of thin-oxide gate leakage through the
   6.6 MOhm filter held the filtered gate 7 mV below NBUF, cost 5.5% of the tail current at
   fast_cold and tripled the drift after READY to 46 MHz. Reverted.
6. Four more filter units on top of attempt 5: about 28 pA/rtHz, -108.9 dBc/Hz by estimate.
   Not built, for its small gain.
7. Sixteen filter units (21.6 pF) on the final design, tried on the schematics at fast_cold
   (tail_fm, tail_loop and tail_drift with ``--schematic``, CF9 to CF16 added to a scratch copy
   of the netlists, 2026-12-26): i_n fell from 40.6 to 36.1 pA/rtHz and the FM term from -105.95
   to -107.18 dBc/Hz (K_I at code 7 from -175 to -172 MHz/mA), and the loop kept its 57.4
   degrees, but the filtered gate was still 2.2 mV from its end at READY and the drift after
   READY rose from 14.7 to 16.4 MHz, over the row's 16. Not built. A probe of the drift deck at
   fast_cold shows why: the filtered gate settles to about 2.6 mV below NBUF, the mirror gates'
   leakage of about 0.4 nA through RF, and the kick when FAST opens goes the same way (0.6 mV
   with eight units, 0.2 mV with sixteen), so with more units less of the offset is taken before
   READY. Halving RF with the doubled capacitor would halve the offset but give back half of the
   noise gain, a total near -107.1 dBc/Hz by estimate, too thin a margin to draw.

The noise at fast_cold is the two mirror halves (22.8 pA/rtHz each, 19.3 of it flicker), the
filter resistor through its capacitor (21 pA/rtHz) and a few pA/rtHz each from RI, the footers
and RC. The mirror's thermal noise alone would give about -115 dBc/Hz at 116 MHz/mA, and there
is no headroom for degeneration, so the FM budget needs the flicker noise or K_I cut,
by a thick-oxide mirror or less amplitude-dependent capacitance on the tank. On the resized
bank K_I at code 7, fast_cold, is -116 MHz/mA and i_n 40.6 pA/rtHz, so the FM term is -109.5
dBc/Hz (model bench at fast_cold on b56d4ab); it stands in signoff/pending with that figure.

After READY the filtered gate still settles with the filter's time constant, and the carrier
drifts with it. The tail_drift bench runs the tail alone to 300 us and prints the tail current's
change from READY to the end times a K_I bound of 200 MHz/mA.

Buffer
------

The buffer is an AC-coupled NMOS CML pair (xschem/vco_buffer.sch). Its inputs take the tank
through 11.5 um MIM capacitors (about 200 fF against 30 fF of gate), biased through 30 kOhm
of rhigh from a node that PD pulls to VSS, so the input corner is near 27 MHz. The tail is 30
units of 16 um at 0.5 um on NBUF, a 1:30 copy of the reference, so 3 mA, with a 720 um hv
footer against power-down leakage. The loads are 150 Ohm of rppd, 6 um wide for 0.5 mA/um at
the peak current. Fully switched, the pair gives 2 I R = 0.9 Vpp differential, and the 150 fF
of the mixer with about 30 fF of its own puts a pole near 5.9 GHz on each output. The 24 um
input devices keep the buffer's tail at 0.26 V at slow_cold.

Wake-up
-------

The sequencer wake_seq (rtl/wake_seq.sv) holds FAST high and READY low while PD is high, and
PD resets it asynchronously, so a pulse shorter than a clock period restarts the sequence. The
release is synchronised by two flops. FAST falls 6 cycles of the 40 MHz reference later, 175 to
200 ns after PD falls, and READY rises 13 cycles later, 350 to 375 ns after it.

While FAST is high the tail's filter is bypassed and a fast-charge block lifts the filtered
node from VDD until a detector sees it at the diode voltage. The carrier then grows from the
tank's noise as exp(t (G_pair - G_tank) / (2 C)), which at typ takes a few tens of
nanoseconds. The wake bench runs the whole macro with the sequencer through d_cosim.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise at 1 MHz is the power sum of
estimates, each from .noise, .ac and transients of the macro at the same corner and each at its
worst band code. The model bench (model/extract.py) prints each term and the total at every
corner, and each is held against its budget in the Budgets table above.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - term (figure)
     - how the model bench finds it
   * - tank and pair (pn_tank_est_1m_dbc)
     - L = 10 log10[(2 F k T / P_s)(1 + (f0 / (2 Q_L 1 MHz))^2)], with F from .noise of the
       macro at the .ac resonance over 4kT G_loss, P_s = V^2 G_loss / 2 with the code's own
       fitted amplitude, Q_L from .ac and the large-signal C
   * - tail at 2 f0 (pn_tail_2f0_est_1m_dbc)
     - the same equation with F_tail = (4/9) S_tail(2 f0) / (4 k T G_loss) (Rael and Abidi,
       Physical processes of phase noise in differential LC oscillators). S_tail is the tail
       replica's short-circuit noise current at 2 f0, divided between the tail's own admittance
       and the pair's (g and C of a pair replica at the macro's bias, from .ac)
   * - tail FM (pn_tail_fm_est_1m_dbc)
     - 20 log10(K_I i_n / (sqrt(2) 1 MHz)), K_I from the macro's centre-tap current (which is
       exactly the pair's tail current) averaged over whole carrier cycles, in the bench's fit
       transients with and without 2 uA more reference, at codes 0, 4 and 7, and i_n from
       .noise of the tail replica at 1 MHz
   * - supply (pn_supply_est_1m_dbc)
     - 20 log10(K_VDD v_n / (sqrt(2) 1 MHz)), K_VDD from fits 50 mV apart at codes 0 and 7, v_n
       20 nV/rtHz
   * - total (pn_total_1m_dbc)
     - the power sum of the four, at the worst code

The specification's phase-noise row judges pn_1m_dbc, the Leeson estimate with the 2 f0 term
in its noise factor, and the project's own row judges the total. The first cut counted only the
tank's F and the tail FM at code 4, so it read the worst corner 3 to 4 dB optimistic. Every
term is an estimate: F comes from .noise at the balanced bias point, where the pair conducts
all the time, and the tail's noise is taken from a replica of its schematic.

The table below is written by doc/datasheet.py from the model bench of the run that the
datasheet names, each term at its own worst code.

.. include:: pn_terms.rst

The tank term is worst at fast_hot and slow_hot, where the coil's Q and the swing are lowest,
and the tail FM term at fast_cold, where K_I is largest (-116 MHz/mA at code 7 against -100 at
code 0). The total is worst at fast_hot, -107.7 dBc/Hz, and -108.0 at fast_cold, so the -107
aim and the project's own row of -105 are met at every corner (model bench at the five corners
on b56d4ab). Three terms miss their budgets at their own worst corner: the FM term by 2.5 dB at
fast_cold, the 2 f0 term by 0.45 dB and the tank term by 0.02 dB, both at fast_hot. The supply
term has 3.6 dB to spare. Each missed budget stands in signoff/pending with its figure. The
tank and 2 f0 terms together are the specification's Leeson figure, -109.5 dBc/Hz at fast_hot,
which meets the -105 row but not the -110 stretch row, so the stretch row is listed there too.

The attempts on the FM term are listed under the tail above. The signed-off design's total,
with its terms counted whole, was about -104.8 dBc/Hz at fast_cold. CT (attempt 4) and the bank
resized around it brought it to about -106.7, as read with the part-cycle mean of K_I, and
-108.0 with K_I read over whole cycles. The 2 f0 term was judged with no CT, one unit and two
units (R33 in the design review), and one unit stays. The next step for both is K_I at the
tank, that is less amplitude-dependent capacitance on TP and TN, since the mirror's noise has
no room left for degeneration.

Three attempts on the tank term at fast_hot were simulated on scratch copies of the netlists of
b56d4ab, the schematic and the merged extraction edited alike, with the model bench at fast_hot
(2026-12-26). None was built.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - change
     - tank
     - 2 f0
     - FM
     - total
     - cost
   * - none (the built design)
     - -110.48
     - -116.55
     - -112.62
     - -107.73
     -
   * - 1. tail at 3.2 mA (mirror and cascode 32/30 wider)
     - -110.60
     - -116.46
     - -112.33
     - -107.69
     - F up from 5.02 to 5.20 at code 7, 0.18 mA more, code 7 0.2% lower
   * - 2. no CT
     - -110.71
     - -112.91
     - -108.31
     - -105.42
     - K_I at code 7 from -81 to -132 MHz/mA
   * - 3. pair 10% narrower
     - -110.50
     - -116.68
     - -113.12
     - -107.92
     - code 7 1.8% higher, less start-up margin (not simulated)

The tank term follows F G_loss / (V C)^2 at code 7, where the bank's loss is least and the
pair's noise is the larger part of F. More current raises the swing but also the pair's
conductance at the balanced point, so F grows with it, and a narrower pair lowers F and the
capacitance together. The first attempt meets the budget by 0.1 dB for no gain in the total,
and its lower band would deepen the missed band-edge budget over mismatch, so the term stands
in signoff/pending at -110.48 dBc/Hz.

A transient's frequency depends on the integrator's step. A study of the fit transient
(bench/step_study.py, outside CI) against a gear run at 0.25 ps found gear at 3.5 ps reading
0.17% to 0.39% low, and trap at 2 ps within 0.04% at codes 0 and 7 at typ, fast_cold and the ss
MOS with bcs passives crossing, for about the CPU time of the old setting. Every frequency bench
runs trap at 2 ps, set once in bench/constants.inc.

Layout of the core
------------------

The core is drawn by one short Magic script per block (layout/vco_pair.tcl, vco_bank.tcl,
vco_tail.tcl) and one for the core (vco_core.tcl), each placing the kit's own device
generators and every wire itself. The outline is 296 by 201 um, about the coil's width.

The tank column stands on the axis: the pair on top, where TP and TN leave the top edge as
mirror-image straps on the top metals, and the bank below it with each unit's TP plate to the
west, its switch on the axis and its TN plate to the east. The pair is a common-centroid
cross-quad with dummies at both ends. The mirror row runs along the bottom under the column,
with the reference unit interdigitated in the middle of its 30 units, dummies at both ends, the
cascodes above the mirror units and the hv footers below, the two halves symmetric about the
axis. The bias periphery (cascode bias, divider, inverters, fast charge) is cut into two strips
turned upright on the west side, and the filter is a block on the east side, two columns of
four 30 um MIM units with the 6.6 MOhm resistors folded beneath them. IREF, PD and FAST enter
on the west edge, B0 to B2 on the east edge and NBUF at the bottom. CT sits just east of the
tank column and is strapped on TopMetal1 to the TAIL node on the axis, where the mirror's output
meets the bar to both halves, so that both pair devices see it through the same wiring. Each strip has its own
substrate-tie ring joined to the array's, so every N+ area lies within 20 um of a tie (LU.b).

The TP and TN nets carry 85.53 and 85.17 fF in Magic's extraction (``python3 layout/net_caps.py
build/extracted/vco_core.spice TP TN``). The pair extracted alone brings 54 fF of it, about
40 fF from its devices' own source, drain and gate strips and 14 fF from its collectors,
straps and buses, and the other 31 fF lie outside the pair, in the bank's wiring and the
TopMetal2 buses. So the wiring budget is out of reach from the pair and stands in
signoff/pending. The two sides are equal within 0.36 fF, as the budget asks. The band is centred on the extracted core with the fixed MIM pair.

Failures
--------

Each design failure that we met is kept here with its cause, its fix and the run that showed
the fix. Runs named as ``signoff sim`` are single benches at one corner; the CI run is
``.ci/run`` on a clean clone with an empty HOME.

Band too high on the first assembly
   The first assembled core ran from 5.56 to 6.34 GHz at typ, because the pair and the bank
   units were sized for less parasitic capacitance than they bring. The pair was widened, the
   units scaled by 1.18 and a fixed MIM pair added, which gave 4.929 to 5.550 GHz on the
   schematics (``signoff sim signoff/vco.toml tune --corner typ``, 2026-12-25).

Extracted core 11% lower than the schematic
   The first pair layout put full-width Metal3 drain sheets and two Metal5 buses over both
   rows, 74 fF of differential tank capacitance, and code 7 fell from 5.557 to 4.927 GHz. The
   pair was cut to 144 um a device and redrawn with each net's straps between the quarters
   (32.8 fF differential), and the band was trimmed with the fixed pair. A third attempt, on a
   scratch copy of 38a1ac4 (2026-12-26), halved the straps to 0.5 um, narrowed the Metal5
   buses, their stacks and the TopMetal1 risers to 1 um, and took each bus up to its own net's
   TopMetal2 bus through a pad under it instead of a riser. It was DRC-clean and matched LVS,
   and gave 81.58 and 81.13 fF (``make extract``, then layout/net_caps.py), 4 fF less per side
   and about 2.5 fF less differential. It was not built: the wiring budget stays out of reach,
   because the devices' own strips bring about 40 fF per net (one quarter device extracted
   alone gives 5.9 fF of drain and 4.1 fF of gate strip), and the freed 2.5 fF would only move
   into the fixed MIM pair to keep the band centred, after the corner, crossing and mismatch
   runs again. The TP and TN wiring budget stays missed (signoff/pending).

Band short at the MIM-against-MOS crossings
   ``make corners`` put code 7 at 5.319 GHz at ff MOS with wcs passives, -40 C, and code 0 at
   5.139 GHz at ss MOS with bcs passives, 125 C. Both move with the MIM corner against the MOS
   corner, so re-centring could not fix both. Units of 6.16 um with a 6.07 um fixed pair met
   both edges but gave a 2.40% step at slow_hot. A linear solve from those two runs gave units
   of 6.04 um with a 6.06 um fixed pair: code 7 at 5.367 GHz, code 0 at 5.128 GHz, step 2.30%
   (tune at the two crossings and slow_hot on the crossing configuration that ``make corners``
   writes, 2026-12-25).

Steps widened by the TAIL capacitor
   With CT on TAIL and trap at 2 ps, the 6.04 um units and the 6.06 um fixed pair gave a
   largest step of 2.495% at slow_hot and 2.486% at ff MOS with wcs passives, -40 C, against
   the specification's 2.5%: CT lifts code 7 by about 1% and leaves code 0 where it was. Units
   of 5.67 um with a 6.53 um fixed pair brought the step to 2.04% but left code 0 at fast_hot
   1.46% under 5.15 GHz. Units of 5.75 um gave 1.87% there and code 7 1.62% above 5.35 GHz at
   slow_cold, and a 6.50 um fixed pair then centred the band (1.76% and 1.78%, step 2.12%).
   Each attempt is a tune run at the five corners and the two crossings on the extracted core.

Power-down leakage of the lv tails
   With lv devices all the way down and PD switches on the gates only, the off tails leaked
   far above 0.5 uA at fast_hot. An sg13_hv_nmos footer on the inverted PD now sits under each
   tail half, the reference branch and the buffer's tail. The pd bench at fast_hot then gave
   0.200 uA on the schematics.

Slow bypass and a kick when FAST opens
   A single NMOS across the filter resistor had little overdrive near 0.7 V and charged the
   filter too slowly at slow_cold, so the bypass became a transmission gate with its PMOS well
   on NBUF. When FAST fell, the bypass's gate charge landed on the filtered node; matched NMOS
   and PMOS widths now cancel it, leaving a 0.6% swing change for a few nanoseconds at typ.

Slow VMID and weak bank drivers
   The first VMID divider settled after the tail did; it is now two 10.7 kOhm rhigh resistors
   with 1 pF. The bank's lv gate inverters leaked at fast_hot and were slow at slow_cold; they
   are hv devices, and the off unit's pass gate is a transmission gate.

The 1 mV start that was not
   An .ic on TP and TN clamps the operating point, so the coil carried the clamps' current and
   the pair took its bias from them. Every transient now runs an op first, sets the clamps
   from it and resets (bench/start.inc, bench/start_op.inc).

Measurements that passed a dead tank
   The kick measurement first judged growth against cycles already grown, the wake envelope
   from zero crossings failed on the power-down noise, and the wake settling time passed a
   tank that never started (64.5 ns for a 2 mV carrier in a synthetic waveform). Growth is now
   judged against the stated start, the envelope is a windowed peak-to-peak, and the wake
   measurement refuses a final swing under 0.1 V or under 20 times the swing before release,
   with a test for each.

Startup bench without a resonance or a sign
   The first sweep missed code 0's resonance at the slow corners, and under the planted coil
   fault the pair conductance turned positive and the measurement stopped with an error. The
   sweep is 3 to 9 GHz in 601 points, and the ratio is printed whatever its sign.

Stale vectors and a coil without a supply
   Stepping the bank by alter in one transient left stale vectors, so the tune bench drives the
   code pins from sources. The coil bench first left the centre tap open, so the operating
   point came only from ngspice's transient fallback; the tap now sits on the supply.

Layout script faults
   The substrate rings of pair and bank overlapped on different contact pitches (244 Cnt.b
   errors); they now stand 1 um apart. Magic's findlabel returned the last cell's outline while
   a selection was active, so the script clears the selection and box before each lookup.
   TopMetal1 joins drawn over the 1.1 um label only broke TM1.a; they now cover 3 um of the pad.
   The extracted core lost the bank's inner names, so the core script labels them in the top
   cell.

Slow simulation of the extraction
   Magic extracts every finger as a device (867 transistors), and with 165 folded resistor
   segments and hundreds of sub-femtofarad couplings, kick at typ had not finished after 17
   minutes. layout/merge_fingers.py joins the fingers, joins each folded resistor's segments
   (a node joins two segments only when it is a Magic net with nothing else on it), and moves
   couplings under 0.1 fF to ground. Its first resistor join put the filtered gate at 0.064 V
   against 0.445 V; the rewrite gives 0.44539 V on both netlists at typ.

Operating points with the reference off
   With no current at all, the 6.6 MOhm filter nodes and the detector float, and at -40 C 4 of
   10 slow_cold samples of the startup bench found no operating point. The off run keeps 1 nA
   in the reference, which moves the ratio by at most 0.13%.

CI too slow
   The first whole run on the drawn core took 70 minutes, the wake bench hitting signoff's 30
   minutes at slow_cold, and vco_core.toml's startup row on Magic's own netlist timed out at
   fast_cold. Both now simulate the merged netlist, which the extraction reads from
   layout/extract.toml. A later run took 46 minutes because signoff started the 17-minute
   pd_pulse bench after every other; the restarts have their own configuration
   (signoff/vco_restart.toml), run beside the others, and the model bench runs its decks side
   by side. The CI run of b1943f1 then took 27 minutes. The run of 38a1ac4 took 35 minutes:
   signoff runs a configuration's faults after all of its rows and gave the model's fault 2 of
   the 8 cores, so its five model runs of 4.5 minutes each added 14 minutes at the end. The
   model's fault now has its own configuration (signoff/vco_model.toml), which runs beside the
   others from the start, and the model bench takes K_I from its own fit transients instead of
   six more, 2.5 minutes a corner.

K_I from part of a cycle
   The tail current carries a ripple of a few milliamperes at twice the carrier, and K_I was its
   shift for a 2 uA reference step (about 57 uA of tail) over the mean in a fixed window. A
   window that is not a whole number of cycles leaves some of the ripple in that mean, so the
   step read 46 uA instead of 57 at code 7, fast_cold, and K_I -143 instead of -117 MHz/mA.
   Both halves of the window gave -104 and -234. The tail current is now averaged over whole
   carrier cycles (meas/wave.py, cycle_mean, with a test on a rippled current), which gives
   -116.8 in both halves and in the whole window, and the same within 0.4% from the model's
   fit transients (tail_fm and model benches at fast_cold on b56d4ab). The FM term at
   fast_cold fell from -107.7 to -109.5 dBc/Hz with no change to the circuit.

Supply current over its budget
   The budget (Budgets) counted the two 3 mA tails and the reference only. At typ the macro
   draws 6.64 mA at its operating point and 6.82 mA awake (wake bench, CI run of 276c607). At
   the operating point the buffer's tail, a 1:30 copy of the reference without a cascode, runs
   at 3.27 mA, and the tail's bias branches draw 0.29 mA in all (meters in the core's and the
   buffer's supply leads of a scratch copy of vco_macro, 2026-12-26). Nothing is built for it
   yet: the specification's 10 mA holds with 3.2 mA to spare, and 28 buffer units instead of 30
   would take the buffer to about 3.05 mA. The miss stands in signoff/pending.

Figures from an outdated reader
   doc/plots.py read the model's lines per code as eight fields, but the model had printed
   twelve since its four phase-noise terms were added, so the datasheet's figures could not be
   made from the CI run of 276c607. It now takes the twelve fields, and its test reads the
   model's own output instead of a typed line.

Model clock and time zero
   The model's clock check counted edges in a 20 ns window, where one edge is 1% at 5 GHz; it
   now times the first to the last edge. In Icarus the model's equations did not run at time
   zero with constant inputs, so they are always_comb.

A layout fault that never reached the simulation
   A bank unit moved to the wrong bit in the layout could not be extracted, because ``signoff
   extract`` stops on the LVS mismatch first. The circuit fault that must move the model is
   therefore a slip in the tail's schematic, whose replica the FM term simulates.
