* model bias: PD current, then the charge of the tail's gates after PD falls with FAST high
* The including deck gives vco_macro with the coil replaced by its DC resistance, so that the tank stays still.

.include bench/drive.inc
.include bench/pins.inc
.param pd_start=1 t_on=100n fast=1 b0=0 b1=0 b2=1

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro
.save i(vsup) i(v.xmacro.vtap)

.control
set wr_singlescale
set wr_vecnames
tran 100p 400n 0 100p
let supply = -i(vsup)
let tail = i(v.xmacro.vtap)
wrdata bias.txt supply tail
.endc
