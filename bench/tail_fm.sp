* tail_fm: carrier shift per tail current at codes 0, 4 and 7, and the tail's noise current

.include spice/vco_macro.spice
.include bench/constants.inc
.include bench/tail_fm.inc
.csparam fm_stop=30n

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

.include bench/tail_replica_bias.inc

* at each code, the carrier at the bias and with fm_ref_step more reference (2%), each with its own start
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam ref_step = 0
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_0_low.txt tank tail
alterparam ref_step = $&fm_ref_step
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
alterparam ref_step = $&fm_ref_step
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
alterparam ref_step = $&fm_ref_step
.include bench/start_op.inc
tran $&tran_step $&fm_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let tail = i(v.xmacro.vtap)
wrdata fm_7_high.txt tank tail

.include bench/tail_replica_noise.inc
.endc
.end
