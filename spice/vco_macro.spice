* vco_macro: core, coil and output buffer

.include vco_core.spice

.subckt vco_macro VDD VSS IREF PD FAST B0 B1 B2 OUTP OUTN
Xcore VDD VSS IREF PD FAST B0 B1 B2 TP TN NBUF vco_core
* 0 V meter in the centre-tap lead, which carries exactly the pair's tail current
Vtap VDD CT 0
Xcoil TP TN CT VSS coil_sym
Xbuffer TP TN OUTP OUTN NBUF PD VDD VSS vco_buffer

* estimated loads of the wires that leave the core
Xwire_tp TP VSS cparasitic c=12f
Xwire_tn TN VSS cparasitic c=12f
Xwire_nbuf NBUF VSS cparasitic c=8f
Xwire_outp OUTP VSS cparasitic c=6f
Xwire_outn OUTN VSS cparasitic c=6f
.ends vco_macro
