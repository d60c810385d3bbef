* kick: vco_macro grows from a 1 mV differential start at code 0

.include spice/vco_macro.spice
.include bench/constants.inc
.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u

* FAST low, code 0
.param fast=0 b0=0 b1=0 b2=0

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

.include bench/start.inc

* only the tank is kept
.save v(xmacro.tp) v(xmacro.tn)

.control
set wr_singlescale
set wr_vecnames

* start from the operating point
.include bench/start_op.inc

let stop = 60n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
wrdata kick.txt tank
.endc
