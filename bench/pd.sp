* pd: vco_macro current with PD high

.include spice/vco_macro.spice
.include bench/drive.inc
.param pd_start=1 t_on=1

* FAST high as the sequencer holds it in PD, code 0
Vfast fast_drive 0 {vdd}
Rfast fast_drive fast 1k
Vb0 b0_drive 0 0
Rb0 b0_drive b0 1k
Vb1 b1_drive 0 0
Rb1 b1_drive b1 1k
Vb2 b2_drive 0 0
Rb2 b2_drive b2 1k

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

.control
tran 100p 200n 100n
linearize i(vsup)
let i_ua = -mean(i(vsup)) * 1e6
echo "i_ua = $&i_ua"
.endc
