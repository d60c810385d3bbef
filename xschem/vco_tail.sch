v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode tail mirror with bias filter and power-down} -1300 -860 0 0 0.4 0.4 {}
T {divider header,
long L for PD leakage} -1090 -590 0 0 0.2 0.2 {}
T {10 kOhm, VMID settles
after a code step} -1030 -500 0 0 0.2 0.2 {}
T {matches RVT} -1290 -320 0 0 0.2 0.2 {}
T {1 pF takes the charge
of a code step} -990 -320 0 0 0.2 0.2 {}
T {PD clamp} -670 -320 0 0 0.2 0.2 {}
T {cascode bias: a replica of NBUF plus 0.3 V,
from a 100 uA copy of the reference} -560 -800 0 0 0.25 0.25 {}
T {turns the PMOS mirror
off in PD} -760 -690 0 0 0.2 0.2 {}
T {PMOS mirror diode, long L for low gm,
so little of its noise reaches
the cascode gate} -300 -700 0 0 0.2 0.2 {}
T {matches MPB1} -20 -690 0 0 0.2 0.2 {}
T {copy of MREF, 100 uA} -330 -215 0 0 0.2 0.2 {}
T {footer, matches MBS} -330 -55 0 0 0.2 0.2 {}
T {3 kOhm, 0.3 V
above the replica} -175 -525 0 0 0.2 0.2 {}
T {replica of MREF at
the same density} -30 -215 0 0 0.2 0.2 {}
T {footer, matches MRR} -30 -55 0 0 0.2 0.2 {}
T {opens IREF in PD,
NMOS half of the pass gate} 90 -780 0 0 0.2 0.2 {}
T {PMOS half, carries the current at slow_cold
where the NMOS has little drive} 590 -740 0 0 0.2 0.2 {}
T {cascode unit, gate on the unfiltered bias,
so the diode works from the first
nanoseconds of a wake-up} 210 -385 0 0 0.2 0.2 {}
T {reference unit, 100 uA} 210 -215 0 0 0.2 0.2 {}
T {footer unit, 1/30 of the tail footer} 210 -55 0 0 0.2 0.2 {}
T {PD clamp} 840 -665 0 0 0.2 0.2 {}
T {PD clamp} 660 -345 0 0 0.2 0.2 {}
T {bypass, width matched to MBP
to cancel the FAST kick, wide to
settle 12 pF before FAST falls} 680 -300 0 0 0.2 0.2 {}
T {bypass, own well at NBUF,
width matched to MBN} 1160 -300 0 0 0.2 0.2 {}
T {6.6 MOhm, corner near 2 kHz,
folded in the layout} 1295 -360 0 0 0.2 0.2 {}
T {PD holds the filtered node through
the bypass, which FAST closes} 860 -240 0 0 0.25 0.25 {}
T {eight 1.35 pF units as in the layout,
10.8 pF in all, MIM because thin-oxide
MOS would leak tens of nA through RF
at fast_hot} 1400 0 0 0 0.2 0.2 {}
T {cascode 30 units, Vov near 0.11 V} 2130 -610 0 0 0.2 0.2 {}
T {mirror 30 units, 3 mA} 2130 -215 0 0 0.2 0.2 {}
T {hv footer, cuts PD leakage, 30 units} 2130 -55 0 0 0.2 0.2 {}
T {filters the tail noise at
twice the carrier, sized
to load the tank little
at fast_cold} 2590 -440 0 0 0.2 0.2 {}
T {two halves for the layout} 2460 -100 0 0 0.2 0.2 {}
T {wide for a quiet footer gate,
long L for PD leakage} -500 0 0 0 0.2 0.2 {}
T {long L for PD leakage} -220 20 0 0 0.2 0.2 {}
T {inverter} -470 255 0 0 0.2 0.2 {}
T {inverter} -190 255 0 0 0.2 0.2 {}
T {long L for PD leakage} -500 320 0 0 0.2 0.2 {}
T {long L for PD leakage} -220 320 0 0 0.2 0.2 {}
T {inverter} -470 555 0 0 0.2 0.2 {}
T {inverter} -190 555 0 0 0.2 0.2 {}
T {cascode gate filter and its bypass} 800 -930 0 0 0.25 0.25 {}
T {closed while
FAST is high} 820 -720 0 0 0.2 0.2 {}
T {6.6 MOhm, folded in the layout,
the gate draws only leakage,
so the offset stays small} 1270 -815 0 0 0.2 0.2 {}
T {1 kOhm, without it the capacitor holds
the cascode gate still at twice the
carrier and K_I rises from 172 to
199 MHz/mA at typ} 1740 -715 0 0 0.2 0.2 {}
T {hv MOS capacitors, thick oxide for low gate leakage,
about 3.8 fF/um2 at 0.8 V, 2.3 pF in all} 1800 -930 0 0 0.2 0.2 {}
T {fast charge, enabled while FAST is high and PD is low} 200 100 0 0 0.25 0.25 {}
T {PD side of the enable,
long L for PD leakage} 460 225 0 0 0.2 0.2 {}
T {FAST side of the enable} 460 345 0 0 0.2 0.2 {}
T {charger of the filtered node,
about 0.5 mA at the start} 560 540 0 0 0.2 0.2 {}
T {charger of the cascode
gate capacitor} 960 540 0 0 0.2 0.2 {}
T {33 kOhm detector load, low
for the loop's phase margin} 1230 410 0 0 0.2 0.2 {}
T {detector, trips below the diode voltage
because it runs at about half
the mirror density; 3x wider with RD/3} 1240 610 0 0 0.2 0.2 {}
T {PD clamp, keeps the detector
from floating at sf hot} 1480 610 0 0 0.2 0.2 {}
T {10 kOhm, holds the charger gates
at VDD when the detector trips;
low for the loop's phase margin} 1720 110 0 0 0.2 0.2 {}
T {inverts the detector} 1720 400 0 0 0.2 0.2 {}
N -1300 -620 -1160 -620 {lab=VDD}
N -1160 -620 -1160 -590 {lab=VDD}
N -1160 -560 -1160 -590 {lab=VDD}
N -1200 -560 -1220 -560 {lab=pd_buf}
N -1160 -530 -1160 -515 {lab=divider_top}
N -1160 -515 -1160 -500 {lab=divider_top}
N -1160 -440 -1160 -400 {lab=VMID}
N -1160 -400 -940 -400 {lab=VMID}
N -940 -400 -680 -400 {lab=VMID}
N -680 -400 -600 -400 {lab=VMID}
N -640 -370 -620 -370 {lab=pd_buf}
N -680 -370 -680 -340 {lab=VSS}
N -720 -630 -660 -630 {lab=VDD}
N -660 -630 -340 -630 {lab=VDD}
N -340 -630 -40 -630 {lab=VDD}
N -660 -600 -660 -630 {lab=VDD}
N -340 -600 -340 -630 {lab=VDD}
N -40 -600 -40 -630 {lab=VDD}
N -620 -600 -580 -600 {lab=pd_inv}
N -300 -600 -190 -600 {lab=bias_sink}
N -190 -600 -80 -600 {lab=bias_sink}
N -190 -600 -190 -540 {lab=bias_sink}
N -190 -540 -340 -540 {lab=bias_sink}
N -660 -570 -660 -540 {lab=bias_sink}
N -660 -540 -340 -540 {lab=bias_sink}
N -340 -570 -340 -540 {lab=bias_sink}
N -340 -540 -340 -290 {lab=bias_sink}
N -380 -260 -420 -260 {lab=NBUF}
N -340 -260 -300 -260 {lab=VSS}
N -340 -230 -340 -180 {lab=bias_foot}
N -340 -180 -340 -130 {lab=bias_foot}
N -380 -100 -420 -100 {lab=pd_inv}
N -340 -100 -340 -70 {lab=VSS}
N -340 -70 -340 -20 {lab=VSS}
N -40 -570 -40 -540 {lab=cascode_raw}
N -40 -540 -40 -510 {lab=cascode_raw}
N -40 -540 60 -540 {lab=cascode_raw}
N 60 -540 60 -420 {lab=cascode_raw}
N 60 -420 160 -420 {lab=cascode_raw}
N -40 -450 -40 -350 {lab=replica_gate}
N -40 -350 -40 -290 {lab=replica_gate}
N -80 -260 -120 -260 {lab=replica_gate}
N -120 -260 -120 -350 {lab=replica_gate}
N -120 -350 -40 -350 {lab=replica_gate}
N -40 -260 0 -260 {lab=VSS}
N -40 -230 -40 -180 {lab=replica_source}
N -40 -180 -40 -130 {lab=replica_source}
N -80 -100 -120 -100 {lab=pd_inv}
N -40 -100 -40 -70 {lab=VSS}
N -40 -70 -40 -20 {lab=VSS}
N -700 -720 300 -720 {lab=IREF}
N 300 -720 300 -680 {lab=IREF}
N 200 -680 300 -680 {lab=IREF}
N 300 -680 580 -680 {lab=IREF}
N 160 -650 120 -650 {lab=pd_inv}
N 200 -650 280 -650 {lab=VSS}
N 540 -650 500 -650 {lab=pd_buf}
N 580 -650 660 -650 {lab=VDD}
N 200 -620 580 -620 {lab=NBUF}
N 200 -620 200 -460 {lab=NBUF}
N 200 -460 200 -450 {lab=NBUF}
N 200 -460 650 -460 {lab=NBUF}
N 200 -420 280 -420 {lab=VSS}
N 200 -390 200 -340 {lab=ref_drain}
N 200 -340 200 -290 {lab=ref_drain}
N 160 -260 130 -260 {lab=NBUF}
N 200 -260 280 -260 {lab=VSS}
N 200 -230 200 -180 {lab=ref_source}
N 200 -180 200 -130 {lab=ref_source}
N 160 -100 120 -100 {lab=pd_inv}
N 200 -100 200 -70 {lab=VSS}
N 200 -70 200 -20 {lab=VSS}
N -700 -20 -340 -20 {lab=VSS}
N -340 -20 -40 -20 {lab=VSS}
N -40 -20 200 -20 {lab=VSS}
N 200 -20 2120 -20 {lab=VSS}
N 2120 -20 2360 -20 {lab=VSS}
N 680 -550 820 -550 {lab=cascode_gate}
N 820 -550 1300 -550 {lab=cascode_gate}
N 1300 -550 2060 -550 {lab=cascode_gate}
N 820 -570 820 -550 {lab=cascode_gate}
N 780 -600 760 -600 {lab=pd_buf}
N 820 -600 820 -630 {lab=VSS}
N 650 -460 650 -430 {lab=NBUF}
N 610 -400 590 -400 {lab=pd_buf}
N 650 -400 650 -370 {lab=VSS}
N 650 -460 860 -460 {lab=NBUF}
N 860 -460 1140 -460 {lab=NBUF}
N 1140 -460 1280 -460 {lab=NBUF}
N 1280 -460 1560 -460 {lab=NBUF}
N 860 -460 860 -420 {lab=NBUF}
N 860 -360 860 -320 {lab=filtered_gate}
N 820 -390 800 -390 {lab=fast_buf}
N 860 -390 940 -390 {lab=VSS}
N 1140 -460 1140 -420 {lab=NBUF}
N 1140 -390 1140 -420 {lab=NBUF}
N 1140 -360 1140 -320 {lab=filtered_gate}
N 1100 -390 1080 -390 {lab=fast_inv}
N 1280 -460 1280 -440 {lab=NBUF}
N 1280 -380 1280 -320 {lab=filtered_gate}
N 860 -320 1140 -320 {lab=filtered_gate}
N 1140 -320 1280 -320 {lab=filtered_gate}
N 1280 -320 1330 -320 {lab=filtered_gate}
N 1330 -320 1380 -320 {lab=filtered_gate}
N 1380 -320 1550 -320 {lab=filtered_gate}
N 1380 -260 1380 -230 {lab=VSS}
N 1550 -320 1720 -320 {lab=filtered_gate}
N 1550 -260 1550 -230 {lab=VSS}
N 1720 -320 1890 -320 {lab=filtered_gate}
N 1720 -260 1720 -230 {lab=VSS}
N 1890 -320 2060 -320 {lab=filtered_gate}
N 1890 -260 1890 -230 {lab=VSS}
N 2120 -420 2200 -420 {lab=VSS}
N 2120 -260 2200 -260 {lab=VSS}
N 2120 -390 2120 -350 {lab=tail_drain}
N 2120 -350 2120 -290 {lab=tail_drain}
N 2120 -230 2120 -190 {lab=tail_source}
N 2120 -190 2120 -130 {lab=tail_source}
N 2080 -100 2060 -100 {lab=pd_inv}
N 2120 -100 2120 -70 {lab=VSS}
N 2120 -70 2120 -20 {lab=VSS}
N 2120 -450 2120 -490 {lab=TAIL}
N 2360 -420 2440 -420 {lab=VSS}
N 2360 -260 2440 -260 {lab=VSS}
N 2360 -390 2360 -350 {lab=tail_drain}
N 2360 -350 2360 -290 {lab=tail_drain}
N 2360 -230 2360 -190 {lab=tail_source}
N 2360 -190 2360 -130 {lab=tail_source}
N 2320 -100 2300 -100 {lab=pd_inv}
N 2360 -100 2360 -70 {lab=VSS}
N 2360 -70 2360 -20 {lab=VSS}
N 2360 -450 2360 -490 {lab=TAIL}
N 2060 -550 2300 -550 {lab=cascode_gate}
N 2060 -550 2060 -420 {lab=cascode_gate}
N 2060 -420 2080 -420 {lab=cascode_gate}
N 2300 -550 2300 -420 {lab=cascode_gate}
N 2300 -420 2320 -420 {lab=cascode_gate}
N 2060 -320 2300 -320 {lab=filtered_gate}
N 2060 -320 2060 -260 {lab=filtered_gate}
N 2060 -260 2080 -260 {lab=filtered_gate}
N 2300 -320 2300 -260 {lab=filtered_gate}
N 2300 -260 2320 -260 {lab=filtered_gate}
N 2120 -490 2360 -490 {lab=TAIL}
N 2360 -490 2560 -490 {lab=TAIL}
N 2560 -490 2640 -490 {lab=TAIL}
N 2120 -350 2360 -350 {lab=tail_drain}
N 2120 -190 2360 -190 {lab=tail_source}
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
N -700 170 -540 170 {lab=PD}
N -480 170 -260 170 {lab=pd_inv}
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
N -200 170 0 170 {lab=pd_buf}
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
N -700 470 -540 470 {lab=FAST}
N -480 470 -260 470 {lab=fast_inv}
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
N -200 470 0 470 {lab=fast_buf}
N -560 580 -480 580 {lab=VSS}
N -480 580 -200 580 {lab=VSS}
N 800 -830 960 -830 {lab=cascode_raw}
N 960 -830 1160 -830 {lab=cascode_raw}
N 960 -830 960 -800 {lab=cascode_raw}
N 1160 -830 1160 -800 {lab=cascode_raw}
N 920 -770 880 -770 {lab=fast_inv}
N 960 -770 1040 -770 {lab=VDD}
N 960 -740 960 -700 {lab=cascode_gate}
N 1160 -740 1160 -700 {lab=cascode_gate}
N 960 -700 1160 -700 {lab=cascode_gate}
N 1160 -700 1300 -700 {lab=cascode_gate}
N 1300 -700 1720 -700 {lab=cascode_gate}
N 1300 -700 1300 -550 {lab=cascode_gate}
N 1720 -740 1720 -700 {lab=cascode_gate}
N 1720 -800 1720 -860 {lab=cascode_cap}
N 1720 -860 1820 -860 {lab=cascode_cap}
N 1790 -820 1820 -820 {lab=VSS}
N 1820 -820 1850 -820 {lab=VSS}
N 1850 -820 1890 -820 {lab=VSS}
N 1820 -860 1920 -860 {lab=cascode_cap}
N 1890 -820 1920 -820 {lab=VSS}
N 1920 -820 1950 -820 {lab=VSS}
N 1950 -820 1990 -820 {lab=VSS}
N 1920 -860 2020 -860 {lab=cascode_cap}
N 1990 -820 2020 -820 {lab=VSS}
N 2020 -820 2050 -820 {lab=VSS}
N 2050 -820 2090 -820 {lab=VSS}
N 2020 -860 2120 -860 {lab=cascode_cap}
N 2090 -820 2120 -820 {lab=VSS}
N 2120 -820 2150 -820 {lab=VSS}
N 2150 -820 2190 -820 {lab=VSS}
N 2120 -860 2220 -860 {lab=cascode_cap}
N 2190 -820 2220 -820 {lab=VSS}
N 2220 -820 2250 -820 {lab=VSS}
N 2250 -820 2290 -820 {lab=VSS}
N 2220 -860 2320 -860 {lab=cascode_cap}
N 2290 -820 2320 -820 {lab=VSS}
N 2320 -820 2350 -820 {lab=VSS}
N 1330 -320 1330 -160 {lab=filtered_gate}
N 1330 -160 1380 -160 {lab=filtered_gate}
N 1380 -100 1380 -70 {lab=VSS}
N 1380 -160 1550 -160 {lab=filtered_gate}
N 1550 -100 1550 -70 {lab=VSS}
N 1550 -160 1720 -160 {lab=filtered_gate}
N 1720 -100 1720 -70 {lab=VSS}
N 1720 -160 1890 -160 {lab=filtered_gate}
N 1890 -100 1890 -70 {lab=VSS}
N 200 180 320 180 {lab=VDD}
N 320 180 1700 180 {lab=VDD}
N 320 180 320 210 {lab=VDD}
N 320 240 320 210 {lab=VDD}
N 280 240 240 240 {lab=pd_buf}
N 320 270 320 300 {lab=boost_mid}
N 280 330 240 330 {lab=fast_inv}
N 320 330 400 330 {lab=VDD}
N 320 360 320 400 {lab=boost_supply}
N 320 400 640 400 {lab=boost_supply}
N 640 400 1040 400 {lab=boost_supply}
N 1040 400 1340 400 {lab=boost_supply}
N 640 400 640 410 {lab=boost_supply}
N 600 440 560 440 {lab=charge_gate}
N 640 440 720 440 {lab=VDD}
N 640 470 640 500 {lab=filtered_gate}
N 1040 400 1040 410 {lab=boost_supply}
N 1000 440 960 440 {lab=charge_gate}
N 1040 440 1120 440 {lab=VDD}
N 1040 470 1040 500 {lab=cascode_cap}
N 1340 460 1340 490 {lab=detect}
N 1300 520 1260 520 {lab=filtered_gate}
N 1340 520 1420 520 {lab=VSS}
N 1340 550 1340 580 {lab=VSS}
N 1560 470 1560 490 {lab=detect}
N 1560 520 1620 520 {lab=VSS}
N 1560 550 1560 580 {lab=VSS}
N 1700 240 1700 300 {lab=charge_gate}
N 1660 330 1620 330 {lab=detect}
N 1700 330 1780 330 {lab=VSS}
N 1700 360 1700 390 {lab=VSS}
C {iopin.sym} -1300 -620 0 1 {name=p1 lab=VDD}
C {iopin.sym} -700 -20 0 1 {name=p2 lab=VSS}
C {ipin.sym} -700 -720 0 0 {name=p3 lab=IREF}
C {ipin.sym} -700 170 0 0 {name=p4 lab=PD}
C {ipin.sym} -700 470 0 0 {name=p5 lab=FAST}
C {iopin.sym} 2640 -490 0 0 {name=p6 lab=TAIL}
C {opin.sym} 1560 -460 0 0 {name=p7 lab=NBUF}
C {opin.sym} -600 -400 0 0 {name=p8 lab=VMID}
C {sg13g2_pr/sg13_lv_pmos.sym} -1180 -560 0 0 {name=MVH w=8u l=0.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/rhigh.sym} -1160 -470 0 0 {name=RVT w=0.5e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -1160 -370 0 1 {name=RVB w=0.5e-6 l=3.2e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -940 -370 0 0 {name=CV model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -370 0 1 {name=MPD4 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -1220 -560 0 0 {name=l1 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -1160 -515 0 0 {name=l2 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} -620 -370 2 0 {name=l3 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -680 -340 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1160 -340 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -940 -340 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -600 0 1 {name=MPU w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -600 0 1 {name=MPB1 w=40u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=56.8u pd=47.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -600 0 0 {name=MPB2 w=40u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=56.8u pd=47.6u}
C {lab_pin.sym} -720 -630 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -600 2 0 {name=l8 sig_type=std_logic lab=pd_inv}
C {lab_wire.sym} -600 -540 0 0 {name=l9 sig_type=std_logic lab=bias_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -260 0 0 {name=MBS w=16u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.52p ad=3.52p ps=23.6u pd=23.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -100 0 0 {name=MFS w=24u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.28p ad=5.28p ps=33.2u pd=33.2u}
C {lab_pin.sym} -420 -260 0 0 {name=l10 sig_type=std_logic lab=NBUF}
C {lab_pin.sym} -300 -260 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -340 -180 0 0 {name=l12 sig_type=std_logic lab=bias_foot}
C {lab_pin.sym} -420 -100 0 0 {name=l13 sig_type=std_logic lab=pd_inv}
C {sg13g2_pr/rppd.sym} -40 -480 0 0 {name=RB w=0.5e-6 l=5.77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -260 0 0 {name=MRR w=16u l=0.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.52p ad=3.52p ps=23.6u pd=23.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -100 0 0 {name=MFC w=24u l=0.45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.28p ad=5.28p ps=33.2u pd=33.2u}
C {lab_wire.sym} -30 -540 0 0 {name=l14 sig_type=std_logic lab=cascode_raw}
C {lab_wire.sym} -115 -350 0 0 {name=l15 sig_type=std_logic lab=replica_gate}
C {lab_pin.sym} 0 -260 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -180 0 0 {name=l17 sig_type=std_logic lab=replica_source}
C {lab_pin.sym} -120 -100 0 0 {name=l18 sig_type=std_logic lab=pd_inv}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -650 0 0 {name=MSWN w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.12p ad=1.52p ps=14.12u pd=9.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -650 0 0 {name=MSWP w=16u l=0.13u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -420 0 0 {name=MCR w=12u l=0.13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -260 0 0 {name=MREF w=16u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -100 0 0 {name=MFR w=24u l=0.45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=4.56p ps=49.36u pd=24.76u}
C {lab_pin.sym} 120 -650 0 0 {name=l19 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 280 -650 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -650 0 0 {name=l21 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 660 -650 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -420 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -340 0 0 {name=l24 sig_type=std_logic lab=ref_drain}
C {lab_pin.sym} 130 -260 0 0 {name=l25 sig_type=std_logic lab=NBUF}
C {lab_pin.sym} 280 -260 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -180 0 0 {name=l27 sig_type=std_logic lab=ref_source}
C {lab_pin.sym} 120 -100 0 0 {name=l28 sig_type=std_logic lab=pd_inv}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 2 1 {name=MPD1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -400 0 0 {name=MPD2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 680 -550 0 0 {name=l29 sig_type=std_logic lab=cascode_gate}
C {lab_pin.sym} 760 -600 0 0 {name=l30 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 820 -630 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -400 0 0 {name=l32 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 650 -370 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -390 2 1 {name=MBN w=96u l=0.13u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=132.6u pd=114.2u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -390 0 0 {name=MBP w=96u l=0.13u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.64p ad=18.24p ps=132.6u pd=114.2u}
C {sg13g2_pr/rhigh.sym} 1280 -410 0 0 {name=RF w=0.5e-6 l=2190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -390 0 0 {name=l34 sig_type=std_logic lab=fast_buf}
C {lab_pin.sym} 940 -390 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 -390 0 0 {name=l36 sig_type=std_logic lab=fast_inv}
C {lab_wire.sym} 930 -320 0 0 {name=l37 sig_type=std_logic lab=filtered_gate}
C {sg13g2_pr/cap_cmim.sym} 1380 -290 0 0 {name=CF1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1550 -290 0 0 {name=CF2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1720 -290 0 0 {name=CF3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1890 -290 0 0 {name=CF4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1890 -230 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -420 0 0 {name=MCA w=180u l=0.13u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.8p ad=34.2p ps=218.8u pd=214.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -260 0 0 {name=MTA w=240u l=0.5u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=45.6p ps=290.2u pd=285.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -100 0 0 {name=MFA w=360u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=72p ad=68.4p ps=396u pd=371.4u}
C {lab_pin.sym} 2200 -420 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 -260 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -100 0 0 {name=l44 sig_type=std_logic lab=pd_inv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -420 0 0 {name=MCB w=180u l=0.13u ng=90 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.8p ad=34.2p ps=218.8u pd=214.2u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -260 0 0 {name=MTB w=240u l=0.5u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=46.2p ad=45.6p ps=290.2u pd=285.6u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 -100 0 0 {name=MFB w=360u l=0.45u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=72p ad=68.4p ps=396u pd=371.4u}
C {lab_pin.sym} 2440 -420 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2440 -260 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2300 -100 0 0 {name=l47 sig_type=std_logic lab=pd_inv}
C {lab_wire.sym} 2200 -350 0 0 {name=l48 sig_type=std_logic lab=tail_drain}
C {lab_wire.sym} 2200 -190 0 0 {name=l49 sig_type=std_logic lab=tail_source}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 120 0 0 {name=MIP1 w=16u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=37.44u pd=19.04u}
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
C {lab_pin.sym} -560 60 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 280 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -320 170 0 0 {name=l52 sig_type=std_logic lab=pd_inv}
C {lab_pin.sym} 0 170 2 0 {name=l53 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} -560 360 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -560 580 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -320 470 0 0 {name=l56 sig_type=std_logic lab=fast_inv}
C {lab_pin.sym} 0 470 2 0 {name=l57 sig_type=std_logic lab=fast_buf}
C {lab_pin.sym} 800 -830 0 0 {name=l58 sig_type=std_logic lab=cascode_raw}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -770 0 0 {name=MBC w=4u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 880 -770 0 0 {name=l59 sig_type=std_logic lab=fast_inv}
C {lab_pin.sym} 1040 -770 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rhigh.sym} 1160 -770 0 0 {name=RC w=0.5e-6 l=2190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1500 -700 0 0 {name=l61 sig_type=std_logic lab=cascode_gate}
C {sg13g2_pr/rppd.sym} 1720 -770 0 0 {name=RI w=1e-6 l=3.85e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 -840 1 0 {name=CCH1 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -840 1 0 {name=CCH2 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -840 1 0 {name=CCH3 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -840 1 0 {name=CCH4 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -840 1 0 {name=CCH5 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -840 1 0 {name=CCH6 w=10u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 2350 -820 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1770 -860 0 0 {name=l63 sig_type=std_logic lab=cascode_cap}
C {sg13g2_pr/cap_cmim.sym} 1380 -130 0 0 {name=CF5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -70 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1550 -130 0 0 {name=CF6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1550 -70 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1720 -130 0 0 {name=CF7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1890 -130 0 0 {name=CF8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1890 -70 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 180 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MEP w=20u l=0.5u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 240 240 0 0 {name=l69 sig_type=std_logic lab=pd_buf}
C {lab_wire.sym} 320 285 0 0 {name=l70 sig_type=std_logic lab=boost_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 330 0 0 {name=MEF w=20u l=0.13u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.4p ad=3.8p ps=28.4u pd=23.8u}
C {lab_pin.sym} 240 330 0 0 {name=l71 sig_type=std_logic lab=fast_inv}
C {lab_pin.sym} 400 330 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 450 400 0 0 {name=l73 sig_type=std_logic lab=boost_supply}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 440 0 0 {name=MCH w=10u l=0.5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.9p ad=2.9p ps=22u pd=22u}
C {lab_pin.sym} 560 440 0 0 {name=l74 sig_type=std_logic lab=charge_gate}
C {lab_pin.sym} 720 440 2 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 500 0 0 {name=l76 sig_type=std_logic lab=filtered_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 440 0 0 {name=MCC w=2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 960 440 0 0 {name=l77 sig_type=std_logic lab=charge_gate}
C {lab_pin.sym} 1120 440 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 500 0 0 {name=l79 sig_type=std_logic lab=cascode_cap}
C {sg13g2_pr/rppd.sym} 1340 430 0 0 {name=RD w=0.5e-6 l=64e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1340 475 0 0 {name=l80 sig_type=std_logic lab=detect}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 520 0 0 {name=MDT w=12u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.88p ad=2.88p ps=17.44u pd=17.44u}
C {lab_pin.sym} 1260 520 0 0 {name=l81 sig_type=std_logic lab=filtered_gate}
C {lab_pin.sym} 1420 520 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1340 580 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1700 210 0 0 {name=RG w=0.5e-6 l=19.2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1700 270 0 0 {name=l84 sig_type=std_logic lab=charge_gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 330 0 0 {name=MIV w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 330 0 0 {name=l85 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1780 330 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 390 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=MPD5 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1560 470 0 0 {name=l88 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1520 520 0 0 {name=l89 sig_type=std_logic lab=pd_buf}
C {lab_pin.sym} 1620 520 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 580 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2560 -460 0 0 {name=CT model=cap_cmim w=21e-6 l=21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -430 0 0 {name=l92 sig_type=std_logic lab=VSS}
