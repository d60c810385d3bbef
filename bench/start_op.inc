* operating point for the 1 mV start, inside .control
* The first reset takes in any alterparam made before, so the op sees the circuit as run.
reset
op
let tp_bias = v(xmacro.tp)
let tn_bias = v(xmacro.tn)
alterparam tp_start = $&tp_bias
alterparam tn_start = $&tn_bias
reset
