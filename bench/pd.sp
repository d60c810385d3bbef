* pd: vco_macro current with PD high

.include spice/vco_macro.spice
.include bench/drive.inc
.include bench/pins.inc
.param pd_start=1 t_on=1

* FAST high as the sequencer holds it in PD, code 0
.param fast=1 b0=0 b1=0 b2=0

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

.control
tran 100p 200n 100n
linearize i(vsup)
let i_ua = -mean(i(vsup)) * 1e6
echo "i_ua = $&i_ua"
.endc
