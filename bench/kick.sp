* kick: vco_macro grows from a 1 mV differential start at code 0

.include spice/vco_macro.spice
.include bench/drive.inc
.param pd_start=0 t_on=1u

* FAST low, code 0
Vfast fast_drive 0 0
Rfast fast_drive fast 1k
Vb0 b0_drive 0 0
Rb0 b0_drive b0 1k
Vb1 b1_drive 0 0
Rb1 b1_drive b1 1k
Vb2 b2_drive 0 0
Rb2 b2_drive b2 1k

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

.ic v(xmacro.tp)={vdd+0.5m} v(xmacro.tn)={vdd-0.5m}

* only the tank is kept
.save v(xmacro.tp) v(xmacro.tn)

.control
set wr_singlescale
set wr_vecnames
tran 3.5p 60n 0 3.5p
let tank = v(xmacro.tp) - v(xmacro.tn)
wrdata kick.txt tank
.endc
