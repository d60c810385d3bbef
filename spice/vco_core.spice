* vco_core: pair, tail and band bank, the drawn core

.subckt vco_core VDD VSS IREF PD FAST B0 B1 B2 TP TN NBUF
Xpair TP TN TAIL VSS vco_pair
Xtail VDD VSS IREF PD FAST TAIL NBUF VMID vco_tail
Xbank TP TN B0 B1 B2 VMID VDD VSS vco_bank
.ends vco_core
