* tail FM circuit: the macro with a reference step, and the tail and pair replicas
* Included by bench/tail_fm.sp and bench/model_tail.sp, after vco_macro and bench/constants.inc;
* their control blocks include bench/tail_replica_bias.inc and bench/tail_replica_noise.inc.

.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0 b0=0 b1=0 b2=0

* reference step on top of the generator, pin current through a meter
.param ref_step=0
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
