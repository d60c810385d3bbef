* inside .control: the replicas at the macro's bias, then their admittances at TAIL

op
let pin_bias = i(vpin)
let tail_bias = v(xmacro.xcore.tail)
let tp_bias = v(xmacro.tp)
let tn_bias = v(xmacro.tn)
alterparam replica_ref = $&pin_bias
alterparam replica_tail = $&tail_bias
alterparam replica_tp = $&tp_bias
alterparam replica_tn = $&tn_bias
reset

* the pair's and the tail's admittances at TAIL around twice the carrier
ac lin 31 9g 12g
let pair = -i(vpair_tail)
let pair_g = real(pair)
let pair_c = imag(pair) / (2 * pi * real(frequency))
wrdata fm_pair.txt pair_g pair_c
let tail = -i(vsense)
let tail_g = real(tail)
let tail_c = imag(tail) / (2 * pi * real(frequency))
wrdata fm_tail.txt tail_g tail_c
