* model fit: vco_macro at one code, from a differential kick on the tank
* The including deck sets b0, b1, b2, supply_step (in series with the macro's supply), ref_step
* (on top of the reference), kick and fit_ns, and includes bench/constants.inc.

.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0
.param tp_start={vdd} tn_start={vdd}
.csparam fit_ns={fit_ns}

Vstep vdd_macro vdd {supply_step}
Istep vdd iref {ref_step}
Xmacro vdd_macro 0 iref pd fast b0 b1 b2 outp outn vco_macro
.ic v(xmacro.tp)={tp_start+kick/2} v(xmacro.tn)={tn_start-kick/2}
.save v(xmacro.tp) v(xmacro.tn) i(vsup) i(v.xmacro.vtap)

.control
set wr_singlescale
set wr_vecnames

* operating point without the clamps, then the kick on top of it
op
let tp_bias = v(xmacro.tp)
let tn_bias = v(xmacro.tn)
alterparam tp_start = $&tp_bias
alterparam tn_start = $&tn_bias
reset

let stop = fit_ns * 1n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let supply = -i(vsup)
let tail = i(v.xmacro.vtap)
wrdata fit.txt tank supply tail
.endc
