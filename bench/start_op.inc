* before each transient, inside .control
* The reset takes in any alterparam made before, so that the operating point sees the circuit as run.
reset
