* Supply, reference, PD driver and mixer load shared by the benches
* The deck sets pd_start (PD level at t=0, 0 or 1) and t_on (PD falls).

Vsup vdd 0 {vdd}

* chip bias generator, a PMOS mirror with 1:10 gain that follows PD with a 5 ns edge
* Its own reference branch sits on Vgen so that only the pin current is counted in Vsup.
Vgen generator_vdd 0 {vdd}
* generator_ref sets the reference; the startup bench turns it nearly off (1 nA) for its tank-loss run
.param generator_ref=10u
Igen generator_gate 0 pwl(0 {generator_ref*(1-pd_start)} {t_on} {generator_ref*(1-pd_start)} {t_on+5n} {generator_ref})
Xgen_diode generator_gate generator_gate generator_vdd generator_vdd sg13_lv_pmos w=4u l=2u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Xgen_out iref generator_gate vdd vdd sg13_lv_pmos w=40u l=2u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u

* PD through 1 kOhm, 100 ps edges
Vpd pd_drive 0 pwl(0 {pd_start*vdd} {t_on} {pd_start*vdd} {t_on+100p} 0)
Rpd pd_drive pd 1k

* mixer input, 150 fF per side
Cmixp outp 0 150f
Cmixn outn 0 150f
