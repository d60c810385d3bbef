* Supply, reference, PD driver and mixer load shared by the benches
* The deck sets pd_start (PD level at t=0, 0 or 1) and t_on (PD falls).

Vsup vdd 0 {vdd}

* chip bias generator: 100 uA that follows PD with a 5 ns edge, 1 MOhm in parallel
Rref vdd iref 1meg
Iref vdd iref pwl(0 {100u*(1-pd_start)} {t_on} {100u*(1-pd_start)} {t_on+5n} 100u)

* PD through 1 kOhm, 100 ps edges
Vpd pd_drive 0 pwl(0 {pd_start*vdd} {t_on} {pd_start*vdd} {t_on+100p} 0)
Rpd pd_drive pd 1k

* mixer input, 150 fF per side
Cmixp outp 0 150f
Cmixn outn 0 150f
