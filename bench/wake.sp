* wake: vco_macro woken from PD by wake_seq through d_cosim, code 4

.include spice/vco_macro.spice
.include bench/constants.inc
.include bench/drive.inc
.param pd_start=1 t_on=20n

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

* sequencer: its bridges have set thresholds, delays and edges
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model to_pin dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
* ngspice's default output delay of 1 ns, written out; slower than an sg13g2 flop
.model sequencer d_cosim simulation="$ROOT/build/cosim/wake_seq_cosim.so" delay=1n
Apins [pd clk] [pd_logic clk_logic] to_logic
Aseq [pd_logic clk_logic] [ready_logic fast_logic] sequencer
Aout [ready_logic fast_logic] [ready_drive fast_drive] to_pin
Rfast fast_drive fast 1k
Rready ready_drive ready 1k
Cready ready 0 10f

Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro

* tank noise: 4kTG of the tank loss at typ (1.5 to 1.8 mS by startup; 2 mS taken), white to
* 12.5 GHz by the 40 ps step: sqrt(4kT * 2 mS * 12.5 GHz) = 0.64 uA rms; signoff supplies the seed
* A shorter step adds a breakpoint every few time points and slows the run by a quarter.
Inoise xmacro.tp xmacro.tn dc 0 trrandom(2 40p 0 0.64u 0)

.include bench/start.inc

* only what the figures need is kept
.save v(xmacro.tp) v(xmacro.tn) v(outp) v(outn) v(pd) v(fast) v(ready) i(vsup)

.control
set wr_singlescale
set wr_vecnames
.include bench/start_op.inc
let stop = 450n
tran $&tran_step $&stop 0 $&tran_step
let tank = v(xmacro.tp) - v(xmacro.tn)
let out = v(outp) - v(outn)
let supply = i(vsup)
wrdata wake.txt tank out pd fast ready supply
.endc
