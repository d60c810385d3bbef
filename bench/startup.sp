* startup: pair conductance against tank loss in .ac at every band code

.include spice/vco_macro.spice
.include bench/drive.inc
.include bench/pins.inc
.param pd_start=0 t_on=1u fast=0 b0=0 b1=0 b2=0

* whole macro at the crossing point, differential test current into the tank
Xmacro vdd 0 iref pd fast b0 b1 b2 outp outn vco_macro
Itank xmacro.tn xmacro.tp dc 0 ac 1

* pair alone at the same bias, on a tail of its own; the chokes hold TP and TN at VDD
Xpair pair_p pair_n pair_tail 0 vco_pair
Xtail vdd 0 pair_iref pd fast pair_tail pair_nbuf pair_vmid vco_tail
Rpair_ref vdd pair_iref 1meg
Ipair_ref vdd pair_iref 100u
Lchoke_p vdd pair_p 1u
Lchoke_n vdd pair_n 1u
Ipair pair_n pair_p dc 0 ac 1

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
  reset
  ac lin 601 3g 9g
  let tank = 1 / (v(xmacro.tp) - v(xmacro.tn))
  let pair = 1 / (v(pair_p) - v(pair_n))
  let tank_re = real(tank)
  let tank_im = imag(tank)
  let pair_re = real(pair)
  wrdata startup_{$code}.txt tank_re tank_im pair_re
end
.endc
