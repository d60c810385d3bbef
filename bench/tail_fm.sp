* tail_fm: carrier shift per tail current at code 4, and the tail's noise current

.include spice/vco_macro.spice
.include bench/drive.inc
.include bench/pins.inc

* the replica below is the tail's schematic, since the macro's core is its extraction
.include build/vco_tail.spice
.param pd_start=0 t_on=1u

* FAST low, code 4
.param fast=0 b0=0 b1=0 b2=1

* reference step on top of the generator, pin current through a meter
.param ref_step=0
Istep vdd iref {ref_step}
Vpin iref iref_pin 0
Xmacro vdd 0 iref_pin pd fast b0 b1 b2 outp outn vco_macro

.include bench/start.inc

* Replica tail with TAIL held at the macro's tail voltage. It gives the tail current step and the
* .noise output; its reference is noiseless and equal to the macro's pin current.
.param replica_ref=100u replica_tail=0.6
Ireplica vdd replica_iref dc {replica_ref+ref_step} ac 1
Xreplica vdd 0 replica_iref pd fast replica_tail replica_nbuf replica_vmid vco_tail
Vsense replica_tail replica_hold 0
Vhold replica_hold 0 {replica_tail}
Hsense sense_out 0 Vsense 1

* KLU gives wrong .noise
.options sparse

.save v(xmacro.tp) v(xmacro.tn) v(xmacro.xcore.tail) i(vpin) i(vsense)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* replica at the macro's bias
op
let pin_bias = i(vpin)
let tail_bias = v(xmacro.xcore.tail)
alterparam replica_ref = $&pin_bias
alterparam replica_tail = $&tail_bias

.include bench/start_op.inc
tran 1p 30n 0 1p
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = -i(vsense)
wrdata fm_low.txt tank tail

* 2% more reference, with its own start
alterparam ref_step = 2u
.include bench/start_op.inc
tran 1p 30n 0 1p
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = -i(vsense)
wrdata fm_high.txt tank tail

* noise of the replica's output current, 1 V per A
* .noise writes nothing under a .save list
alterparam ref_step = 0
reset
save all
noise v(sense_out) ireplica dec 10 10k 10meg
setplot previous
let noise = onoise_spectrum
wrdata fm_noise.txt noise
.endc
