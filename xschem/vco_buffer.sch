v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC-coupled CML output buffer} -700 -380 0 0 0.4 0.4 {}
T {150 Ohm, 6u wide for 0.5 mA/um peak} -330 -300 0 0 0.2 0.2 {}
T {matches RLN} 140 -300 0 0 0.2 0.2 {}
T {24u keeps TAIL at 0.26 V at slow_cold} -330 -60 0 0 0.2 0.2 {}
T {matches M1} 140 -60 0 0 0.2 0.2 {}
T {about 200 fF against
about 30 fF of gate} -505 -100 0 0 0.2 0.2 {}
T {matches CP} 440 -90 0 0 0.2 0.2 {}
T {about 30 kOhm, corner near 27 MHz with CP} -640 100 0 0 0.2 0.2 {}
T {matches RGP} 420 100 0 0 0.2 0.2 {}
T {30 units of 16u/0.5u ng=8, 3 mA from NBUF} 170 145 0 0 0.2 0.2 {}
T {30 footer units as under the core tail,
cut PD leakage} 30 320 0 0 0.2 0.2 {}
T {hv keeps PD leakage low,
4u lifts the footer gate in 3 ns} -560 200 0 0 0.2 0.2 {}
T {pulls BIAS and the footer
to VSS in PD} -560 330 0 0 0.2 0.2 {}
T {wire load} -205 -120 0 0 0.2 0.2 {}
T {wire load} 135 -120 0 0 0.2 0.2 {}
T {wire load} 135 110 0 0 0.2 0.2 {}
T {wire load} -245 50 0 0 0.2 0.2 {}
T {wire load} 175 50 0 0 0.2 0.2 {}
T {wire load} -625 -50 0 0 0.2 0.2 {}
T {wire load} 535 -50 0 0 0.2 0.2 {}
T {wire load} -145 330 0 0 0.2 0.2 {}
T {wire load} 115 250 0 0 0.2 0.2 {}
N -700 -270 -120 -270 {lab=VDD}
N -120 -270 120 -270 {lab=VDD}
N -120 -210 -120 -170 {lab=OUTN}
N -120 -170 -120 -30 {lab=OUTN}
N -120 -170 -220 -170 {lab=OUTN}
N -220 -170 -700 -170 {lab=OUTN}
N 120 -210 120 -170 {lab=OUTP}
N 120 -170 120 -30 {lab=OUTP}
N 120 -170 220 -170 {lab=OUTP}
N 220 -170 700 -170 {lab=OUTP}
N -120 0 0 0 {lab=VSS}
N 0 0 120 0 {lab=VSS}
N -160 0 -260 0 {lab=GP}
N -260 0 -400 0 {lab=GP}
N -400 0 -520 0 {lab=GP}
N -520 -60 -520 -100 {lab=INP}
N -520 -100 -640 -100 {lab=INP}
N -640 -100 -700 -100 {lab=INP}
N -400 60 -400 90 {lab=BIAS}
N 160 0 260 0 {lab=GN}
N 260 0 400 0 {lab=GN}
N 400 0 520 0 {lab=GN}
N 520 -60 520 -100 {lab=INN}
N 520 -100 620 -100 {lab=INN}
N 620 -100 700 -100 {lab=INN}
N 400 60 400 90 {lab=BIAS}
N -120 30 -120 60 {lab=TAIL}
N 120 30 120 60 {lab=TAIL}
N -120 60 0 60 {lab=TAIL}
N 0 60 120 60 {lab=TAIL}
N 120 60 220 60 {lab=TAIL}
N 0 60 0 100 {lab=TAIL}
N -40 130 -700 130 {lab=NBUF}
N 0 130 120 130 {lab=VSS}
N 0 160 0 200 {lab=tail_source}
N 0 200 0 250 {lab=tail_source}
N 0 200 100 200 {lab=tail_source}
N 0 280 0 310 {lab=VSS}
N 0 310 0 400 {lab=VSS}
N -40 280 -160 280 {lab=BIAS}
N -160 280 -280 280 {lab=BIAS}
N -280 260 -280 280 {lab=BIAS}
N -280 280 -280 300 {lab=BIAS}
N -280 230 -280 200 {lab=VDD}
N -280 200 -280 180 {lab=VDD}
N -280 330 -280 360 {lab=VSS}
N -280 360 -280 400 {lab=VSS}
N -320 230 -360 230 {lab=PD}
N -360 230 -360 280 {lab=PD}
N -360 280 -360 330 {lab=PD}
N -360 330 -320 330 {lab=PD}
N -360 280 -700 280 {lab=PD}
N -700 400 -280 400 {lab=VSS}
N -280 400 0 400 {lab=VSS}
C {iopin.sym} -700 -100 0 1 {name=p1 lab=INP}
C {iopin.sym} 700 -100 0 0 {name=p2 lab=INN}
C {opin.sym} 700 -170 0 0 {name=p3 lab=OUTP}
C {opin.sym} -700 -170 0 1 {name=p4 lab=OUTN}
C {ipin.sym} -700 130 0 0 {name=p5 lab=NBUF}
C {ipin.sym} -700 280 0 0 {name=p6 lab=PD}
C {iopin.sym} -700 -270 0 1 {name=p7 lab=VDD}
C {iopin.sym} -700 400 0 1 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 230 0 0 {name=MIP w=4u l=0.45u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 330 0 0 {name=MIN w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cmim.sym} -520 -30 0 0 {name=CP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 -30 0 1 {name=CN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -400 30 0 1 {name=RGP w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 400 30 0 0 {name=RGN w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -120 -240 0 1 {name=RLN w=6e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 120 -240 0 0 {name=RLP w=6e-6 l=3.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 0 {name=M1 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 0 0 1 {name=M2 w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 130 0 0 {name=MT w=480u l=0.5u ng=240 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=91.8p ad=91.2p ps=575.8u pd=571.2u}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 280 0 0 {name=MFT w=720u l=0.45u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=140.4p ad=136.8p ps=767.4u pd=742.8u}
C {lab_wire.sym} 0 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 130 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 90 0 0 {name=l3 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} 400 90 2 0 {name=l4 sig_type=std_logic lab=BIAS}
C {lab_pin.sym} -280 180 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_wire.sym} -260 0 0 0 {name=l6 sig_type=std_logic lab=GP}
C {lab_wire.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=GN}
C {lab_wire.sym} 0 80 0 0 {name=l8 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 0 230 0 0 {name=l9 sig_type=std_logic lab=tail_source}
C {lab_wire.sym} -160 280 0 0 {name=l10 sig_type=std_logic lab=BIAS}
C {sg13g2_pr/cap_cpara.sym} -220 -140 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -220 -110 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 -140 0 1 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 220 -110 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 220 90 0 1 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 220 120 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -260 30 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -260 60 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 260 30 0 1 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 260 60 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -640 -70 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -640 -40 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 620 -70 0 1 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 -40 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -160 310 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -160 340 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 230 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 100 260 0 0 {name=l19 sig_type=std_logic lab=VSS}
