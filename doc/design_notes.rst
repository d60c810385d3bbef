Design notes
============

These notes keep each design failure we met, with its cause and the fix that went in. The
first part covers the first cut on schematics, the second the repairs, the drawn core and the
corners. Figures name the run that made them. ``signoff sim`` runs are single
benches at one corner (``signoff sim signoff/vco.toml BENCH --corner CORNER --samples 0``), and
the whole run is ``signoff run signoff/vco.toml``. All runs were made on 2026-12-25. Those of
the first part ran on the schematic netlists with the estimated wire loads in place.

First runs
----------

The wake bench at typ took 396 s of one ngspice thread, which is 10% over the 6 minutes that
the plan allows for it. The deck asks for a 3.5 ps step limit, but the run wrote about 459,000
time points for 450 ns, an average step near 1 ps. The tank noise source changes value every
10 ps, and each change is a breakpoint after which ngspice restarts with small steps. The
figures of that run are settle_ns 38.4, ready_ns 359.1, f_ghz 5.275 (code 4), swing_mvpp 917
and idd_ma 6.66.

The noise step is now 40 ps with 0.64 uA rms, the same density of 4kTG, white to 12.5 GHz and
so still flat over the carrier. The same bench at typ then wrote 360,000 points, 22% fewer, and
gave the same figures to three places (settle_ns 38.4, ready_ns 359.1, f_ghz 5.274, swing_mvpp
917, idd_ma 6.64). That run took 538 s, but eight other ngspice runs of the whole sign-off shared
the machine with it, so its time does not compare with the 396 s above. The point count does,
and puts the run near 310 s on an idle core, if time follows the points. The average step is
still about 1.25 ps against the 3.5 ps limit, and what sets it has not been looked into.

The pd bench at fast_hot (finding R6 of the design review) gave i_ua 0.200 in 2.6 s, within the
0.5 uA of the plan's budget and the 2 uA of the specification. The hv footers under the core
tail, the reference branch and the buffer tail carry it (see below).

Tail leakage in power-down
--------------------------

The first tail had lv devices all the way down, with the PD switches on the gates only. At
fast_hot the off lv tail under the pair leaked well above the 0.5 uA of the budget. The fix is an sg13_hv_nmos footer
under each tail half and under the reference branch, driven by the inverted PD. Its thicker
oxide and longer channel leak far less than the lv tail.

The buffer tail had no footer at first. With NBUF pulled to VSS the pair's tail was off, but
the large lv tail device still leaked from the rppd loads at fast_hot. An hv footer (MFT) on the
buffer's own inverted PD now sits under it.

Slow bypass of the bias filter
------------------------------

The first FAST bypass was a single NMOS across the filter resistor. With its source near the
filtered node (about 0.7 V) it had little overdrive, and the filter charged too slowly at
slow_cold. The bypass is now a full transmission gate, with the PMOS well tied to NBUF so that
its body never forward-biases while the node charges.

A kick when FAST opens
----------------------

When FAST fell the charge of the bypass gates was dumped on the filtered node and the tail
current jumped. The NMOS and PMOS of the bypass now have matched widths, so their gate charges
cancel. At typ the swing moves by 0.6% for a few nanoseconds at 200 ns after PD falls (wake run
at typ above).

Slow VMID
---------

The first mid-rail divider for the bank was large and slow to settle after PD release, so the
off units' bias lagged behind the tail. The divider is now two 10.7 kOhm rhigh resistors with a
1 pF MIM capacitor at VMID.

Bank gate inverters
-------------------

The lv inverters that drive the switch gates leaked at fast_hot and were too slow at slow_cold
with minimum length. They are now sg13_hv devices, which also keeps their gates within rating
when a unit's drain and source sit at VMID. The pass gate that takes an off unit's bias node to
VMID was too weak with a single NMOS near mid-rail, and is now a transmission gate.

Coff/Con at the fast corners
----------------------------

With a wide switch the off-state capacitance of the units was too large, so the effective LSB
shrank and the top step grew. The switch is now 20 um at 0.13 um in five fingers, a compromise between
its off-state capacitance and the on-resistance that sets the unit's Q.

