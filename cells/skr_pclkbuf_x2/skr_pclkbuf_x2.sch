v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 200 -60 200 {lab=A}
N 20 170 60 170 {lab=Y1}
N 20 200 60 200 {lab=VSS}
N 20 230 60 230 {lab=VSS}
N -20 0 -60 0 {lab=A}
N 20 -30 60 -30 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 20 30 60 30 {lab=Y1}
N 260 200 220 200 {lab=Y1}
N 300 170 340 170 {lab=X}
N 300 200 340 200 {lab=VSS}
N 300 230 340 230 {lab=VSS}
N 260 0 220 0 {lab=Y1}
N 300 -30 340 -30 {lab=VDD}
N 300 0 340 0 {lab=VDD}
N 300 30 340 30 {lab=X}
C {opin.sym} -200 0 0 0 {name=p1 lab=X}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {lab_pin.sym} -60 200 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 170 0 1 {name=l2 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 60 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 60 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 1 {name=l8 sig_type=std_logic lab=Y1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.84u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l9 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 340 170 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 200 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 230 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MN2
l=0.13u
w=1.16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 340 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l16 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MP2
l=0.13u
w=2.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
