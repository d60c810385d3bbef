* FAST and band code pins held through 1 kOhm; the deck sets fast, b0, b1 and b2 to 0 or 1

Vfast fast_drive 0 {fast*vdd}
Rfast fast_drive fast 1k
Vb0 b0_drive 0 {b0*vdd}
Rb0 b0_drive b0 1k
Vb1 b1_drive 0 {b1*vdd}
Rb1 b1_drive b1 1k
Vb2 b2_drive 0 {b2*vdd}
Rb2 b2_drive b2 1k
