* tail_loop: loop gain of the fast-charge loop, cut at the detector's gate, vco_tail alone

* The cut copy of the tail's schematic comes from make netlist, whatever netlist the macro uses.
.include build/vco_tail_cut.spice
.include build/vco_pair.spice

.param sink=200u tail_hold=0.6

Vsup vdd 0 {vdd}

* chip bias generator, as in the macro's benches, with PD low
Vgen generator_vdd 0 {vdd}
Igen generator_gate 0 10u
Xgen_diode generator_gate generator_gate generator_vdd generator_vdd sg13_lv_pmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xgen_out iref generator_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* PD low and FAST high: the fast charge is on
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Vfast fast_drive 0 {vdd}
Rfast fast_drive fast 1k

Xtail vdd 0 iref pd fast tail nbuf vmid filtered detector_gate vco_tail_cut
Vtail tail 0 {tail_hold}

* A sink on the filtered gate keeps the charger partly on, as during the charge, so that the
* loop works in its linear range at the operating point.
Isink filtered 0 {sink}

* loop cut: closed at DC through 1 kH, driven at AC through 1 F
Lbreak filtered detector_gate 1k
Cbreak detector_gate inject 1
Vinject inject 0 dc 0 ac 1

* the pair at its balanced current gives the realistic TAIL voltage
Xprobe vdd vdd probe_tail 0 vco_pair
Iprobe probe_tail 0 3m

.control
op
let hold = v(probe_tail)
alterparam tail_hold = $&hold
reset
op
let charger_drive_v = v(vdd) - v(xtail.charge_gate)
echo "charger_drive_v = $&charger_drive_v"
ac dec 50 1k 20g
let loop = -v(filtered) / v(detector_gate)
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
meas ac dc_gain_db find gain_db at=1k
meas ac unity_hz when gain_db=0 cross=1
meas ac unity_phase find phase_deg when gain_db=0 cross=1
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_phase
echo "unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
