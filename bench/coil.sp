* coil: coil_sym under differential and single-ended drive at 5.2 GHz

* differential drive, centre tap on the supply as in the macro
* The tap is a virtual ground under differential drive, so the source changes no figure, but
* it gives the windings their operating point.
Xdiff dp dn dct 0 coil_sym
Vtap dct 0 {vdd}
Idiff dn dp dc 0 ac 1

* single-ended drive, TN grounded, centre tap open
Xse sp 0 sct 0 coil_sym
Ise 0 sp dc 0 ac 1

.control
ac lin 3 5.1g 5.3g
let w = 2*pi*frequency[1]
let zdiff = v(dp) - v(dn)
let zse = v(sp)
let l_nh = imag(zdiff[1]) / w * 1e9
let q_diff = imag(zdiff[1]) / real(zdiff[1])
let q_se = imag(zse[1]) / real(zse[1])
let q_ratio = q_diff / q_se
echo "l_nh = $&l_nh"
echo "q_diff = $&q_diff"
echo "q_se = $&q_se"
echo "q_ratio = $&q_ratio"

* Q over the range for the datasheet, after the figures so that they keep the first sweep
set wr_singlescale
set wr_vecnames
ac dec 40 1g 10g
let q_diff = imag(v(dp) - v(dn)) / real(v(dp) - v(dn))
let q_se = imag(v(sp)) / real(v(sp))
wrdata coil.txt q_diff q_se
.endc
