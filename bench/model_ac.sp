* model tank: .ac with the pair biased and with the reference nearly off, and .noise biased, at one code
* The including deck sets b0, b1 and b2.

.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0

Vpin iref iref_pin 0
Xmacro vdd 0 iref_pin pd fast b0 b1 b2 outp outn vco_macro
Itank xmacro.tn xmacro.tp dc 0 ac 1

* KLU gives wrong .noise
.options sparse

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

op
let iref = i(vpin)
let tail = i(v.xmacro.vtap)
wrdata op.txt iref tail

ac lin 601 3g 9g
let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))
let tank_re = real(tank)
let tank_im = imag(tank)
wrdata ac_on.txt tank_re tank_im
noise v(xmacro.tp, xmacro.tn) itank lin 601 3g 9g
setplot previous
let current = inoise_spectrum
wrdata noise_on.txt current

* 1 nA, as in the startup bench: no current at all has no operating point when cold
alterparam generator_ref = 1n
reset
ac lin 601 3g 9g
let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))
let tank_re = real(tank)
wrdata ac_off.txt tank_re
.endc
