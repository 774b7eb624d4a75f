v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -60 0 {lab=CLK}
N 20 -30 60 -30 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 20 30 60 30 {lab=D}
N 260 0 220 0 {lab=X}
N 300 -30 340 -30 {lab=VDD}
N 300 0 340 0 {lab=VDD}
N 300 30 340 30 {lab=D}
N 540 0 500 0 {lab=X}
N 580 -30 620 -30 {lab=KN}
N 580 0 620 0 {lab=VDD}
N 580 30 620 30 {lab=D}
N 820 0 780 0 {lab=CB}
N 860 -30 900 -30 {lab=VDD}
N 860 0 900 0 {lab=VDD}
N 860 30 900 30 {lab=KN}
N 1100 0 1060 0 {lab=CLK}
N 1140 -30 1180 -30 {lab=VDD}
N 1140 0 1180 0 {lab=VDD}
N 1140 30 1180 30 {lab=CB}
N -20 200 -60 200 {lab=CLK}
N 20 170 60 170 {lab=CB}
N 20 200 60 200 {lab=VSS}
N 20 230 60 230 {lab=VSS}
N 1380 0 1340 0 {lab=D}
N 1420 -30 1460 -30 {lab=VDD}
N 1420 0 1460 0 {lab=VDD}
N 1420 30 1460 30 {lab=X}
N 260 200 220 200 {lab=D}
N 300 170 340 170 {lab=X}
N 300 200 340 200 {lab=VSS}
N 300 230 340 230 {lab=VSS}
N 540 200 500 200 {lab=A0}
N 580 170 620 170 {lab=D}
N 580 200 620 200 {lab=VSS}
N 580 230 620 230 {lab=VSS}
N 820 200 780 200 {lab=A1}
N 860 170 900 170 {lab=D}
N 860 200 900 200 {lab=VSS}
N 860 230 900 230 {lab=VSS}
N 1100 200 1060 200 {lab=A2}
N 1140 170 1180 170 {lab=D}
N 1140 200 1180 200 {lab=VSS}
N 1140 230 1180 230 {lab=VSS}
N 1380 200 1340 200 {lab=A3}
N 1420 170 1460 170 {lab=D}
N 1420 200 1460 200 {lab=VSS}
N 1420 230 1460 230 {lab=VSS}
N -20 400 -60 400 {lab=A4}
N 20 370 60 370 {lab=D}
N 20 400 60 400 {lab=VSS}
N 20 430 60 430 {lab=VSS}
N 260 400 220 400 {lab=A5}
N 300 370 340 370 {lab=D}
N 300 400 340 400 {lab=VSS}
N 300 430 340 430 {lab=VSS}
N 540 400 500 400 {lab=A6}
N 580 370 620 370 {lab=D}
N 580 400 620 400 {lab=VSS}
N 580 430 620 430 {lab=VSS}
N 820 400 780 400 {lab=A7}
N 860 370 900 370 {lab=D}
N 860 400 900 400 {lab=VSS}
N 860 430 900 430 {lab=VSS}
C {opin.sym} -200 0 0 0 {name=p1 lab=X}
C {ipin.sym} -200 40 0 0 {name=p2 lab=A0}
C {ipin.sym} -200 80 0 0 {name=p3 lab=A1}
C {ipin.sym} -200 120 0 0 {name=p4 lab=A2}
C {ipin.sym} -200 160 0 0 {name=p5 lab=A3}
C {ipin.sym} -200 200 0 0 {name=p6 lab=A4}
C {ipin.sym} -200 240 0 0 {name=p7 lab=A5}
C {ipin.sym} -200 280 0 0 {name=p8 lab=A6}
C {ipin.sym} -200 320 0 0 {name=p9 lab=A7}
C {ipin.sym} -200 360 0 0 {name=p10 lab=CLK}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -200 440 0 0 {name=p12 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l8 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MKS
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=KN}
C {lab_pin.sym} 620 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MKL2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l13 sig_type=std_logic lab=CB}
C {lab_pin.sym} 900 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 1 {name=l16 sig_type=std_logic lab=KN}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MKL1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l17 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1180 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 30 0 1 {name=l20 sig_type=std_logic lab=CB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MDP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 200 0 0 {name=l21 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 170 0 1 {name=l22 sig_type=std_logic lab=CB}
C {lab_pin.sym} 60 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MDN
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 0 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 1460 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 30 0 1 {name=l28 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MINVP
l=0.13u
w=1.76u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 170 0 1 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 340 200 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MINVN
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 200 0 0 {name=l33 sig_type=std_logic lab=A0}
C {lab_pin.sym} 620 170 0 1 {name=l34 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 200 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MIN0
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 200 0 0 {name=l37 sig_type=std_logic lab=A1}
C {lab_pin.sym} 900 170 0 1 {name=l38 sig_type=std_logic lab=D}
C {lab_pin.sym} 900 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MIN1
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 200 0 0 {name=l41 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1180 170 0 1 {name=l42 sig_type=std_logic lab=D}
C {lab_pin.sym} 1180 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 230 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MIN2
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 200 0 0 {name=l45 sig_type=std_logic lab=A3}
C {lab_pin.sym} 1460 170 0 1 {name=l46 sig_type=std_logic lab=D}
C {lab_pin.sym} 1460 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MIN3
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 400 0 0 {name=l49 sig_type=std_logic lab=A4}
C {lab_pin.sym} 60 370 0 1 {name=l50 sig_type=std_logic lab=D}
C {lab_pin.sym} 60 400 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 430 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MIN4
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l53 sig_type=std_logic lab=A5}
C {lab_pin.sym} 340 370 0 1 {name=l54 sig_type=std_logic lab=D}
C {lab_pin.sym} 340 400 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=MIN5
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 400 0 0 {name=l57 sig_type=std_logic lab=A6}
C {lab_pin.sym} 620 370 0 1 {name=l58 sig_type=std_logic lab=D}
C {lab_pin.sym} 620 400 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MIN6
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 400 0 0 {name=l61 sig_type=std_logic lab=A7}
C {lab_pin.sym} 900 370 0 1 {name=l62 sig_type=std_logic lab=D}
C {lab_pin.sym} 900 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 430 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MIN7
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
