* pd_pulse: vco_macro restarted by PD during the fast charge and by a 10 ns PD pulse, wake_seq through d_cosim, code 4

.include spice/vco_macro.spice
.include bench/constants.inc

* PD events
* Rising clock edges cross mid-rail at 3.05 ns + k * 25 ns, and READY rises 351 ns after the
* first edge that follows a release (14 cycles and the sequencer's 1 ns). The first two releases
* come 5 ns before an edge. PD rises again at 88 ns, when the counter holds 1 and FAST is high.
* The 10 ns pulse sits between the edge at 453 ns, on which READY rises, and the one at 478 ns,
* so READY rises again at 829 ns and the run ends soon after.
.param release=23n charge_pd=88n charge_release=98n pulse_pd=458n pulse_release=468n

Vsup vdd 0 {vdd}

* chip bias generator as in bench/drive.inc
* Its reference here follows every PD edge with a 5 ns ramp, where drive.inc has one release only.
.param generator_ref=10u
Vgen generator_vdd 0 {vdd}
Igen generator_gate 0 pwl(0 0 {release} 0 {release+5n} {generator_ref}
+ {charge_pd} {generator_ref} {charge_pd+5n} 0 {charge_release} 0 {charge_release+5n} {generator_ref}
+ {pulse_pd} {generator_ref} {pulse_pd+5n} 0 {pulse_release} 0 {pulse_release+5n} {generator_ref})
Xgen_diode generator_gate generator_gate generator_vdd generator_vdd sg13_lv_pmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xgen_out iref generator_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* PD through 1 kOhm, 100 ps edges
Vpd pd_drive 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0
+ {charge_pd} 0 {charge_pd+100p} {vdd} {charge_release} {vdd} {charge_release+100p} 0
+ {pulse_pd} 0 {pulse_pd+100p} {vdd} {pulse_release} {vdd} {pulse_release+100p} 0)
Rpd pd_drive pd 1k

* mixer input, 150 fF per side
Cmixp outp 0 150f
Cmixn outn 0 150f

* 40 MHz reference clock through 1 kOhm, 100 ps edges
Vclk clk_drive 0 pulse(0 {vdd} 3n 100p 100p 12.4n 25n)
Rclk clk_drive clk 1k

* code 4
Vb0 b0_drive 0 0
Rb0 b0_drive b0 1k
Vb1 b1_drive 0 0
Rb1 b1_drive b1 1k
Vb2 b2_drive 0 {vdd}
Rb2 b2_drive b2 1k

* sequencer and its bridges, as in the wake bench
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model to_pin dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* The outputs follow the logic after ngspice's default of 1 ns, written out here. That is longer
* than the reset-to-output of an sg13g2 reset flop (about 0.3 ns at typ), so READY low and FAST
* high after the pulse come out on the slow side.
.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so" delay=1n
Apins [pd clk] [pd_logic clk_logic] to_logic
Aseq [pd_logic clk_logic] [ready_logic fast_logic] sequencer
Aout [ready_logic fast_logic] [ready_drive fast_drive] to_pin
Rfast fast_drive fast 1k
Rready ready_drive ready 1k
Cready ready 0 10f

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

* tank noise as in the wake bench, 0.64 uA rms at a 40 ps step; signoff supplies the seed
Inoise xmacro.tp xmacro.tn dc 0 trrandom(2 40p 0 0.64u 0)

.include bench/start.inc

* only what the figures need is kept, with the tail's filtered gate from the extraction
.save v(xmacro.tp) v(xmacro.tn) v(pd) v(ready) v(fast) v(clk) v(xmacro.xcore.xtail_filtered_gate)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include bench/start_op.inc
let stop = 840n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let gate = v(xmacro.xcore.xtail_filtered_gate)
wrdata pd_pulse.txt tank pd ready fast clk gate
.endc
