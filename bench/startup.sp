* startup: pair conductance against tank loss in .ac at every band code

.include spice/vco_macro.spice
.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0 b0=0 b1=0 b2=0

* whole macro at the crossing point, differential test current into the tank
Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro
Itank xmacro.tn xmacro.tp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  let bits = $code
  let bit2 = floor(bits / 4)
  let bit1 = floor((bits - 4 * bit2) / 2)
  let bit0 = bits - 4 * bit2 - 2 * bit1
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2

  * pair biased: tank and pair together
  alterparam generator_ref = 10u
  reset
  ac lin 601 3g 9g
  let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))
  let tank_re = real(tank)
  let tank_im = imag(tank)
  wrdata startup_on_{$code}.txt tank_re tank_im

  * The reference nearly off leaves the same pair, with the same mismatch draw, without current,
  * so the difference of the two runs is the pair's own conductance. 1 nA, not zero: with no
  * current at all the 6.6 MOhm filter nodes and the cascode-bias loop have no operating point
  * at the cold corners, and gmin stepping ran for up to 28 minutes or failed. At 1 nA the pair
  * carries about 0.3 uA, and slow_cold sample 6 moves the ratio by 0.05% (code 0) and 0.13%
  * (code 7) against a zero reference, downwards.
  alterparam generator_ref = 1n
  reset
  ac lin 601 3g 9g
  let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))
  let tank_re = real(tank)
  wrdata startup_off_{$code}.txt tank_re
end
.endc
