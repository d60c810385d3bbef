* Values shared by the decks, meas/post.py and model/extract.py, which read this file
* tran_step is the largest transient step of every frequency bench, from the step study of bench/step_study.py.

.param code_ns=22 push_volts=0.05 tran_step=3.5p
.csparam code_ns={code_ns}
.csparam push_volts={push_volts}
.csparam tran_step={tran_step}