Band too high
-------------

The first assembled core ran from 5.56 to 6.34 GHz at typ, because the pair and the bank
units were sized for less parasitic capacitance than they bring. We widened the pair to 200 um
per device (which also gives the start-up margin of finding R1), scaled the bank units by 1.18
and added a fixed 21 fF MIM pair across the tank. The tune run at typ now gives 4.929 to
5.550 GHz with steps of 1.57% to 1.88%.

Measurement faults
------------------

The kick bench judged growth against the first cycles, which are already large because the
operating point leaves about 0.18 mA of differential current in the coil. That current is a
hazard of every transient here: the 1 mV initial condition is across the capacitors only, and
the coil starts with the bias point's current. Growth is now judged against the stated start,
as a late mean swing above 100 times twice the initial voltage and above 0.1 V.

The startup bench first swept too narrowly and missed the resonance of code 0 at the slow
corners. It now sweeps 3 to 9 GHz in 601 points. Under the planted fault the pair conductance
turned positive and the measurement stopped with an error, so the fault showed as a crash and
not as a failed row. The ratio is now printed whatever its sign, and only a tank loss that is
not positive is an error.

The wake bench first took its envelope from zero crossings. The tank noise before PD release
crosses zero every few samples, so the measurement stopped. The envelope there is now the
peak-to-peak swing in windows of 1 ns, about five cycles.

The pd bench first printed more than the plan's single figure. It now prints only i_ua.

A later reading of the wake measurement found that it gave a settling time to a tank that never
starts. With only the power-down noise or a carrier of a few millivolts, the final swing is that
small level, the windows sit inside 10% of it early, and settle_ns and ready_after_settle_ns
came out as passes (64.5 ns and 295.5 ns for a 2 mV carrier in a synthetic waveform). Only the
carrier swing row would have failed. The measurement now stops with an error unless the final
swing is at least 0.1 V and 20 times the swing before release, and a test feeds it a dead tank.
The figures of the wake runs did not move.

Bank code changes inside one run
--------------------------------

Stepping the bank by alter in one transient left stale vectors from the earlier analysis. The
tune bench now drives the code pins from sources with 30 ns steps, so the codes change inside
one transient, as the plan asks. Each frequency has settled within 4 ns of its step, and the
measurement window starts 12 ns after it.

Coil bench without a supply
---------------------------

The first whole sign-off run gave no coil inductance at the corners other than typ. The coil
deck drove the coil differentially with its centre tap open, so the windings had no DC path to
ground and the operating point only converged through ngspice's transient fallback. The deck
also never used the corner's supply, which every corner sets. The centre tap now sits on a
supply source as it does in the macro. Under differential drive the tap is a virtual ground, so
the figures at typ did not move (l_nh 1.9998, q_diff 9.9985, q_ratio 1.1519 from
``signoff sim signoff/vco.toml coil --corner typ --samples 0``), and the inductance is 1.998 to
2.001 nH over the five corners in the spec run of 2026-12-25.

Repairs and the drawn core
==========================

Runs in this part name their command. ``--out`` folders under /tmp were scratch runs; every
figure that the README or the datasheet quotes comes from a run in build/.

The start that was not 1 mV
---------------------------

With ``.ic`` on TP and TN the operating point itself was clamped, so the coil carried only what
the clamps allowed and the pair's current came from the clamps (finding R15). Every transient
now runs an ``op`` first, whose solution ``.ic`` does not clamp, sets the clamps to that
solution plus and minus 0.5 mV, and resets (bench/start.inc and bench/start_op.inc). At typ
the kick run now starts from 1.000 mV across the tank at the true bias point. Its first whole
cycle is still 113 mVpp, because the tank grows about four times a cycle at a start-up ratio
near 5, so the kick measurement now judges growth against that first cycle (at least ten
times) and refuses a run whose first sample is not near 1 mV. Pushing at typ moved from
33.1 to 46.5 MHz/V on the schematic of the first cut
(``signoff sim signoff/vco.toml push --corner typ --samples 0``), because the second run no
longer starts with the clamps forcing 18 mA into the coil. Tune and wake at typ did not move.

