* 1 mV differential start on the tank, from the true operating point
* A .ic alone clamps TP and TN during the operating point, so the coil carries only what the
* clamps allow. The deck's .control therefore includes bench/start_op.inc before its tran: an op,
* which .ic does not clamp, whose TP and TN become tp_start and tn_start after a reset.

.param tp_start={vdd} tn_start={vdd}
.ic v(xmacro.tp)={tp_start+0.5m} v(xmacro.tn)={tn_start-0.5m}
