v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {3-bit binary MIM band bank} -160 -560 0 0 0.4 0.4 {}
T {Units 0 to 6 are a regular array, typed by xschem/bank_units.py. Bit k switches 2^k units.} -160 -490 0 0 0.2 0.2 {}
T {fixed part, trims the band on the extracted core:
6.50 um centres the band, 1.5% beyond both edges} 7215 -180 0 0 0.2 0.2 {}
T {matches CFA, two plates each way keep
the bottom-plate load symmetric} 7615 -180 0 0 0.2 0.2 {}
N -160 -400 -40 -400 {lab=TP}
N -40 -400 200 -400 {lab=TP}
N 200 -400 1200 -400 {lab=TP}
N 1200 -400 2200 -400 {lab=TP}
N 2200 -400 3200 -400 {lab=TP}
N 3200 -400 4200 -400 {lab=TP}
N 4200 -400 5200 -400 {lab=TP}
N 5200 -400 6200 -400 {lab=TP}
N 6200 -400 7200 -400 {lab=TP}
N 7200 -400 7600 -400 {lab=TP}
N -160 -40 -40 -40 {lab=TN}
N -40 -40 200 -40 {lab=TN}
N 200 -40 1200 -40 {lab=TN}
N 1200 -40 2200 -40 {lab=TN}
N 2200 -40 3200 -40 {lab=TN}
N 3200 -40 4200 -40 {lab=TN}
N 4200 -40 5200 -40 {lab=TN}
N 5200 -40 6200 -40 {lab=TN}
N 6200 -40 7200 -40 {lab=TN}
N 7200 -40 7600 -40 {lab=TN}
N 7200 -400 7200 -250 {lab=TP}
N 7200 -190 7200 -40 {lab=TN}
N 7600 -400 7600 -250 {lab=TP}
N 7600 -190 7600 -40 {lab=TN}
C {iopin.sym} -160 -400 0 1 {name=p1 lab=TP}
C {iopin.sym} -160 -40 0 1 {name=p2 lab=TN}
C {ipin.sym} -160 350 0 0 {name=p3 lab=B0}
C {ipin.sym} 1040 350 0 0 {name=p4 lab=B1}
C {ipin.sym} 2240 350 0 0 {name=p5 lab=B2}
C {ipin.sym} 3240 290 0 1 {name=p6 lab=VMID}
C {iopin.sym} -160 240 0 1 {name=p7 lab=VDD}
C {iopin.sym} -160 460 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 7200 -220 0 0 {name=CFA model=cap_cmim w=6.50e-6 l=6.50e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 7600 -220 2 1 {name=CFB model=cap_cmim w=6.50e-6 l=6.50e-6 m=1 spiceprefix=X}
T {hv against PD leakage, wide
for a 2 ns gate edge} 10 190 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 290 190 0 0 0.2 0.2 {}
T {scaled with bit weight} 530 250 0 0 0.2 0.2 {}
T {well on VMID, no body effect at 0.6 V} 780 295 0 0 0.2 0.2 {}
T {hv against PD leakage} 10 445 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 290 445 0 0 0.2 0.2 {}
T {bias net to VSS, full gate drive} 930 500 0 0 0.2 0.2 {}
N -160 350 -60 350 {lab=B0}
N -40 300 -60 300 {lab=B0}
N -60 300 -60 350 {lab=B0}
N -60 350 -60 400 {lab=B0}
N -60 400 -40 400 {lab=B0}
N -160 240 0 240 {lab=VDD}
N 0 240 0 270 {lab=VDD}
N 0 300 0 270 {lab=VDD}
N 0 330 0 350 {lab=gate0}
N 0 350 0 370 {lab=gate0}
N 0 400 0 430 {lab=VSS}
N 0 430 0 460 {lab=VSS}
N -160 460 0 460 {lab=VSS}
N 0 350 120 350 {lab=gate0}
N 120 350 220 350 {lab=gate0}
N 240 300 220 300 {lab=gate0}
N 220 300 220 350 {lab=gate0}
N 220 350 220 400 {lab=gate0}
N 220 400 240 400 {lab=gate0}
N 280 240 280 270 {lab=VDD}
N 280 300 280 270 {lab=VDD}
N 280 330 280 350 {lab=set0}
N 280 350 280 370 {lab=set0}
N 280 400 280 430 {lab=VSS}
N 280 430 280 460 {lab=VSS}
N 280 350 480 350 {lab=set0}
N 520 350 590 350 {lab=VSS}
N 720 350 700 350 {lab=gate0}
N 760 350 760 320 {lab=VMID}
N 520 320 520 290 {lab=VMID}
N 520 290 640 290 {lab=VMID}
N 640 290 760 290 {lab=VMID}
N 760 290 760 320 {lab=VMID}
N 520 380 520 410 {lab=bias0}
N 520 410 640 410 {lab=bias0}
N 640 410 760 410 {lab=bias0}
N 760 380 760 410 {lab=bias0}
N 760 410 920 410 {lab=bias0}
N 920 410 920 430 {lab=bias0}
N 880 460 860 460 {lab=gate0}
N 920 460 920 490 {lab=VSS}
N 920 490 920 520 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 300 0 0 {name=MP_GATE0 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 400 0 0 {name=MN_GATE0 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 300 0 0 {name=MP_SET0 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 400 0 0 {name=MN_SET0 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 350 0 0 {name=MN_PASS0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 350 0 0 {name=MP_PASS0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 460 0 0 {name=MN_LOW0 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 280 240 0 0 {name=lb0_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 460 0 0 {name=lb0_2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 60 350 0 0 {name=lb0_3 sig_type=std_logic lab=gate0}
C {lab_wire.sym} 380 350 0 0 {name=lb0_4 sig_type=std_logic lab=set0}
C {lab_pin.sym} 590 350 2 0 {name=lb0_5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 350 0 0 {name=lb0_6 sig_type=std_logic lab=gate0}
C {lab_wire.sym} 640 290 0 0 {name=lb0_7 sig_type=std_logic lab=VMID}
C {lab_wire.sym} 840 410 0 0 {name=lb0_8 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 860 460 0 0 {name=lb0_9 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 920 520 0 0 {name=lb0_10 sig_type=std_logic lab=VSS}
T {hv against PD leakage, wide
for a 2 ns gate edge} 1210 190 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 1490 190 0 0 0.2 0.2 {}
T {scaled with bit weight} 1730 250 0 0 0.2 0.2 {}
T {well on VMID, no body effect at 0.6 V} 1980 295 0 0 0.2 0.2 {}
T {hv against PD leakage} 1210 445 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 1490 445 0 0 0.2 0.2 {}
T {bias net to VSS, full gate drive} 2130 500 0 0 0.2 0.2 {}
N 1040 350 1140 350 {lab=B1}
N 1160 300 1140 300 {lab=B1}
N 1140 300 1140 350 {lab=B1}
N 1140 350 1140 400 {lab=B1}
N 1140 400 1160 400 {lab=B1}
N 1200 240 1200 270 {lab=VDD}
N 1200 300 1200 270 {lab=VDD}
N 1200 330 1200 350 {lab=gate1}
N 1200 350 1200 370 {lab=gate1}
N 1200 400 1200 430 {lab=VSS}
N 1200 430 1200 460 {lab=VSS}
N 1200 350 1320 350 {lab=gate1}
N 1320 350 1420 350 {lab=gate1}
N 1440 300 1420 300 {lab=gate1}
N 1420 300 1420 350 {lab=gate1}
N 1420 350 1420 400 {lab=gate1}
N 1420 400 1440 400 {lab=gate1}
N 1480 240 1480 270 {lab=VDD}
N 1480 300 1480 270 {lab=VDD}
N 1480 330 1480 350 {lab=set1}
N 1480 350 1480 370 {lab=set1}
N 1480 400 1480 430 {lab=VSS}
N 1480 430 1480 460 {lab=VSS}
N 1480 350 1680 350 {lab=set1}
N 1720 350 1790 350 {lab=VSS}
N 1920 350 1900 350 {lab=gate1}
N 1960 350 1960 320 {lab=VMID}
N 1720 320 1720 290 {lab=VMID}
N 1720 290 1840 290 {lab=VMID}
N 1840 290 1960 290 {lab=VMID}
N 1960 290 1960 320 {lab=VMID}
N 1720 380 1720 410 {lab=bias1}
N 1720 410 1840 410 {lab=bias1}
N 1840 410 1960 410 {lab=bias1}
N 1960 380 1960 410 {lab=bias1}
N 1960 410 2120 410 {lab=bias1}
N 2120 410 2120 430 {lab=bias1}
N 2080 460 2060 460 {lab=gate1}
N 2120 460 2120 490 {lab=VSS}
N 2120 490 2120 520 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 300 0 0 {name=MP_GATE1 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 400 0 0 {name=MN_GATE1 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 300 0 0 {name=MP_SET1 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MN_SET1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 350 0 0 {name=MN_PASS1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 350 0 0 {name=MP_PASS1 w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 460 0 0 {name=MN_LOW1 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1200 240 0 0 {name=lb1_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 460 0 0 {name=lb1_13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 240 0 0 {name=lb1_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 460 0 0 {name=lb1_2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 350 0 0 {name=lb1_3 sig_type=std_logic lab=gate1}
C {lab_wire.sym} 1580 350 0 0 {name=lb1_4 sig_type=std_logic lab=set1}
C {lab_pin.sym} 1790 350 2 0 {name=lb1_5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 350 0 0 {name=lb1_6 sig_type=std_logic lab=gate1}
C {lab_wire.sym} 1840 290 0 0 {name=lb1_7 sig_type=std_logic lab=VMID}
C {lab_wire.sym} 2040 410 0 0 {name=lb1_8 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2060 460 0 0 {name=lb1_9 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2120 520 0 0 {name=lb1_10 sig_type=std_logic lab=VSS}
T {hv against PD leakage, wide
for a 2 ns gate edge} 2410 190 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 2690 190 0 0 0.2 0.2 {}
T {scaled with bit weight} 2930 250 0 0 0.2 0.2 {}
T {well on VMID, no body effect at 0.6 V} 3230 330 0 0 0.2 0.2 {}
T {hv against PD leakage} 2410 445 0 0 0.2 0.2 {}
T {hv, drives the pass gate only} 2690 445 0 0 0.2 0.2 {}
T {bias net to VSS, full gate drive} 3330 500 0 0 0.2 0.2 {}
N 2240 350 2340 350 {lab=B2}
N 2360 300 2340 300 {lab=B2}
N 2340 300 2340 350 {lab=B2}
N 2340 350 2340 400 {lab=B2}
N 2340 400 2360 400 {lab=B2}
N 2400 240 2400 270 {lab=VDD}
N 2400 300 2400 270 {lab=VDD}
N 2400 330 2400 350 {lab=gate2}
N 2400 350 2400 370 {lab=gate2}
N 2400 400 2400 430 {lab=VSS}
N 2400 430 2400 460 {lab=VSS}
N 2400 350 2520 350 {lab=gate2}
N 2520 350 2620 350 {lab=gate2}
N 2640 300 2620 300 {lab=gate2}
N 2620 300 2620 350 {lab=gate2}
N 2620 350 2620 400 {lab=gate2}
N 2620 400 2640 400 {lab=gate2}
N 2680 240 2680 270 {lab=VDD}
N 2680 300 2680 270 {lab=VDD}
N 2680 330 2680 350 {lab=set2}
N 2680 350 2680 370 {lab=set2}
N 2680 400 2680 430 {lab=VSS}
N 2680 430 2680 460 {lab=VSS}
N 2680 350 2880 350 {lab=set2}
N 2920 350 2990 350 {lab=VSS}
N 3120 350 3100 350 {lab=gate2}
N 3160 350 3160 320 {lab=VMID}
N 2920 320 2920 290 {lab=VMID}
N 2920 290 3040 290 {lab=VMID}
N 3040 290 3160 290 {lab=VMID}
N 3160 290 3160 320 {lab=VMID}
N 3160 290 3240 290 {lab=VMID}
N 2920 380 2920 410 {lab=bias2}
N 2920 410 3040 410 {lab=bias2}
N 3040 410 3160 410 {lab=bias2}
N 3160 380 3160 410 {lab=bias2}
N 3160 410 3320 410 {lab=bias2}
N 3320 410 3320 430 {lab=bias2}
N 3280 460 3260 460 {lab=gate2}
N 3320 460 3320 490 {lab=VSS}
N 3320 490 3320 520 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 300 0 0 {name=MP_GATE2 w=8u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 400 0 0 {name=MN_GATE2 w=4u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_hv_pmos.sym} 2660 300 0 0 {name=MP_SET2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 400 0 0 {name=MN_SET2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 350 0 0 {name=MN_PASS2 w=16u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 350 0 0 {name=MP_PASS2 w=16u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 460 0 0 {name=MN_LOW2 w=4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2400 240 0 0 {name=lb2_0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 460 0 0 {name=lb2_13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 240 0 0 {name=lb2_1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 460 0 0 {name=lb2_2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2460 350 0 0 {name=lb2_3 sig_type=std_logic lab=gate2}
C {lab_wire.sym} 2780 350 0 0 {name=lb2_4 sig_type=std_logic lab=set2}
C {lab_pin.sym} 2990 350 2 0 {name=lb2_5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3100 350 0 0 {name=lb2_6 sig_type=std_logic lab=gate2}
C {lab_wire.sym} 3240 410 0 0 {name=lb2_8 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3260 460 0 0 {name=lb2_9 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 3320 520 0 0 {name=lb2_10 sig_type=std_logic lab=VSS}
T {bottom plates on TP and TN keep their C out of Coff; CP, CN 5.75 um: band for both MIM-against-MOS crossings with CT on TAIL, steps near 2.1% at slow_hot
MSW: Ron for unit Q near 40, Coff/Con under 0.25
RA, RB: about 24k, settle against off-state loss} 70 40 0 0 0.2 0.2 {}
N 200 -400 200 -370 {lab=TP}
N 200 -310 200 -290 {lab=unit0_a}
N 200 -290 200 -260 {lab=unit0_a}
N 200 -290 350 -290 {lab=unit0_a}
N 350 -290 440 -290 {lab=unit0_a}
N 160 -230 120 -230 {lab=gate0}
N 200 -230 270 -230 {lab=VSS}
N 200 -200 200 -185 {lab=unit0_b}
N 200 -185 200 -130 {lab=unit0_b}
N 200 -185 350 -185 {lab=unit0_b}
N 350 -185 440 -185 {lab=unit0_b}
N 200 -70 200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 200 -340 2 1 {name=CP0 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -230 0 0 {name=MSW0 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=CN0 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 440 -320 2 1 {name=RA0 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 -155 0 0 {name=RB0 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 0 {name=lu0_1 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 270 -230 2 0 {name=lu0_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -350 0 0 {name=lu0_3 sig_type=std_logic lab=bias0}
C {lab_pin.sym} 440 -125 0 0 {name=lu0_4 sig_type=std_logic lab=bias0}
C {lab_wire.sym} 385 -290 0 0 {name=lu0_7 sig_type=std_logic lab=unit0_a}
C {lab_wire.sym} 385 -185 0 0 {name=lu0_8 sig_type=std_logic lab=unit0_b}
T {as unit 0, on bit 1} 1070 40 0 0 0.2 0.2 {}
N 1200 -400 1200 -370 {lab=TP}
N 1200 -310 1200 -290 {lab=unit1_a}
N 1200 -290 1200 -260 {lab=unit1_a}
N 1200 -290 1350 -290 {lab=unit1_a}
N 1350 -290 1440 -290 {lab=unit1_a}
N 1160 -230 1120 -230 {lab=gate1}
N 1200 -230 1270 -230 {lab=VSS}
N 1200 -200 1200 -185 {lab=unit1_b}
N 1200 -185 1200 -130 {lab=unit1_b}
N 1200 -185 1350 -185 {lab=unit1_b}
N 1350 -185 1440 -185 {lab=unit1_b}
N 1200 -70 1200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 1200 -340 2 1 {name=CP1 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -230 0 0 {name=MSW1 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 1200 -100 0 0 {name=CN1 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1440 -320 2 1 {name=RA1 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1440 -155 0 0 {name=RB1 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -230 0 0 {name=lu1_1 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 1270 -230 2 0 {name=lu1_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 -350 0 0 {name=lu1_3 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 1440 -125 0 0 {name=lu1_4 sig_type=std_logic lab=bias1}
C {lab_wire.sym} 1385 -290 0 0 {name=lu1_7 sig_type=std_logic lab=unit1_a}
C {lab_wire.sym} 1385 -185 0 0 {name=lu1_8 sig_type=std_logic lab=unit1_b}
T {as unit 0, on bit 1} 2070 40 0 0 0.2 0.2 {}
N 2200 -400 2200 -370 {lab=TP}
N 2200 -310 2200 -290 {lab=unit2_a}
N 2200 -290 2200 -260 {lab=unit2_a}
N 2200 -290 2350 -290 {lab=unit2_a}
N 2350 -290 2440 -290 {lab=unit2_a}
N 2160 -230 2120 -230 {lab=gate1}
N 2200 -230 2270 -230 {lab=VSS}
N 2200 -200 2200 -185 {lab=unit2_b}
N 2200 -185 2200 -130 {lab=unit2_b}
N 2200 -185 2350 -185 {lab=unit2_b}
N 2350 -185 2440 -185 {lab=unit2_b}
N 2200 -70 2200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 2200 -340 2 1 {name=CP2 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -230 0 0 {name=MSW2 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 2200 -100 0 0 {name=CN2 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2440 -320 2 1 {name=RA2 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2440 -155 0 0 {name=RB2 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -230 0 0 {name=lu2_1 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 2270 -230 2 0 {name=lu2_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -350 0 0 {name=lu2_3 sig_type=std_logic lab=bias1}
C {lab_pin.sym} 2440 -125 0 0 {name=lu2_4 sig_type=std_logic lab=bias1}
C {lab_wire.sym} 2385 -290 0 0 {name=lu2_7 sig_type=std_logic lab=unit2_a}
C {lab_wire.sym} 2385 -185 0 0 {name=lu2_8 sig_type=std_logic lab=unit2_b}
T {as unit 0, on bit 2} 3070 40 0 0 0.2 0.2 {}
N 3200 -400 3200 -370 {lab=TP}
N 3200 -310 3200 -290 {lab=unit3_a}
N 3200 -290 3200 -260 {lab=unit3_a}
N 3200 -290 3350 -290 {lab=unit3_a}
N 3350 -290 3440 -290 {lab=unit3_a}
N 3160 -230 3120 -230 {lab=gate2}
N 3200 -230 3270 -230 {lab=VSS}
N 3200 -200 3200 -185 {lab=unit3_b}
N 3200 -185 3200 -130 {lab=unit3_b}
N 3200 -185 3350 -185 {lab=unit3_b}
N 3350 -185 3440 -185 {lab=unit3_b}
N 3200 -70 3200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 3200 -340 2 1 {name=CP3 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -230 0 0 {name=MSW3 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 3200 -100 0 0 {name=CN3 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3440 -320 2 1 {name=RA3 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 3440 -155 0 0 {name=RB3 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 -230 0 0 {name=lu3_1 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 3270 -230 2 0 {name=lu3_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3440 -350 0 0 {name=lu3_3 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 3440 -125 0 0 {name=lu3_4 sig_type=std_logic lab=bias2}
C {lab_wire.sym} 3385 -290 0 0 {name=lu3_7 sig_type=std_logic lab=unit3_a}
C {lab_wire.sym} 3385 -185 0 0 {name=lu3_8 sig_type=std_logic lab=unit3_b}
T {as unit 0, on bit 2} 4070 40 0 0 0.2 0.2 {}
N 4200 -400 4200 -370 {lab=TP}
N 4200 -310 4200 -290 {lab=unit4_a}
N 4200 -290 4200 -260 {lab=unit4_a}
N 4200 -290 4350 -290 {lab=unit4_a}
N 4350 -290 4440 -290 {lab=unit4_a}
N 4160 -230 4120 -230 {lab=gate2}
N 4200 -230 4270 -230 {lab=VSS}
N 4200 -200 4200 -185 {lab=unit4_b}
N 4200 -185 4200 -130 {lab=unit4_b}
N 4200 -185 4350 -185 {lab=unit4_b}
N 4350 -185 4440 -185 {lab=unit4_b}
N 4200 -70 4200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 4200 -340 2 1 {name=CP4 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4180 -230 0 0 {name=MSW4 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 4200 -100 0 0 {name=CN4 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 4440 -320 2 1 {name=RA4 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 4440 -155 0 0 {name=RB4 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4120 -230 0 0 {name=lu4_1 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 4270 -230 2 0 {name=lu4_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4440 -350 0 0 {name=lu4_3 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 4440 -125 0 0 {name=lu4_4 sig_type=std_logic lab=bias2}
C {lab_wire.sym} 4385 -290 0 0 {name=lu4_7 sig_type=std_logic lab=unit4_a}
C {lab_wire.sym} 4385 -185 0 0 {name=lu4_8 sig_type=std_logic lab=unit4_b}
T {as unit 0, on bit 2} 5070 40 0 0 0.2 0.2 {}
N 5200 -400 5200 -370 {lab=TP}
N 5200 -310 5200 -290 {lab=unit5_a}
N 5200 -290 5200 -260 {lab=unit5_a}
N 5200 -290 5350 -290 {lab=unit5_a}
N 5350 -290 5440 -290 {lab=unit5_a}
N 5160 -230 5120 -230 {lab=gate2}
N 5200 -230 5270 -230 {lab=VSS}
N 5200 -200 5200 -185 {lab=unit5_b}
N 5200 -185 5200 -130 {lab=unit5_b}
N 5200 -185 5350 -185 {lab=unit5_b}
N 5350 -185 5440 -185 {lab=unit5_b}
N 5200 -70 5200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 5200 -340 2 1 {name=CP5 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5180 -230 0 0 {name=MSW5 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 5200 -100 0 0 {name=CN5 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 5440 -320 2 1 {name=RA5 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 5440 -155 0 0 {name=RB5 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5120 -230 0 0 {name=lu5_1 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 5270 -230 2 0 {name=lu5_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5440 -350 0 0 {name=lu5_3 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 5440 -125 0 0 {name=lu5_4 sig_type=std_logic lab=bias2}
C {lab_wire.sym} 5385 -290 0 0 {name=lu5_7 sig_type=std_logic lab=unit5_a}
C {lab_wire.sym} 5385 -185 0 0 {name=lu5_8 sig_type=std_logic lab=unit5_b}
T {as unit 0, on bit 2} 6070 40 0 0 0.2 0.2 {}
N 6200 -400 6200 -370 {lab=TP}
N 6200 -310 6200 -290 {lab=unit6_a}
N 6200 -290 6200 -260 {lab=unit6_a}
N 6200 -290 6350 -290 {lab=unit6_a}
N 6350 -290 6440 -290 {lab=unit6_a}
N 6160 -230 6120 -230 {lab=gate2}
N 6200 -230 6270 -230 {lab=VSS}
N 6200 -200 6200 -185 {lab=unit6_b}
N 6200 -185 6200 -130 {lab=unit6_b}
N 6200 -185 6350 -185 {lab=unit6_b}
N 6350 -185 6440 -185 {lab=unit6_b}
N 6200 -70 6200 -40 {lab=TN}
C {sg13g2_pr/cap_cmim.sym} 6200 -340 2 1 {name=CP6 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6180 -230 0 0 {name=MSW6 w=20u l=0.13u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=4.4p ps=26.2u pd=26.2u}
C {sg13g2_pr/cap_cmim.sym} 6200 -100 0 0 {name=CN6 model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 6440 -320 2 1 {name=RA6 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 6440 -155 0 0 {name=RB6 w=0.5e-6 l=8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6120 -230 0 0 {name=lu6_1 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 6270 -230 2 0 {name=lu6_2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6440 -350 0 0 {name=lu6_3 sig_type=std_logic lab=bias2}
C {lab_pin.sym} 6440 -125 0 0 {name=lu6_4 sig_type=std_logic lab=bias2}
C {lab_wire.sym} 6385 -290 0 0 {name=lu6_7 sig_type=std_logic lab=unit6_a}
C {lab_wire.sym} 6385 -185 0 0 {name=lu6_8 sig_type=std_logic lab=unit6_b}