The extracted core pulled the band down by 11%
-----------------------------------------------

The first layouts of the pair (200 um a device) and the bank, simulated in place of their
schematics, moved code 7 at typ from 5.557 to 4.927 GHz and code 0 from 4.934 to 4.549 GHz,
with steps of only 1.08% to 1.22% (a scratch tune run on the extracted leaves). The pair's
extraction held 43 fF between TP and TN, 44 fF from each to TAIL and 18 fF from each to VSS,
about 74 fF of differential tank capacitance. Full-width Metal3 drain sheets and two Metal5
buses that ran over both rows caused most of it. We cut the pair to 144 um a device, redrew
it with each net's straps in the gaps between quarters and its bus over its own quarters only
(32.8 fF differential, of which 21 fF is the fingers' own strip coupling), grew the bank
units and trimmed the band with the fixed MIM pair (6.3 um a side). The 20 fF per side that
the plan allows for TP and TN wiring is not met: the pair alone brings 54 fF per side, 36 fF
of it in the device strips, which no routing can remove.

Rings that overlapped
---------------------

The first core script let the substrate rings of pair and bank overlap. Their contacts sit
on different pitches, and KLayout found 244 Cnt.b errors along the overlap. The rings now stand
1 um apart and are joined by Metal1 at both sides.

A label lookup that returned the outline
----------------------------------------

vco_core.tcl finds each leaf's terminals by its port labels. Magic's ``findlabel`` leaves the
box where it was when a selection is still active, so every terminal came back as the last
cell's outline and the wires were drawn over the whole pair. The script now clears the
selection and the box before each lookup and refuses a terminal with no area.

TopMetal1 pads too narrow for the TopVia2
-----------------------------------------

The joins between the bank's TopMetal2 buses and the pair's TopMetal1 terminals were first
drawn over the label rectangle only, 1.1 um tall. That broke TM1.a and left the pair's TN side
unconnected, which LVS reported as two unmatched nets. The joins now cover 3 um of the pad.

Probes into the extracted core
------------------------------

The tune bench probed the bank's switch nets by their schematic names, which the flat
extraction does not have, so ngspice stopped. Names inside a leaf are lost when signoff
flattens the core, and only unit 0 came back with its schematic name. The core script now
labels every unit net in the top cell with the flat name (xbank_unit1_a), and the tune bench
probes those names.

Slow simulation of the extraction
---------------------------------

Magic extracts every finger as a device, so the core became 867 transistors, and tune at typ
ran for more than 13 minutes where the schematic took about 3. layout/merge_fingers.py joins
the parallel fingers of Magic's extraction back into one device each, with summed widths and
junctions, and the sign-off simulates that netlist. The same tune run then took 3 min 55 s.

The quieter tail brought 151 folded resistor segments and 1,800 more wiring capacitors, and
kick at typ, 47 s on the schematic, had not finished after 17 minutes on the extraction. A
3 ns cut of it needed 40 ms for each Newton iteration against under 1 ms without the
capacitors under 0.1 fF: with hundreds of attofarad couplings in its matrix, ngspice's sparse
solver re-orders at every step. The merge step now moves every coupling under 0.1 fF to
ground at both of its nets and keeps the total capacitance (2922 fF against Magic's 2890 fF,
because a moved coupling counts at both nets). The 3 ns cut then ran in 2.8 s.

We also tried joining the segments of each folded resistor back into one resistor. That first
netlist put the filtered mirror gate at 0.064 V in the operating point at typ, where Magic's
own extraction and the fold alone give 0.445 V, and the tail was off, so the joining was dropped.
The cause was in that first joining script, not in the circuit. Written again in
layout/merge_fingers.py (a node joins two segments only when it is one of Magic's own nets with
two segment ends of the same model, width and body and nothing else but its capacitor to ground,
which goes half to each end), it joins 165 segments into 4 resistors, keeps the total
capacitance to 0.5 aF, and gives the same operating point at typ: filtered gate 0.44539 V
against 0.44539 V, cascode gate 0.80626 V against 0.80626 V, supply 6.6396 mA against
6.6394 mA. Each segment is a kit resistor with its own thermal node and two inner nodes, so the
joined netlist is a much smaller matrix: a 25 ns cut of the wake bench at typ took 15.2 s
against 27.8 s, with the same 9,100 time points.

Operating points with the reference off
---------------------------------------

The startup bench judges the pair against the tank loss with the reference off. With no
current at all, the cascode-bias loop and the 6.6 MOhm filter nodes of the quieter tail have no
well-defined operating point at the cold corners: in the clean-clone CI run of commit e8c408c 4
of 10 slow_cold samples failed, and in a later run samples ran gmin stepping, source stepping
and the transient fallback for 28 minutes, with singular-matrix warnings on the folded
resistor's inner nodes. The off run now keeps 1 nA in the reference (the pair then carries
about 0.3 uA), which moves the ratio by 0.05% at code 0 and 0.13% at code 7 (downwards) in
slow_cold sample 6 and gives every sample an operating point in about two seconds.

