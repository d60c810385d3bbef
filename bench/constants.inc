* Values shared by the decks, meas/post.py and model/extract.py
* trap at 2 ps: carrier within 0.04% of converged at codes 0 and 7 (bench/step_study.py)
.options method=trap

* code step, pushing step, reference step for K_I, time step
.param code_ns=22 push_volts=0.05 fm_ref_step=2u tran_step=2p
.csparam code_ns={code_ns}
.csparam push_volts={push_volts}
.csparam fm_ref_step={fm_ref_step}
.csparam tran_step={tran_step}
