* Values shared by the decks, meas/post.py and model/extract.py, which read this file
* Every frequency bench runs trap at a 2 ps step at most, which reads the carrier within 0.04% of
* its converged value at codes 0 and 7 (bench/step_study.py). Gear damps the oscillation and reads
* it low, 0.26% at 3.5 ps and 0.03% at 1 ps, for twice the time points of trap at 2 ps.
.options method=trap

.param code_ns=22 push_volts=0.05 tran_step=2p
.csparam code_ns={code_ns}
.csparam push_volts={push_volts}
.csparam tran_step={tran_step}