The tune bench also dwells 22 ns on each code instead of 30 ns: the frequency in the window
from 10 to 22 ns differs by at most 123 ppm from the one from 12 to 30 ns in the tune run at
typ.

Tail noise on the carrier
-------------------------

The tail's FM term (finding R14) was -90.5 to -97.5 dBc/Hz on the first cut. Three recorded
attempts followed, each with fm_1m_dbc from ``signoff sim CONFIG tail_fm --corner CORNER``
on a scratch configuration that pointed the tail at the trial netlist.

1. A 2.2 MOhm filter resistor, four 30 um MIM units and a separate cascode-bias branch for the
   IREF headroom: -96.1 to -101.1 dBc/Hz. The new bias branch brought noise of its own onto
   the cascode gate, and the mirror sits barely in saturation, so that gate moves the tail.
2. An RC on the cascode gate alone raised K_I by 15%, because a capacitor straight on the gate
   holds it still at twice the carrier. With 1 kOhm between the gate and its capacitor, a 6.6
   MOhm filter resistor, eight MIM units, a bias branch at 100 uA and a fast-charge block that
   stops below the diode voltage, the worst corner reached -106.4 dBc/Hz. Halved footers
   shifted NBUF by 21 mV, which moves the buffer's current, so they were put back.
3. The same with the footers at their first density: -105.5 dBc/Hz at fast_cold and -106.4 to
   -109.4 elsewhere, on the schematic pair. The mirror's own flicker and thermal noise (about
   30 pA/rtHz at 1 MHz) is now the floor, so the -115 dBc/Hz aim would need about 11 pA/rtHz
   and is out of reach with this mirror.

On the extracted core the carrier moves less with the tail current (-119 MHz/mA at typ against
-171 on the schematic pair), because the narrower pair and its lighter wiring bring less
amplitude-dependent capacitance.

The first whole run on the drawn core
-------------------------------------

The run of ``.ci/run`` on a clean clone of commit e8c408c took about 70 minutes on 8 cores,
against the 30 that CI aims at, and the first 25 minutes shared the machine with a crossing
run. Two things failed there. The wake bench at slow_cold did not finish within signoff's 30
minutes, where the other corners took 20 to 28: the quieter tail's fast-charge block and its
large RC nodes slow the transient. The startup and wake benches were first given an hour, and a
separate ``signoff sim signoff/vco.toml wake --corner slow_cold --samples 0`` with that
limit finished after 33 minutes with settling 72.4 ns, READY 359.0 ns and 915 mVpp. With the
folded resistors joined (see above), wake took 11 minutes at typ (``make typ``, eight benches
side by side) and at most 13.4 minutes at slow_cold, slow_hot and fast_cold run together
beside a mismatch run, so both benches are back at signoff's own 30 minutes. The startup
bench's operating point with the reference off did not
converge in 4 of the 10 samples at slow_cold, even through ngspice's transient fallback. With
the generator off, the 6.6 MOhm filter nodes and the fast-charge detector float, and at -40 C
their leakage is too small to set them. The cause and the fix (1 nA in the reference for that run, and the
folded resistors joined) are in the section on operating points with the reference off.

