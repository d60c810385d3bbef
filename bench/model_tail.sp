* model tail: the replicas' admittances and noise at the macro's bias, without the FM transients
* The model bench takes K_I from its fit transients (bench/model_fit.sp) instead.

.include bench/tail_fm.inc

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

.include bench/tail_replica_bias.inc
.include bench/tail_replica_noise.inc
.endc
