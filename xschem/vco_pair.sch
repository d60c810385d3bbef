v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled NMOS pair} -320 -260 0 0 0.4 0.4 {}
T {144u keeps gm - gds margin at slow_hot,
its gate C sets the top of the band} -340 70 0 0 0.2 0.2 {}
T {matches M1} 140 70 0 0 0.2 0.2 {}
N -320 -140 -220 -140 {lab=TP}
N -220 -140 -120 -140 {lab=TP}
N -120 -140 -120 -80 {lab=TP}
N -120 -80 -120 -30 {lab=TP}
N 120 -140 220 -140 {lab=TN}
N 220 -140 320 -140 {lab=TN}
N 120 -140 120 -80 {lab=TN}
N 120 -80 120 -30 {lab=TN}
N -80 0 -40 0 {lab=TN}
N -40 0 40 -80 {lab=TN}
N 40 -80 120 -80 {lab=TN}
N 80 0 40 0 {lab=TP}
N 40 0 -40 -80 {lab=TP}
N -40 -80 -120 -80 {lab=TP}
N -120 30 -120 60 {lab=TAIL}
N 120 30 120 60 {lab=TAIL}
N -120 60 0 60 {lab=TAIL}
N 0 60 120 60 {lab=TAIL}
N 0 60 0 120 {lab=TAIL}
N 0 120 220 120 {lab=TAIL}
N 220 120 320 120 {lab=TAIL}
N 220 220 320 220 {lab=VSS}
N -120 0 -200 0 {lab=VSS}
N 120 0 200 0 {lab=VSS}
C {iopin.sym} -320 -140 0 1 {name=p1 lab=TP}
C {iopin.sym} 320 -140 0 0 {name=p2 lab=TN}
C {iopin.sym} 320 120 0 0 {name=p3 lab=TAIL}
C {iopin.sym} 320 220 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 1 {name=M1 w=144u l=0.13u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.96p ad=27.36p ps=175.96u pd=171.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M2 w=144u l=0.13u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=27.96p ad=27.36p ps=175.96u pd=171.36u}
C {lab_pin.sym} -200 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l3 sig_type=std_logic lab=VSS}