The second whole run on the drawn core
--------------------------------------

The run of ``.ci/run`` on a clean clone of commit 7dc0e1f, with an empty HOME and both
configurations side by side, took 31 minutes. vco.toml ended SIGNOFF OPEN after about 26
minutes, with every transistor row met at every corner. vco_core.toml failed: its startup row
ran on signoff's own extraction, Magic's netlist with 840 fingers and 165 resistor segments,
and at fast_cold the reference-off operating point went through gmin stepping, source stepping
and the transient fallback until signoff stopped it at 30 minutes. That configuration now
simulates the same extraction as vco.toml (fingers merged, resistors joined), and
``signoff run signoff/vco_core.toml`` then passed in 20 s with the ratio at least 2.87
(slow_hot). The next clean-clone run stopped after 30 s: ``make extract`` ran ``signoff
extract`` on vco_core.toml, which now names the merged netlist that the extraction is there to
make, and on a clean clone that file does not exist yet. The extraction now reads
layout/extract.toml (kit, layout and schematic of the core only), which vco_core.toml includes.
The run of ``.ci/run`` on a clean clone of commit dbacee9, both configurations side by side,
then took 17 minutes from the clone to the verdicts: vco_core.toml SIGNOFF PASS and vco.toml
SIGNOFF OPEN, with the same figures as the run of 7dc0e1f.

The same run noted that the wake bench at slow_cold found its operating point only through
ngspice's transient fallback. The wake bench starts in power-down, and the failing operating
point is the one under the ``.ic`` of the 1 mV start: the operating point without it, run alone
from that run's deck, converged by gmin stepping in 0.5 s. The fallback's solution then gave
the figures of that corner (all met). The 1 mV start means nothing in power-down, where the
tank has no current to keep it, but it stays so that every transient starts the same way.

The whole run with the model and the sequencer
----------------------------------------------

The run of ``.ci/run`` on a clean clone of commit d647429, with an empty HOME, ended with both
configurations at SIGNOFF PASS and all five faults caught, but took 46 minutes against 30.
In that run signoff started the benches in the order of the rows that use them, the locked rows first, so
pd_pulse, one 840 ns transient of 16.7 minutes and the only bench of the project's own restart
rows, started 19 minutes in, after every other bench had started. The filter-bypass fault then
ran the model bench at the five corners, two at a time, for 10.5 minutes, each corner's
ngspice decks one after another. Listing pd_pulse's bench first in vco.toml changed nothing: in
the run of ``.ci/run`` on a clean clone of da64b05, which shared the machine with a crossing
run, it again started after the others, 23 minutes in. The restarts now have a configuration of their own, signoff/vco_restart.toml, with
the same macro, which ``make test`` runs beside the other two from the start. Its first
clean-clone run (5d838e7) failed at once: moving the rows had left pd_pulse's [[bench]] behind
in neither file, and signoff said so for each of the six rows. The bench now stands in
vco_restart.toml. The model bench now runs its decks side by side, one ngspice thread each:
2.2 minutes at typ against 5.6, with the same figures (``signoff sim signoff/vco.toml model
--corner typ``: -113.7 dBc/Hz, -108.3 in total, 0.037% against the transistors). The run of
``.ci/run`` on a clean clone of b1943f1 then took 27 minutes, with all three configurations at
SIGNOFF PASS, the fault of the filter bypass taking 3.7 minutes.

Crossings
---------

The short benches at the corner crossings (``make corners``) first ran while other runs
loaded the machine, and the wake runs at six crossings hit signoff's 30-minute limit. The
startup, pd and tune runs of that attempt finished. With the folded resistors joined, the
whole crossing run finished in 39 minutes on 3 cores (table in doc/corners.rst). The tuning
range is 0.3% short of the two passive crossings together: ff MOS with wcs passives at -40 C
puts code 7 at 5.319 GHz (below 5.35), and ss MOS with bcs passives at 125 C puts code 0 at
5.139 GHz (just under 5.15). Both move with the MIM corner against the MOS corner, so re-centring cannot fix both,
and about 10% more unit capacitance with 10 fF less in the fixed pair is needed, which would
raise the largest step at slow_hot to about 2.3%. The miss first stood on the pending list.

