* push: vco_macro frequency at vdd and vdd + push_volts, code 4

.include spice/vco_macro.spice
.include bench/constants.inc
.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u

* FAST low, code 4
.param fast=0 b0=0 b1=0 b2=1

* the pushing step sits in series with the supply
Vstep vdd_macro vdd {step}
.param step=0
.csparam push_stop=50n
Xmacro vdd_macro 0 iref pd fast b0 b1 b2 outp outn vco_macro

.include bench/start.inc

* only the tank is kept
.save v(xmacro.tp) v(xmacro.tn)

.control
set wr_singlescale
set wr_vecnames
.include bench/start_op.inc
tran $&tran_step $&push_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
wrdata push_low.txt tank

* the second start is taken at the raised supply
alterparam step = $&push_volts
.include bench/start_op.inc
tran $&tran_step $&push_stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
wrdata push_high.txt tank
.endc
