* coil_sym: centre-tapped symmetric coil, 2.00 nH differential, Q 10 at 5.2 GHz

* Compact pi model after the High-Q symmetric inductor thesis, section 4.1, split at the centre
* tap so that each half-winding keeps its own substrate network (section 2.2).

.subckt coil_sym TP TN CT SUB

* half-windings, k from a two-turn octagon of this size
Lp TP mp 0.6245n
Rp mp CT 2.762 tc1=3.8e-3
Ln CT mn 0.6245n
Rn mn TN 2.762 tc1=3.8e-3
Kpn Lp Ln 0.55

* inter-winding capacitance
Cw TP TN 8f

* oxide and substrate at each terminal
Coxp TP sp 25f
Csubp sp SUB 10f
Rsubp sp SUB 800
Coxn TN sn 25f
Csubn sn SUB 10f
Rsubn sn SUB 800
Coxc CT sc 15f
Csubc sc SUB 6f
Rsubc sc SUB 1.2k

.ends coil_sym
