* inside .control: the replica's short-circuit noise current, 1 V per A, at 1 MHz and around twice the carrier
* .noise writes nothing under a .save list
alterparam ref_step = 0
reset
save all
noise v(sense_out) vpair_tail dec 10 10k 10meg
setplot previous
let noise = onoise_spectrum
wrdata fm_noise.txt noise
noise v(sense_out) vpair_tail lin 31 9g 12g
setplot previous
let noise = onoise_spectrum
wrdata fm_2f0.txt noise
