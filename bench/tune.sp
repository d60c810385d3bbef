* tune: vco_macro stepped through codes 0 to 7, code_ns each

.include spice/vco_macro.spice
.include bench/constants.inc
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

* tank, output, and the terminals of the lv devices that see the swing
* The core is simulated from its extraction, whose bank nets carry flat names (xbank_gate0).
.save v(xmacro.tp) v(xmacro.tn) v(outp) v(outn) v(xmacro.xcore.tail)
.save v(xmacro.xbuffer.gp) v(xmacro.xbuffer.gn) v(xmacro.xbuffer.tail)
.save v(xmacro.xcore.xbank_gate0) v(xmacro.xcore.xbank_gate1) v(xmacro.xcore.xbank_gate2)
.save v(xmacro.xcore.xbank_unit0_a) v(xmacro.xcore.xbank_unit0_b) v(xmacro.xcore.xbank_unit1_a)
.save v(xmacro.xcore.xbank_unit1_b) v(xmacro.xcore.xbank_unit2_a) v(xmacro.xcore.xbank_unit2_b)
.save v(xmacro.xcore.xbank_unit3_a) v(xmacro.xcore.xbank_unit3_b) v(xmacro.xcore.xbank_unit4_a)
.save v(xmacro.xcore.xbank_unit4_b) v(xmacro.xcore.xbank_unit5_a) v(xmacro.xcore.xbank_unit5_b)
.save v(xmacro.xcore.xbank_unit6_a) v(xmacro.xcore.xbank_unit6_b)

.control
set wr_singlescale
set wr_vecnames
.include bench/start_op.inc
let stop = 8 * code_ns * 1n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let out = v(outp) - v(outn)

* largest gate-source or gate-drain voltage of the pair, bank switches and buffer pair
let pair_gd = v(xmacro.tp) - v(xmacro.tn)
let pair1_gs = v(xmacro.tn) - v(xmacro.xcore.tail)
let pair2_gs = v(xmacro.tp) - v(xmacro.xcore.tail)
let buffer1_gs = v(xmacro.xbuffer.gp) - v(xmacro.xbuffer.tail)
let buffer2_gs = v(xmacro.xbuffer.gn) - v(xmacro.xbuffer.tail)
let buffer1_gd = v(xmacro.xbuffer.gp) - v(outn)
let buffer2_gd = v(xmacro.xbuffer.gn) - v(outp)
let unit0_a = v(xmacro.xcore.xbank_gate0) - v(xmacro.xcore.xbank_unit0_a)
let unit0_b = v(xmacro.xcore.xbank_gate0) - v(xmacro.xcore.xbank_unit0_b)
let unit1_a = v(xmacro.xcore.xbank_gate1) - v(xmacro.xcore.xbank_unit1_a)
let unit1_b = v(xmacro.xcore.xbank_gate1) - v(xmacro.xcore.xbank_unit1_b)
let unit2_a = v(xmacro.xcore.xbank_gate1) - v(xmacro.xcore.xbank_unit2_a)
let unit2_b = v(xmacro.xcore.xbank_gate1) - v(xmacro.xcore.xbank_unit2_b)
let unit3_a = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit3_a)
let unit3_b = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit3_b)
let unit4_a = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit4_a)
let unit4_b = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit4_b)
let unit5_a = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit5_a)
let unit5_b = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit5_b)
let unit6_a = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit6_a)
let unit6_b = v(xmacro.xcore.xbank_gate2) - v(xmacro.xcore.xbank_unit6_b)
let stress = 0 * pair_gd
foreach term pair_gd pair1_gs pair2_gs buffer1_gs buffer2_gs buffer1_gd buffer2_gd unit0_a unit0_b unit1_a unit1_b unit2_a unit2_b unit3_a unit3_b unit4_a unit4_b unit5_a unit5_b unit6_a unit6_b
  let stress = (stress + abs($term) + abs(stress - abs($term))) / 2
end
wrdata tune.txt tank out stress
.endc
