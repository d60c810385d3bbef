* tail_drift: the filtered gate and the tail current from READY to 300 us, vco_tail alone

.include build/vco_tail.spice
.include build/vco_pair.spice

* The wake bench's sequence: clock edges at 3 ns + k * 25 ns and PD falling at 20 ns, so the
* second flop releases at 53 ns, FAST falls 6 cycles later (plus the sequencer's 1 ns) and READY
* rises 13 cycles later (379 ns). The tail current flows out of Vtail, so i(vtail) is negative.
.param t_on=20n t_fast=204n tail_hold=0.6

Vsup vdd 0 {vdd}

* chip bias generator, as in the macro's benches
Vgen generator_vdd 0 {vdd}
Igen generator_gate 0 pwl(0 0 {t_on} 0 {t_on+5n} 10u)
Xgen_diode generator_gate generator_gate generator_vdd generator_vdd sg13_lv_pmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xgen_out iref generator_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* PD and FAST through 1 kOhm with 100 ps edges
Vpd pd_drive 0 pwl(0 {vdd} {t_on} {vdd} {t_on+100p} 0)
Rpd pd_drive pd 1k
Vfast fast_drive 0 pwl(0 {vdd} {t_fast} {vdd} {t_fast+100p} 0)
Rfast fast_drive fast 1k

Xtail vdd 0 iref pd fast tail nbuf vmid vco_tail
Vtail tail 0 {tail_hold}

* the pair at its balanced current gives the realistic TAIL voltage
Xprobe vdd vdd probe_tail 0 vco_pair
Iprobe probe_tail 0 3m

.save v(xtail.filtered_gate) i(vtail) v(probe_tail)

.control
op
let hold = v(probe_tail)
alterparam tail_hold = $&hold
reset
tran 1n 300u 0 20n
meas tran gate_ready find v(xtail.filtered_gate) at=379n
meas tran gate_end find v(xtail.filtered_gate) at=300u
meas tran tail_ready find i(vtail) at=379n
meas tran tail_end find i(vtail) at=300u
let residual_mv = (gate_end - gate_ready) * 1e3
let tail_change_ua = (tail_ready - tail_end) * 1e6
let tail_ma = -tail_end * 1e3
* K_I bound of 200 MHz/mA: the largest carrier shift per tail current found is at fast_cold and
* code 7, with the macro's own tail current stepped by 2% (163 to 181 MHz/mA on the schematic with
* the TAIL capacitor, 198 without it)
let drift_mhz = 200 * abs(tail_end - tail_ready) * 1e3
echo "residual_mv = $&residual_mv"
echo "tail_change_ua = $&tail_change_ua"
echo "tail_ma = $&tail_ma"
echo "drift_mhz = $&drift_mhz"
.endc
