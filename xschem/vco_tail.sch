v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode tail mirror with bias filter and power-down} -700 -800 0 0 0.4 0.4 {}
T {opens IREF in PD, small drop at 100 uA} 230 -690 0 0 0.2 0.2 {}
T {3 kOhm puts the cascode
gate above NBUF} 345 -540 0 0 0.2 0.2 {}
T {cascode unit, 1/30 of the tail} 210 -375 0 0 0.2 0.2 {}
T {fixed reference unit, 100 uA} 210 -215 0 0 0.2 0.2 {}
T {footer unit, 1/30 of the tail} 210 -55 0 0 0.2 0.2 {}
T {PD clamp} 520 -665 0 0 0.2 0.2 {}
T {PD clamp} 460 -345 0 0 0.2 0.2 {}
T {PD clamp} 1250 -240 0 0 0.2 0.2 {}
T {PD clamp} -70 -320 0 0 0.2 0.2 {}
T {270 kOhm, corner near 100 kHz} 1095 -360 0 0 0.2 0.2 {}
T {3.2 pF, node below 6 pF
with the mirror gates} 775 -255 0 0 0.2 0.2 {}
T {bypass, width matched to MBP
to cancel the FAST kick} 480 -300 0 0 0.2 0.2 {}
T {bypass, own well at NBUF,
width matched to MBN} 960 -300 0 0 0.2 0.2 {}
T {cascode 30 units, Vov near 0.11 V} 1570 -610 0 0 0.2 0.2 {}
T {mirror 30 units, 3 mA} 1570 -215 0 0 0.2 0.2 {}
T {hv footer, cuts PD leakage, 30 units} 1570 -55 0 0 0.2 0.2 {}
T {two halves for the layout} 1900 -100 0 0 0.2 0.2 {}
T {divider header,
long L for PD leakage} -490 -590 0 0 0.2 0.2 {}
T {10 kOhm, VMID settles
after a code step} -430 -500 0 0 0.2 0.2 {}
T {matches RVT} -690 -320 0 0 0.2 0.2 {}
T {1 pF takes the charge
of a code step} -390 -320 0 0 0.2 0.2 {}
T {drives the hv footer gates,
long L for PD leakage} -500 0 0 0 0.2 0.2 {}
T {long L for PD leakage} -220 20 0 0 0.2 0.2 {}
T {inverter} -470 255 0 0 0.2 0.2 {}
T {inverter} -190 255 0 0 0.2 0.2 {}
T {long L for PD leakage} -500 320 0 0 0.2 0.2 {}
T {long L for PD leakage} -220 320 0 0 0.2 0.2 {}
T {inverter} -470 555 0 0 0.2 0.2 {}
T {inverter} -190 555 0 0 0.2 0.2 {}
T {wire load} 2015 -440 0 0 0.2 0.2 {}
T {wire load} 1315 -410 0 0 0.2 0.2 {}
T {wire load} 1435 -270 0 0 0.2 0.2 {}
T {wire load} 115 -500 0 0 0.2 0.2 {}
T {wire load} -85 -610 0 0 0.2 0.2 {}
T {wire load} -225 -350 0 0 0.2 0.2 {}
T {wire load} 2015 -300 0 0 0.2 0.2 {}
T {wire load} 2015 -140 0 0 0.2 0.2 {}
T {wire load} 95 -300 0 0 0.2 0.2 {}
T {wire load} 95 -130 0 0 0.2 0.2 {}
T {wire load} -645 -460 0 0 0.2 0.2 {}
T {wire load} -365 220 0 0 0.2 0.2 {}
T {wire load} -85 220 0 0 0.2 0.2 {}
T {wire load} -365 520 0 0 0.2 0.2 {}
T {wire load} -85 520 0 0 0.2 0.2 {}
T {wire load} -605 220 0 0 0.2 0.2 {}
T {wire load} -605 520 0 0 0.2 0.2 {}
N -700 -660 -100 -660 {lab=IREF}
N -100 -660 200 -660 {lab=IREF}
N 200 -660 200 -630 {lab=IREF}
N 200 -600 280 -600 {lab=VDD}
N 160 -600 120 -600 {lab=pd_buf}
N 200 -570 200 -550 {lab=cascode_gate}
N 200 -550 200 -540 {lab=cascode_gate}
N 200 -550 100 -550 {lab=cascode_gate}
N 100 -550 60 -550 {lab=cascode_gate}
N 60 -550 60 -420 {lab=cascode_gate}
N 60 -420 160 -420 {lab=cascode_gate}
N 200 -550 500 -550 {lab=cascode_gate}
N 500 -550 1500 -550 {lab=cascode_gate}
N 1500 -550 1740 -550 {lab=cascode_gate}
N 1500 -550 1500 -420 {lab=cascode_gate}
N 1500 -420 1520 -420 {lab=cascode_gate}
N 1740 -550 1740 -420 {lab=cascode_gate}
N 1740 -420 1760 -420 {lab=cascode_gate}
N 200 -480 200 -460 {lab=NBUF}
N 200 -460 200 -450 {lab=NBUF}
N 200 -460 450 -460 {lab=NBUF}
N 450 -460 660 -460 {lab=NBUF}
N 660 -460 940 -460 {lab=NBUF}
N 940 -460 1080 -460 {lab=NBUF}
N 1080 -460 1300 -460 {lab=NBUF}
N 1300 -460 1360 -460 {lab=NBUF}
N 200 -420 280 -420 {lab=VSS}
N 200 -390 200 -350 {lab=ref_drain}
N 200 -350 200 -290 {lab=ref_drain}
N 200 -350 80 -350 {lab=ref_drain}
N 160 -260 120 -260 {lab=NBUF}
N 200 -260 280 -260 {lab=VSS}
N 200 -230 200 -180 {lab=ref_source}
N 200 -180 200 -130 {lab=ref_source}
N 200 -180 80 -180 {lab=ref_source}
N 160 -100 120 -100 {lab=pd_inv}
N 200 -100 200 -70 {lab=VSS}
N 200 -70 200 -20 {lab=VSS}
N -700 -20 200 -20 {lab=VSS}
N 200 -20 1560 -20 {lab=VSS}
N 1560 -20 1800 -20 {lab=VSS}
N 500 -570 500 -550 {lab=cascode_gate}
N 460 -600 440 -600 {lab=pd_buf}
N 450 -460 450 -430 {lab=NBUF}
N 410 -400 390 -400 {lab=pd_buf}
N 1080 -460 1080 -440 {lab=NBUF}
N 1080 -380 1080 -320 {lab=filtered_gate}
N 660 -460 660 -420 {lab=NBUF}
N 660 -360 660 -320 {lab=filtered_gate}
N 620 -390 600 -390 {lab=fast_buf}
N 660 -390 740 -390 {lab=VSS}
N 940 -460 940 -420 {lab=NBUF}
N 940 -390 940 -420 {lab=NBUF}
N 940 -360 940 -320 {lab=filtered_gate}
N 900 -390 880 -390 {lab=fast_inv}
N 760 -260 760 -230 {lab=VSS}
N 660 -320 760 -320 {lab=filtered_gate}
N 760 -320 940 -320 {lab=filtered_gate}
N 940 -320 1080 -320 {lab=filtered_gate}
N 1080 -320 1340 -320 {lab=filtered_gate}
N 1340 -320 1420 -320 {lab=filtered_gate}
N 1420 -320 1500 -320 {lab=filtered_gate}
N 1500 -320 1740 -320 {lab=filtered_gate}
N 1500 -320 1500 -260 {lab=filtered_gate}
N 1500 -260 1520 -260 {lab=filtered_gate}
N 1740 -320 1740 -260 {lab=filtered_gate}
N 1740 -260 1760 -260 {lab=filtered_gate}
N 1300 -290 1280 -290 {lab=pd_buf}
N 1560 -450 1560 -490 {lab=TAIL}
N 1800 -450 1800 -490 {lab=TAIL}
N 1560 -490 1800 -490 {lab=TAIL}
N 1800 -490 2000 -490 {lab=TAIL}
N 2000 -490 2080 -490 {lab=TAIL}
N 1560 -420 1640 -420 {lab=VSS}
N 1800 -420 1880 -420 {lab=VSS}
N 1560 -390 1560 -350 {lab=tail_drain}
N 1560 -350 1560 -290 {lab=tail_drain}
N 1800 -390 1800 -350 {lab=tail_drain}
N 1800 -350 1800 -290 {lab=tail_drain}
N 1560 -350 1800 -350 {lab=tail_drain}
N 1800 -350 2000 -350 {lab=tail_drain}
N 1560 -260 1640 -260 {lab=VSS}
N 1800 -260 1880 -260 {lab=VSS}
N 1560 -230 1560 -190 {lab=tail_source}
N 1560 -190 1560 -130 {lab=tail_source}
N 1800 -230 1800 -190 {lab=tail_source}
N 1800 -190 1800 -130 {lab=tail_source}
N 1560 -190 1800 -190 {lab=tail_source}
N 1800 -190 2000 -190 {lab=tail_source}
N 1520 -100 1500 -100 {lab=pd_inv}
N 1760 -100 1740 -100 {lab=pd_inv}
N 1560 -100 1560 -70 {lab=VSS}
N 1560 -70 1560 -20 {lab=VSS}
N 1800 -100 1800 -70 {lab=VSS}
N 1800 -70 1800 -20 {lab=VSS}
N -700 -620 -560 -620 {lab=VDD}
N -560 -620 -560 -590 {lab=VDD}
N -560 -560 -560 -590 {lab=VDD}
N -600 -560 -620 -560 {lab=pd_buf}
N -560 -530 -560 -510 {lab=divider_top}
N -560 -510 -560 -500 {lab=divider_top}
N -560 -510 -660 -510 {lab=divider_top}
N -560 -440 -560 -400 {lab=VMID}
N -560 -400 -340 -400 {lab=VMID}
N -340 -400 -240 -400 {lab=VMID}
N -240 -400 -80 -400 {lab=VMID}
N -80 -400 0 -400 {lab=VMID}
N -40 -370 -20 -370 {lab=pd_buf}
N -560 60 -480 60 {lab=VDD}
N -480 60 -200 60 {lab=VDD}
N -480 60 -480 90 {lab=VDD}
N -480 120 -480 90 {lab=VDD}
N -480 150 -480 170 {lab=pd_inv}
N -480 170 -480 190 {lab=pd_inv}
N -480 220 -480 250 {lab=VSS}
N -480 250 -480 280 {lab=VSS}
N -520 120 -540 120 {lab=PD}
N -540 120 -540 170 {lab=PD}
N -540 170 -540 220 {lab=PD}
N -540 220 -520 220 {lab=PD}
N -700 170 -620 170 {lab=PD}
N -620 170 -540 170 {lab=PD}
N -480 170 -380 170 {lab=pd_inv}
N -380 170 -260 170 {lab=pd_inv}
N -200 60 -200 90 {lab=VDD}
N -200 120 -200 90 {lab=VDD}
N -200 150 -200 170 {lab=pd_buf}
N -200 170 -200 190 {lab=pd_buf}
N -200 220 -200 250 {lab=VSS}
N -200 250 -200 280 {lab=VSS}
N -240 120 -260 120 {lab=pd_inv}
N -260 120 -260 170 {lab=pd_inv}
N -260 170 -260 220 {lab=pd_inv}
N -260 220 -240 220 {lab=pd_inv}
N -200 170 -100 170 {lab=pd_buf}
N -100 170 0 170 {lab=pd_buf}
N -560 280 -480 280 {lab=VSS}
N -480 280 -200 280 {lab=VSS}
N -560 360 -480 360 {lab=VDD}
N -480 360 -200 360 {lab=VDD}
N -480 360 -480 390 {lab=VDD}
N -480 420 -480 390 {lab=VDD}
N -480 450 -480 470 {lab=fast_inv}
N -480 470 -480 490 {lab=fast_inv}
N -480 520 -480 550 {lab=VSS}
N -480 550 -480 580 {lab=VSS}
N -520 420 -540 420 {lab=FAST}
N -540 420 -540 470 {lab=FAST}
N -540 470 -540 520 {lab=FAST}
N -540 520 -520 520 {lab=FAST}
N -700 470 -620 470 {lab=FAST}
N -620 470 -540 470 {lab=FAST}
N -480 470 -380 470 {lab=fast_inv}
N -380 470 -260 470 {lab=fast_inv}
N -200 360 -200 390 {lab=VDD}
N -200 420 -200 390 {lab=VDD}
N -200 450 -200 470 {lab=fast_buf}
N -200 470 -200 490 {lab=fast_buf}
N -200 520 -200 550 {lab=VSS}
N -200 550 -200 580 {lab=VSS}
N -240 420 -260 420 {lab=fast_inv}
N -260 420 -260 470 {lab=fast_inv}
N -260 470 -260 520 {lab=fast_inv}
N -260 520 -240 520 {lab=fast_inv}
N -200 470 -100 470 {lab=fast_buf}
N -100 470 0 470 {lab=fast_buf}
N -560 580 -480 580 {lab=VSS}
N -480 580 -200 580 {lab=VSS}
N 500 -600 500 -630 {lab=VSS}
N 450 -400 450 -370 {lab=VSS}
N 1340 -290 1340 -260 {lab=VSS}
N 1420 -260 1420 -230 {lab=VSS}
N -80 -370 -80 -340 {lab=VSS}
C {iopin.sym} -700 -620 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 -20 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 -660 0 0 {name=p3 lab=IREF}
C {ipin.sym} -700 170 0 0 {name=p4 lab=PD}
C {ipin.sym} -700 470 0 0 {name=p5 lab=FAST}
C {iopin.sym} 2080 -490 0 0 {name=p6 lab=TAIL}
C {opin.sym} 1360 -460 0 0 {name=p7 lab=NBUF}
C {opin.sym} 0 -400 0 0 {name=p8 lab=VMID}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 120 0 0 {name=MIP1 w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 220 0 0 {name=MIN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 120 0 0 {name=MIP2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 220 0 0 {name=MIN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 420 0 0 {name=MIP3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 520 0 0 {name=MIN3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 420 0 0 {name=MIP4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 520 0 0 {name=MIN4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -600 0 0 {name=MSW w=8u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/rppd.sym} 200 -510 0 0 {name=RB w=1e-6 l=11.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -420 0 0 {name=MCR w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 0 {name=MREF w=16u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=MFR w=24u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u}
C {sg13g2_pr/rhigh.sym} 1080 -410 0 0 {name=RF w=0.5e-6 l=91.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 760 -290 0 0 {name=CF model=cap_cmim w=46e-6 l=46e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -390 2 1 {name=MBN w=24u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -390 0 0 {name=MBP w=24u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.16p ad=4.56p ps=33.16u pd=28.56u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -420 0 0 {name=MCA w=180u l=0.13u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.8p ad=34.2p ps=218.8u pd=214.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -420 0 0 {name=MCB w=180u l=0.13u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.8p ad=34.2p ps=218.8u pd=214.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -260 0 0 {name=MTA w=240u l=0.5u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=45.6p ps=290.2u pd=285.6u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -260 0 0 {name=MTB w=240u l=0.5u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=45.6p ps=290.2u pd=285.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -100 0 0 {name=MFA w=360u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=72p ad=68.4p ps=396u pd=371.4u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -100 0 0 {name=MFB w=360u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=72p ad=68.4p ps=396u pd=371.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -600 2 1 {name=MPD1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -400 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -290 0 0 {name=MPD3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -370 0 1 {name=MPD4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -560 0 0 {name=MVH w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/rhigh.sym} -560 -470 0 0 {name=RVT w=0.5e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -560 -370 0 1 {name=RVB w=0.5e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -340 -370 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -600 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -600 0 0 {name=l2 sig_type=std_logic lab=pd_buf}
C {lab_wire.sym} 150 -550 0 0 {name=l3 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 280 -420 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 150 -350 0 0 {name=l5 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 120 -260 0 0 {name=l6 sig_type=std_logic lab=NBUF}
C {lab_pin.sym} 280 -260 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 150 -180 0 0 {name=l8 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 120 -100 0 0 {name=l9 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 500 -630 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -600 0 0 {name=l11 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 390 -400 0 0 {name=l12 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 450 -370 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -390 0 0 {name=l14 sig_type=std_logic lab=fast_buf}
C {lab_pin.sym} 740 -390 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -390 0 0 {name=l16 sig_type=std_logic lab=fast_inv}
C {lab_pin.sym} 760 -230 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 710 -320 0 0 {name=l18 sig_type=std_logic lab=filtered_gate}
C {lab_pin.sym} 1280 -290 0 0 {name=l19 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1340 -260 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -420 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -420 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1640 -260 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -260 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1680 -350 0 0 {name=l25 sig_type=std_logic lab=tail_drain}
C {lab_wire.sym} 1680 -190 0 0 {name=l26 sig_type=std_logic lab=tail_source}
C {lab_pin.sym} 1500 -100 0 0 {name=l27 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 1740 -100 0 0 {name=l28 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} -620 -560 0 0 {name=l29 sig_type=std_logic lab=pd_buf}
C {lab_wire.sym} -610 -510 0 0 {name=l30 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} -560 -340 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -340 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -370 2 0 {name=l33 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -80 -340 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -560 60 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -320 170 0 0 {name=l37 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 0 170 2 0 {name=l38 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -560 360 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 580 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -320 470 0 0 {name=l41 sig_type=std_logic lab=fast_inv}
C {lab_pin.sym} 0 470 2 0 {name=l42 sig_type=std_logic lab=fast_buf}
C {sg13g2_pr/cap_cpara.sym} 2000 -460 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1300 -430 0 0 {name=CW2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 1300 -400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1420 -290 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -520 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 100 -490 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 -630 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 -600 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -240 -370 0 0 {name=CW6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} -240 -340 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -320 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -290 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 -160 0 0 {name=CW8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -320 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 -290 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 80 -150 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 80 -120 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -660 -480 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -660 -450 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -380 200 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -380 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 200 0 0 {name=CW13 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} -100 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -380 500 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -380 530 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -100 530 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -620 200 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -620 230 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -620 500 0 0 {name=CW17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -620 530 0 0 {name=l59 sig_type=std_logic lab=VSS}
