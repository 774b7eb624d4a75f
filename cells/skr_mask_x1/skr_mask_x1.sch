v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -60 0 {lab=EN}
N 20 -30 60 -30 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 20 30 60 30 {lab=ENB}
N -20 200 -60 200 {lab=EN}
N 20 170 60 170 {lab=ENB}
N 20 200 60 200 {lab=VSS}
N 20 230 60 230 {lab=VSS}
N 260 0 220 0 {lab=D}
N 300 -30 340 -30 {lab=VDD}
N 300 0 340 0 {lab=VDD}
N 300 30 340 30 {lab=DX}
N 540 0 500 0 {lab=ENB}
N 580 -30 620 -30 {lab=DX}
N 580 0 620 0 {lab=VDD}
N 580 30 620 30 {lab=M}
N 260 200 220 200 {lab=EN}
N 300 170 340 170 {lab=M}
N 300 200 340 200 {lab=VSS}
N 300 230 340 230 {lab=DY}
N 540 200 500 200 {lab=D}
N 580 170 620 170 {lab=DY}
N 580 200 620 200 {lab=VSS}
N 580 230 620 230 {lab=VSS}
N 820 0 780 0 {lab=M}
N 860 -30 900 -30 {lab=VDD}
N 860 0 900 0 {lab=VDD}
N 860 30 900 30 {lab=Q}
N 820 200 780 200 {lab=M}
N 860 170 900 170 {lab=Q}
N 860 200 900 200 {lab=VSS}
N 860 230 900 230 {lab=VSS}
N 1100 0 1060 0 {lab=Q}
N 1140 -30 1180 -30 {lab=VDD}
N 1140 0 1180 0 {lab=VDD}
N 1140 30 1180 30 {lab=QN}
N 1100 200 1060 200 {lab=Q}
N 1140 170 1180 170 {lab=QN}
N 1140 200 1180 200 {lab=VSS}
N 1140 230 1180 230 {lab=VSS}
N 1380 200 1340 200 {lab=ENB}
N 1420 170 1460 170 {lab=M}
N 1420 200 1460 200 {lab=VSS}
N 1420 230 1460 230 {lab=QN}
N 1380 0 1340 0 {lab=EN}
N 1420 -30 1460 -30 {lab=QN}
N 1420 0 1460 0 {lab=VDD}
N 1420 30 1460 30 {lab=M}
C {opin.sym} -200 0 0 0 {name=p1 lab=Q}
C {opin.sym} -200 40 0 0 {name=p2 lab=QN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=D}
C {ipin.sym} -200 120 0 0 {name=p4 lab=EN}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEBP
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 200 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 60 170 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 60 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MEBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l12 sig_type=std_logic lab=DX}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MDP1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=DX}
C {lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MDP2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l17 sig_type=std_logic lab=EN}
C {lab_pin.sym} 340 170 0 1 {name=l18 sig_type=std_logic lab=M}
C {lab_pin.sym} 340 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 230 0 1 {name=l20 sig_type=std_logic lab=DY}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MDN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 170 0 1 {name=l22 sig_type=std_logic lab=DY}
C {lab_pin.sym} 620 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MDN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l25 sig_type=std_logic lab=M}
C {lab_pin.sym} 900 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 1 {name=l28 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MQP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 200 0 0 {name=l29 sig_type=std_logic lab=M}
C {lab_pin.sym} 900 170 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MQN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 30 0 1 {name=l36 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MNP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 200 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 170 0 1 {name=l38 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1180 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 200 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1460 170 0 1 {name=l42 sig_type=std_logic lab=M}
C {lab_pin.sym} 1460 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 230 0 1 {name=l44 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MFN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 0 0 0 {name=l45 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1460 -30 0 1 {name=l46 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1460 0 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 30 0 1 {name=l48 sig_type=std_logic lab=M}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MFP
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
