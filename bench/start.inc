* 1 mV differential start on the tank, from the true operating point
* A charge of 0.5 fC into the tank's differential capacitance (about 0.5 pF) in the first 10 ps.
* An .ic on TP and TN would clamp them during the operating point and leave the coil carrying the
* clamps' offset current at t = 0, which starts the tank near 16 mV instead.

.param kick_charge=0.5f
Ikick xmacro.tn xmacro.tp pulse(0 {kick_charge/10p} 0 1p 1p 9p 1)