The band was then widened in the bank's schematic and layout script together, each attempt
judged by the tune bench on the extracted core at the two crossings and at slow_hot, where the
steps are largest (``signoff sim build/crossings/crossings.toml tune --corner
ff_wcs_cold,ss_bcs_hot,slow_hot --samples 0``, the configuration that ``make corners`` writes):

1. Units 6.16 um a side (57.9 fF a plate against 52.3, 11% more) and the fixed pair 6.07 um
   (4.3 fF less each): code 7 at 5.360 GHz at ff_wcs_cold, code 0 at 5.093 GHz at ss_bcs_hot,
   and the largest step 2.40% at slow_hot. Both band edges passed, but the step was 0.1% from
   its limit before mismatch, and code 0 moved more and code 7 less than the estimate said,
   because the off units' capacitance grows with their plates too.
2. The two runs gave each edge's capacitance against the unit and the fixed pair, and a linear
   solve for 0.4% margin at both crossings gave units of 6.04 um (6.4% more) and a fixed pair
   of 6.06 um: code 7 at 5.367 GHz, code 0 at 5.128 GHz and the largest step 2.30%. The first
   try of the fixed pair at 6.055 um came out of Magic at 6.06 um on its grid, so the schematic
   now says 6.06 um too.

The second attempt stands. DRC and LVS of the core stayed clean in both. ``make corners`` then
met every row at all eight crossings (code 7 at 5.367 GHz at ff_wcs_cold, code 0 at 5.128 GHz
at ss_bcs_hot, largest step 2.33% at ss_high_hot), and ``make mismatch`` met every row in all
30 samples at each of the five corners (largest step 2.33% at slow_hot, code 7 no lower than
5.433 GHz at slow_cold), both in doc/corners.rst.

The real-number model
---------------------

The model bench fits the tank at codes 0 and 7 and predicts codes 1 to 6. Its first run at typ
(``signoff sim signoff/vco.toml model --corner typ``) stopped on its own clock check: the
check counted the model clock's rising edges in a 20 ns window, and one edge more or less is
1% at 5 GHz, so a correct clock read 4.95 GHz against 4.930. The check now takes the time
between the first and the last edge in the window, and agrees within 4 ppm. The second run gave
the model within 0.03% of the transistors at every code, -113.8 dBc/Hz from Leeson and -108.3
with the tail's FM term. At the other four corners the Leeson figure is worst at slow_hot
(-110.5 dBc/Hz), where the loaded Q falls to 6.4 and the swing to 0.74 V, and the total is worst
at fast_cold (-106.4), where the tail term dominates.

The sequencer's bench found that the model's equations did not run at time zero in Icarus when
its inputs were constant from the start (``always @*`` waits for a change), so the frequency
stayed at zero and the clock loop spun without advancing time. With PD low from time zero the
settled flag also rose at once. The equations are now ``always_comb``, which runs at time zero,
the clock loop waits for PD or the frequency to change, and the wake-up timer starts after a
zero delay so that it reads the wake-up time of the current inputs.

The second circuit fault was first drawn in the bank's layout script: the third unit given to
bit 2 instead of bit 1, which breaks the binary weights and would move the model's frequency
error at the predicted codes. The fault's build could not make an extraction, because ``signoff
extract`` compares the layout with the schematic first and stops on the mismatch, so a layout
slip never reaches the simulations of vco.toml (LVS in vco_core.toml catches it instead). The
fault is now a slip in the tail's schematic, which the FM term's replica simulates: the gate
labels of the filter's bypass switch swapped, so that the bypass conducts while FAST is low. In
a patched copy the model bench at typ gave -97.4 dBc/Hz in total (the tail's noise current at
1 MHz rose from 37 to 155 pA/rtHz), against -105.
