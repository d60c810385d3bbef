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
     - the specification allows 10 mA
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
     - at most -110.5 dBc/Hz at 1 MHz (slow_hot)
     - Leeson with the tail's 2 f0 term counted separately below
   * - phase noise, tail at 2 f0
     - at most -117 dBc/Hz
     - the switching pair mixes the tail's noise at 2 f0 to the carrier
   * - phase noise, tail FM
     - at most -112 dBc/Hz (fast_cold)
     - the carrier moves with the tail current
   * - phase noise, supply
     - at most -121 dBc/Hz, for 20 nV/rtHz on VDD
     - a typical LDO at 1 MHz
   * - phase noise, total
     - at most -107 dBc/Hz at every corner and code
     - the project's own row is -105 dBc/Hz; the terms above sum to -107.3

The corners are typ (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss MOS with wcs passives,
1.08 V, -40 and 125 C) and fast_hot and fast_cold (ff MOS with bcs passives, 1.32 V, 125 and
-40 C). The power-down row is also held at sf and fs MOS, 1.32 V, 125 C.

Tank and band plan
------------------

The tank is the coil's 2 nH against the differential capacitance of everything on TP and TN.
For a carrier f the tank needs C = 1 / ((2 pi f)^2 L), which is 468 fF at 5.2 GHz. The band
must reach below 5.15 GHz and above 5.35 GHz at every corner with 1.5% to spare, so from
5.07 GHz or lower to 5.43 GHz or higher. The MIM capacitors move 10% between their corners
while the MOS capacitance moves much less, and the two move independently at the crossings.
That puts code 0 near 4.92 GHz and code 7 near 5.58 GHz at typ, which asks for about 523 fF
and 407 fF.

Two corrections keep this honest. The simulated carrier sits 1% to 3.4% below the small-signal
resonance, because the coil's loss and the off units' junctions pull it down under the full
swing. Every band figure is therefore a transient frequency at a converged time step. The
second is that only the bank is ours to size. The pair, the coil's winding and substrate
capacitance, the buffer's input and the wiring bring about 200 fF at typ, and the fixed MIM pair
trims what is left.

An .ac of the bank's schematic alone at typ, 5.2 GHz (a scratch deck around build/vco_bank.spice
with TP and TN at VDD and VMID at 0.6 V) gives 306.8 fF differential at code 0, 284.2 fF at
code 1 and 148.5 fF at code 7. So one LSB unit is worth 22.6 fF, and the fixed pair with the
seven off units is 148.5 fF, of which the two 6.06 um fixed plates are about 112 fF.

With 2 nH, a step between adjacent codes is half the relative change of C, so 22.6 fF on a
tank near 470 fF is 2.4% of C and about 1.2% in frequency at code 0. At code 7, where the
tank is smallest and the same LSB is a larger share, the step grows toward 2%. The top step
is the largest, and at slow_hot, where the MIM is at its wcs corner, it reaches about 2.3%.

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
capacitance is the largest fixed part of the tank, about 54 fF per side after extraction, so a
wider pair would cost band. The layout splits each device into quarters in a common-centroid
cross-quad with dummies at both ends.

Band bank
---------

Each LSB unit is a MIM plate from TP to a node, an NMOS switch across to a second node, and a
MIM plate from there to TN (xschem/vco_bank.sch). The plates' bottom plates sit on TP and TN,
so their own substrate capacitance adds to the fixed part and not to Coff. The plates are
6.04 um a side, 55.7 fF each, so an on unit is about 27.8 fF differential. Bit k switches 2^k
identical units, which xschem/bank_units.py types out as a regular array.

The switch is 20 um at 0.13 um in five fingers. Its on-resistance sets the bank's Q, and its
off-state junction capacitance sets Coff, about 5 fF per unit, which does not follow the MIM
corner and so lifts the top step at wcs. The same .ac of the bank alone gives 5.46 kOhm in
parallel at code 0, a Q near 55, well above the coil's 10.

A set bit turns a unit off. Its local inverter pulls the switch gate to VSS and a pass gate
takes both unit nodes to VMID (0.6 V) through 8 um rhigh resistors, so the off switch's
junctions are reverse-biased and its gate stays within the 1.65 V rating under the full swing.
A clear bit drives the gate to VDD and the nodes to VSS. The gate inverters are hv devices,
against their leakage in power-down.

Tail and its filter
-------------------

TAIL_SECTION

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

Phase-noise budget
------------------

ngspice has no periodic noise analysis, so the phase noise at 1 MHz is the power sum of
estimates, each from .noise, .ac and transients of the macro at the same corner and each at its
worst band code. The model bench (model/extract.py) prints each term and the total at every
corner.

PN_SECTION

Layout of the core
------------------

LAYOUT_SECTION

Failures
--------

Each design failure that we met is kept here with its cause, its fix and the run that showed
the fix. Runs named as ``signoff sim`` are single benches at one corner; the CI run is
``.ci/run`` on a clean clone with an empty HOME.

FAILURES_SECTION
