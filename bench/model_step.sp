* model check: vco_macro through every code in turn, code_ns each, from the 1 mV start

.include bench/drive.inc
.param pd_start=0 t_on=1u

* FAST low; B0, B1, B2 count up every code_ns
Vfast fast_drive 0 0
Rfast fast_drive fast 1k
Vb0 b0_drive 0 pulse(0 {vdd} {code_ns*1n} 100p 100p {code_ns*1n-0.1n} {2*code_ns*1n})
Rb0 b0_drive b0 1k
Vb1 b1_drive 0 pulse(0 {vdd} {2*code_ns*1n} 100p 100p {2*code_ns*1n-0.1n} {4*code_ns*1n})
Rb1 b1_drive b1 1k
Vb2 b2_drive 0 pulse(0 {vdd} {4*code_ns*1n} 100p 100p {4*code_ns*1n-0.1n} {8*code_ns*1n})
Rb2 b2_drive b2 1k

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

.include bench/start.inc
.save v(xmacro.tp) v(xmacro.tn)

.control
set wr_singlescale
set wr_vecnames
.include bench/start_op.inc
let stop = 8 * code_ns * 1n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
wrdata step.txt tank
.endc
