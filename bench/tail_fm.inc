* tail FM: the macro's carrier against its own tail current, and the tail's noise from replicas
* Included by bench/tail_fm.sp and by the model bench, after vco_macro and bench/constants.inc.

.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0 b0=0 b1=0 b2=0

* reference step on top of the generator, pin current through a meter
.param ref_step=0
.csparam fm_stop=30n
Istep vdd iref {ref_step}
Vpin iref iref_pin 0
Xmacro vdd 0 iref_pin pd fast b0 b1 b2 outp outn vco_macro

.include bench/start.inc

* The replicas are the schematics of the tail and the pair, since the macro's core is its extraction.
* Their bias is the macro's: reference equal to its pin current, and TAIL, TP and TN at its voltages.
* The pair's source, which drives its TAIL, is the input of both .noise runs, since it reaches no node of the tail replica.
.include build/vco_tail.spice
.include build/vco_pair.spice
.param replica_ref=100u replica_tail=0.6 replica_tp=1.2 replica_tn=1.2

* Tail replica with TAIL held and a noiseless reference. The meter reads its short-circuit noise
* current, and with TAIL driven its output admittance.
Ireplica vdd replica_iref dc {replica_ref}
Xreplica vdd 0 replica_iref pd fast replica_tail replica_nbuf replica_vmid vco_tail
Vsense replica_tail replica_hold 0
Vhold replica_hold 0 dc {replica_tail} ac 1
Hsense sense_out 0 Vsense 1

* pair replica with TAIL driven, for the pair's admittance at TAIL
Vpair_tp pair_tp 0 {replica_tp}
Vpair_tn pair_tn 0 {replica_tn}
Vpair_tail pair_tail 0 {replica_tail} ac 1
Xpair_replica pair_tp pair_tn pair_tail 0 vco_pair

* KLU gives wrong .noise
.options sparse

.save v(xmacro.tp) v(xmacro.tn) v(xmacro.xcore.tail) i(v.xmacro.vtap) i(vpin) i(vpair_tail) i(vsense)

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* replicas at the macro's bias
op
let pin_bias = i(vpin)
let tail_bias = v(xmacro.xcore.tail)
let tp_bias = v(xmacro.tp)
let tn_bias = v(xmacro.tn)
alterparam replica_ref = $&pin_bias
alterparam replica_tail = $&tail_bias
alterparam replica_tp = $&tp_bias
alterparam replica_tn = $&tn_bias
reset

* the pair's and the tail's admittances at TAIL around twice the carrier
ac lin 31 9g 12g
let pair = -i(vpair_tail)
let pair_g = real(pair)
let pair_c = imag(pair) / (2 * pi * real(frequency))
wrdata fm_pair.txt pair_g pair_c
let tail = -i(vsense)
let tail_g = real(tail)
let tail_c = imag(tail) / (2 * pi * real(frequency))
wrdata fm_tail.txt tail_g tail_c

* at each code, the carrier at the bias and with 2% more reference, each with its own start
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam ref_step = 0
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_0_low.txt tank tail
alterparam ref_step = 2u
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_0_high.txt tank tail

alterparam b2 = 1
alterparam ref_step = 0
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_4_low.txt tank tail
alterparam ref_step = 2u
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_4_high.txt tank tail

alterparam b0 = 1
alterparam b1 = 1
alterparam ref_step = 0
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_7_low.txt tank tail
alterparam ref_step = 2u
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_7_high.txt tank tail

* the replica's short-circuit noise current, 1 V per A, at 1 MHz and around twice the carrier
* .noise writes nothing under a .save list
alterparam ref_step = 0
reset
save all
noise v(sense_out) vpair_tail dec 10 10k 10meg
setplot previous
let noise = onoise_spectrum
wrdata fm_noise.txt noise
noise v(sense_out) vpair_tail lin 31 9g 12g
setplot previous
let noise = onoise_spectrum
wrdata fm_2f0.txt noise
.endc
