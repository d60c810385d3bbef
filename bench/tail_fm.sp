* tail_fm: carrier shift per tail current at codes 0, 4 and 7, and the tail's noise current

.include spice/vco_macro.spice
.include bench/constants.inc
.include bench/tail_fm.inc
.end
