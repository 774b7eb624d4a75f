v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 0 -60 0 {lab=RST}
N 20 -30 60 -30 {lab=VDD}
N 20 0 60 0 {lab=VDD}
N 20 30 60 30 {lab=RB}
N -20 200 -60 200 {lab=RST}
N 20 170 60 170 {lab=RB}
N 20 200 60 200 {lab=VSS}
N 20 230 60 230 {lab=VSS}
N 260 0 220 0 {lab=C2}
N 300 -30 340 -30 {lab=VDD}
N 300 0 340 0 {lab=VDD}
N 300 30 340 30 {lab=C1}
N 540 0 500 0 {lab=C4}
N 580 -30 620 -30 {lab=VDD}
N 580 0 620 0 {lab=VDD}
N 580 30 620 30 {lab=C1}
N 260 200 220 200 {lab=C2}
N 300 170 340 170 {lab=C1}
N 300 200 340 200 {lab=VSS}
N 300 230 340 230 {lab=C1X1}
N 540 200 500 200 {lab=C4}
N 580 170 620 170 {lab=C1X1}
N 580 200 620 200 {lab=VSS}
N 580 230 620 230 {lab=VSS}
N 820 0 780 0 {lab=C1}
N 860 -30 900 -30 {lab=VDD}
N 860 0 900 0 {lab=VDD}
N 860 30 900 30 {lab=C2}
N 1100 0 1060 0 {lab=RB}
N 1140 -30 1180 -30 {lab=VDD}
N 1140 0 1180 0 {lab=VDD}
N 1140 30 1180 30 {lab=C2}
N 1380 0 1340 0 {lab=T}
N 1420 -30 1460 -30 {lab=VDD}
N 1420 0 1460 0 {lab=VDD}
N 1420 30 1460 30 {lab=C2}
N 820 200 780 200 {lab=C1}
N 860 170 900 170 {lab=C2}
N 860 200 900 200 {lab=VSS}
N 860 230 900 230 {lab=C2X1}
N 1100 200 1060 200 {lab=RB}
N 1140 170 1180 170 {lab=C2X1}
N 1140 200 1180 200 {lab=VSS}
N 1140 230 1180 230 {lab=C2X2}
N 1380 200 1340 200 {lab=T}
N 1420 170 1460 170 {lab=C2X2}
N 1420 200 1460 200 {lab=VSS}
N 1420 230 1460 230 {lab=VSS}
N -20 -200 -60 -200 {lab=C2}
N 20 -230 60 -230 {lab=VDD}
N 20 -200 60 -200 {lab=VDD}
N 20 -170 60 -170 {lab=C3}
N 260 -200 220 -200 {lab=C4}
N 300 -230 340 -230 {lab=VDD}
N 300 -200 340 -200 {lab=VDD}
N 300 -170 340 -170 {lab=C3}
N 540 -200 500 -200 {lab=T}
N 580 -230 620 -230 {lab=VDD}
N 580 -200 620 -200 {lab=VDD}
N 580 -170 620 -170 {lab=C3}
N -20 400 -60 400 {lab=C2}
N 20 370 60 370 {lab=C3}
N 20 400 60 400 {lab=VSS}
N 20 430 60 430 {lab=C3X1}
N 260 400 220 400 {lab=C4}
N 300 370 340 370 {lab=C3X1}
N 300 400 340 400 {lab=VSS}
N 300 430 340 430 {lab=C3X2}
N 540 400 500 400 {lab=T}
N 580 370 620 370 {lab=C3X2}
N 580 400 620 400 {lab=VSS}
N 580 430 620 430 {lab=VSS}
N 820 -200 780 -200 {lab=C3}
N 860 -230 900 -230 {lab=VDD}
N 860 -200 900 -200 {lab=VDD}
N 860 -170 900 -170 {lab=C4}
N 1100 -200 1060 -200 {lab=QN}
N 1140 -230 1180 -230 {lab=VDD}
N 1140 -200 1180 -200 {lab=VDD}
N 1140 -170 1180 -170 {lab=C4}
N 1380 -200 1340 -200 {lab=RB}
N 1420 -230 1460 -230 {lab=VDD}
N 1420 -200 1460 -200 {lab=VDD}
N 1420 -170 1460 -170 {lab=C4}
N 820 400 780 400 {lab=C3}
N 860 370 900 370 {lab=C4}
N 860 400 900 400 {lab=VSS}
N 860 430 900 430 {lab=C4X1}
N 1100 400 1060 400 {lab=QN}
N 1140 370 1180 370 {lab=C4X1}
N 1140 400 1180 400 {lab=VSS}
N 1140 430 1180 430 {lab=C4X2}
N 1380 400 1340 400 {lab=RB}
N 1420 370 1460 370 {lab=C4X2}
N 1420 400 1460 400 {lab=VSS}
N 1420 430 1460 430 {lab=VSS}
N -20 -400 -60 -400 {lab=Q}
N 20 -430 60 -430 {lab=VDD}
N 20 -400 60 -400 {lab=VDD}
N 20 -370 60 -370 {lab=QN}
N 260 -400 220 -400 {lab=C3}
N 300 -430 340 -430 {lab=VDD}
N 300 -400 340 -400 {lab=VDD}
N 300 -370 340 -370 {lab=QN}
N 540 -400 500 -400 {lab=RB}
N 580 -430 620 -430 {lab=VDD}
N 580 -400 620 -400 {lab=VDD}
N 580 -370 620 -370 {lab=QN}
N -20 600 -60 600 {lab=Q}
N 20 570 60 570 {lab=QN}
N 20 600 60 600 {lab=VSS}
N 20 630 60 630 {lab=CNX1}
N 260 600 220 600 {lab=C3}
N 300 570 340 570 {lab=CNX1}
N 300 600 340 600 {lab=VSS}
N 300 630 340 630 {lab=CNX2}
N 540 600 500 600 {lab=RB}
N 580 570 620 570 {lab=CNX2}
N 580 600 620 600 {lab=VSS}
N 580 630 620 630 {lab=VSS}
N 820 -400 780 -400 {lab=C2}
N 860 -430 900 -430 {lab=VDD}
N 860 -400 900 -400 {lab=VDD}
N 860 -370 900 -370 {lab=Q}
N 1100 -400 1060 -400 {lab=QN}
N 1140 -430 1180 -430 {lab=VDD}
N 1140 -400 1180 -400 {lab=VDD}
N 1140 -370 1180 -370 {lab=Q}
N 820 600 780 600 {lab=C2}
N 860 570 900 570 {lab=Q}
N 860 600 900 600 {lab=VSS}
N 860 630 900 630 {lab=CQX1}
N 1100 600 1060 600 {lab=QN}
N 1140 570 1180 570 {lab=CQX1}
N 1140 600 1180 600 {lab=VSS}
N 1140 630 1180 630 {lab=VSS}
N 1380 -400 1340 -400 {lab=LD}
N 1420 -430 1460 -430 {lab=VDD}
N 1420 -400 1460 -400 {lab=VDD}
N 1420 -370 1460 -370 {lab=LA}
N -20 -600 -60 -600 {lab=Q}
N 20 -630 60 -630 {lab=VDD}
N 20 -600 60 -600 {lab=VDD}
N 20 -570 60 -570 {lab=LA}
N 1380 600 1340 600 {lab=LD}
N 1420 570 1460 570 {lab=LA}
N 1420 600 1460 600 {lab=VSS}
N 1420 630 1460 630 {lab=LAX1}
N -20 800 -60 800 {lab=Q}
N 20 770 60 770 {lab=LAX1}
N 20 800 60 800 {lab=VSS}
N 20 830 60 830 {lab=VSS}
N 260 -600 220 -600 {lab=LD}
N 300 -630 340 -630 {lab=VDD}
N 300 -600 340 -600 {lab=VDD}
N 300 -570 340 -570 {lab=LB}
N 260 800 220 800 {lab=LD}
N 300 770 340 770 {lab=LB}
N 300 800 340 800 {lab=VSS}
N 300 830 340 830 {lab=VSS}
N 540 -600 500 -600 {lab=SI}
N 580 -630 620 -630 {lab=VDD}
N 580 -600 620 -600 {lab=VDD}
N 580 -570 620 -570 {lab=LS}
N 820 -600 780 -600 {lab=LB}
N 860 -630 900 -630 {lab=VDD}
N 860 -600 900 -600 {lab=VDD}
N 860 -570 900 -570 {lab=LS}
N 540 800 500 800 {lab=SI}
N 580 770 620 770 {lab=LS}
N 580 800 620 800 {lab=VSS}
N 580 830 620 830 {lab=LSX1}
N 820 800 780 800 {lab=LB}
N 860 770 900 770 {lab=LSX1}
N 860 800 900 800 {lab=VSS}
N 860 830 900 830 {lab=VSS}
N 1100 -600 1060 -600 {lab=LS}
N 1140 -630 1180 -630 {lab=VDD}
N 1140 -600 1180 -600 {lab=VDD}
N 1140 -570 1180 -570 {lab=DD}
N 1380 -600 1340 -600 {lab=LA}
N 1420 -630 1460 -630 {lab=VDD}
N 1420 -600 1460 -600 {lab=VDD}
N 1420 -570 1460 -570 {lab=DD}
N 1100 800 1060 800 {lab=LS}
N 1140 770 1180 770 {lab=DD}
N 1140 800 1180 800 {lab=VSS}
N 1140 830 1180 830 {lab=DDX1}
N 1380 800 1340 800 {lab=LA}
N 1420 770 1460 770 {lab=DDX1}
N 1420 800 1460 800 {lab=VSS}
N 1420 830 1460 830 {lab=VSS}
N -20 -800 -60 -800 {lab=S3}
N 20 -830 60 -830 {lab=VDD}
N 20 -800 60 -800 {lab=VDD}
N 20 -770 60 -770 {lab=S4}
N 260 -800 220 -800 {lab=DD}
N 300 -830 340 -830 {lab=VDD}
N 300 -800 340 -800 {lab=VDD}
N 300 -770 340 -770 {lab=S4}
N -20 1000 -60 1000 {lab=S3}
N 20 970 60 970 {lab=S4}
N 20 1000 60 1000 {lab=VSS}
N 20 1030 60 1030 {lab=S4X1}
N 260 1000 220 1000 {lab=DD}
N 300 970 340 970 {lab=S4X1}
N 300 1000 340 1000 {lab=VSS}
N 300 1030 340 1030 {lab=VSS}
N 540 -800 500 -800 {lab=SO}
N 580 -830 620 -830 {lab=VDD}
N 580 -800 620 -800 {lab=VDD}
N 580 -770 620 -770 {lab=SN}
N 820 -800 780 -800 {lab=S3}
N 860 -830 900 -830 {lab=VDD}
N 860 -800 900 -800 {lab=VDD}
N 860 -770 900 -770 {lab=SN}
N 540 1000 500 1000 {lab=SO}
N 580 970 620 970 {lab=SN}
N 580 1000 620 1000 {lab=VSS}
N 580 1030 620 1030 {lab=SNX1}
N 820 1000 780 1000 {lab=S3}
N 860 970 900 970 {lab=SNX1}
N 860 1000 900 1000 {lab=VSS}
N 860 1030 900 1030 {lab=VSS}
N 1100 -800 1060 -800 {lab=S2}
N 1140 -830 1180 -830 {lab=VDD}
N 1140 -800 1180 -800 {lab=VDD}
N 1140 -770 1180 -770 {lab=SO}
N 1380 -800 1340 -800 {lab=SN}
N 1420 -830 1460 -830 {lab=VDD}
N 1420 -800 1460 -800 {lab=VDD}
N 1420 -770 1460 -770 {lab=SO}
N 1100 1000 1060 1000 {lab=S2}
N 1140 970 1180 970 {lab=SO}
N 1140 1000 1180 1000 {lab=VSS}
N 1140 1030 1180 1030 {lab=SOX1}
N 1380 1000 1340 1000 {lab=SN}
N 1420 970 1460 970 {lab=SOX1}
N 1420 1000 1460 1000 {lab=VSS}
N 1420 1030 1460 1030 {lab=VSS}
N -20 -1000 -60 -1000 {lab=S4}
N 20 -1030 60 -1030 {lab=VDD}
N 20 -1000 60 -1000 {lab=VDD}
N 20 -970 60 -970 {lab=S3}
N 260 -1000 220 -1000 {lab=S2}
N 300 -1030 340 -1030 {lab=VDD}
N 300 -1000 340 -1000 {lab=VDD}
N 300 -970 340 -970 {lab=S3}
N 540 -1000 500 -1000 {lab=SCK}
N 580 -1030 620 -1030 {lab=VDD}
N 580 -1000 620 -1000 {lab=VDD}
N 580 -970 620 -970 {lab=S3}
N -20 1200 -60 1200 {lab=S4}
N 20 1170 60 1170 {lab=S3}
N 20 1200 60 1200 {lab=VSS}
N 20 1230 60 1230 {lab=S3X1}
N 260 1200 220 1200 {lab=S2}
N 300 1170 340 1170 {lab=S3X1}
N 300 1200 340 1200 {lab=VSS}
N 300 1230 340 1230 {lab=S3X2}
N 540 1200 500 1200 {lab=SCK}
N 580 1170 620 1170 {lab=S3X2}
N 580 1200 620 1200 {lab=VSS}
N 580 1230 620 1230 {lab=VSS}
N 820 -1000 780 -1000 {lab=S4}
N 860 -1030 900 -1030 {lab=VDD}
N 860 -1000 900 -1000 {lab=VDD}
N 860 -970 900 -970 {lab=S1}
N 1100 -1000 1060 -1000 {lab=S2}
N 1140 -1030 1180 -1030 {lab=VDD}
N 1140 -1000 1180 -1000 {lab=VDD}
N 1140 -970 1180 -970 {lab=S1}
N 820 1200 780 1200 {lab=S4}
N 860 1170 900 1170 {lab=S1}
N 860 1200 900 1200 {lab=VSS}
N 860 1230 900 1230 {lab=S1X1}
N 1100 1200 1060 1200 {lab=S2}
N 1140 1170 1180 1170 {lab=S1X1}
N 1140 1200 1180 1200 {lab=VSS}
N 1140 1230 1180 1230 {lab=VSS}
N 1380 -1000 1340 -1000 {lab=S1}
N 1420 -1030 1460 -1030 {lab=VDD}
N 1420 -1000 1460 -1000 {lab=VDD}
N 1420 -970 1460 -970 {lab=S2}
N -20 -1200 -60 -1200 {lab=SCK}
N 20 -1230 60 -1230 {lab=VDD}
N 20 -1200 60 -1200 {lab=VDD}
N 20 -1170 60 -1170 {lab=S2}
N 1380 1200 1340 1200 {lab=S1}
N 1420 1170 1460 1170 {lab=S2}
N 1420 1200 1460 1200 {lab=VSS}
N 1420 1230 1460 1230 {lab=S2X1}
N -20 1400 -60 1400 {lab=SCK}
N 20 1370 60 1370 {lab=S2X1}
N 20 1400 60 1400 {lab=VSS}
N 20 1430 60 1430 {lab=VSS}
C {opin.sym} -200 0 0 0 {name=p1 lab=Q}
C {opin.sym} -200 40 0 0 {name=p2 lab=SO}
C {ipin.sym} -200 80 0 0 {name=p3 lab=T}
C {ipin.sym} -200 120 0 0 {name=p4 lab=RST}
C {ipin.sym} -200 160 0 0 {name=p5 lab=LD}
C {ipin.sym} -200 200 0 0 {name=p6 lab=SI}
C {ipin.sym} -200 240 0 0 {name=p7 lab=SCK}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=RST}
C {lab_pin.sym} 60 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 30 0 1 {name=l4 sig_type=std_logic lab=RB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MRBP
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 200 0 0 {name=l5 sig_type=std_logic lab=RST}
C {lab_pin.sym} 60 170 0 1 {name=l6 sig_type=std_logic lab=RB}
C {lab_pin.sym} 60 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MRBN
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=C2}
C {lab_pin.sym} 340 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 30 0 1 {name=l12 sig_type=std_logic lab=C1}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MC1P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 0 0 0 {name=l13 sig_type=std_logic lab=C4}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=C1}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MC1P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 200 0 0 {name=l17 sig_type=std_logic lab=C2}
C {lab_pin.sym} 340 170 0 1 {name=l18 sig_type=std_logic lab=C1}
C {lab_pin.sym} 340 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 230 0 1 {name=l20 sig_type=std_logic lab=C1X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 200 0 0 {name=MC1N0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=C4}
C {lab_pin.sym} 620 170 0 1 {name=l22 sig_type=std_logic lab=C1X1}
C {lab_pin.sym} 620 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 200 0 0 {name=MC1N1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 0 0 0 {name=l25 sig_type=std_logic lab=C1}
C {lab_pin.sym} 900 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 30 0 1 {name=l28 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MC2P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 0 0 0 {name=l29 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1180 -30 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 30 0 1 {name=l32 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MC2P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 0 0 0 {name=l33 sig_type=std_logic lab=T}
C {lab_pin.sym} 1460 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 30 0 1 {name=l36 sig_type=std_logic lab=C2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MC2P2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 200 0 0 {name=l37 sig_type=std_logic lab=C1}
C {lab_pin.sym} 900 170 0 1 {name=l38 sig_type=std_logic lab=C2}
C {lab_pin.sym} 900 200 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 230 0 1 {name=l40 sig_type=std_logic lab=C2X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 200 0 0 {name=MC2N0
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 200 0 0 {name=l41 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1180 170 0 1 {name=l42 sig_type=std_logic lab=C2X1}
C {lab_pin.sym} 1180 200 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 230 0 1 {name=l44 sig_type=std_logic lab=C2X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 200 0 0 {name=MC2N1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 200 0 0 {name=l45 sig_type=std_logic lab=T}
C {lab_pin.sym} 1460 170 0 1 {name=l46 sig_type=std_logic lab=C2X2}
C {lab_pin.sym} 1460 200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MC2N2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -200 0 0 {name=l49 sig_type=std_logic lab=C2}
C {lab_pin.sym} 60 -230 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -200 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -170 0 1 {name=l52 sig_type=std_logic lab=C3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MC3P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -200 0 0 {name=l53 sig_type=std_logic lab=C4}
C {lab_pin.sym} 340 -230 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -170 0 1 {name=l56 sig_type=std_logic lab=C3}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=MC3P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -200 0 0 {name=l57 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 -230 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -200 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -170 0 1 {name=l60 sig_type=std_logic lab=C3}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=MC3P2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 400 0 0 {name=l61 sig_type=std_logic lab=C2}
C {lab_pin.sym} 60 370 0 1 {name=l62 sig_type=std_logic lab=C3}
C {lab_pin.sym} 60 400 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 430 0 1 {name=l64 sig_type=std_logic lab=C3X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MC3N0
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 400 0 0 {name=l65 sig_type=std_logic lab=C4}
C {lab_pin.sym} 340 370 0 1 {name=l66 sig_type=std_logic lab=C3X1}
C {lab_pin.sym} 340 400 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 430 0 1 {name=l68 sig_type=std_logic lab=C3X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=MC3N1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 400 0 0 {name=l69 sig_type=std_logic lab=T}
C {lab_pin.sym} 620 370 0 1 {name=l70 sig_type=std_logic lab=C3X2}
C {lab_pin.sym} 620 400 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 0 {name=MC3N2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -200 0 0 {name=l73 sig_type=std_logic lab=C3}
C {lab_pin.sym} 900 -230 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -200 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -170 0 1 {name=l76 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=MC4P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -200 0 0 {name=l77 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1180 -230 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -170 0 1 {name=l80 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -200 0 0 {name=MC4P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -200 0 0 {name=l81 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1460 -230 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -200 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -170 0 1 {name=l84 sig_type=std_logic lab=C4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MC4P2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 400 0 0 {name=l85 sig_type=std_logic lab=C3}
C {lab_pin.sym} 900 370 0 1 {name=l86 sig_type=std_logic lab=C4}
C {lab_pin.sym} 900 400 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 430 0 1 {name=l88 sig_type=std_logic lab=C4X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 400 0 0 {name=MC4N0
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 400 0 0 {name=l89 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1180 370 0 1 {name=l90 sig_type=std_logic lab=C4X1}
C {lab_pin.sym} 1180 400 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 430 0 1 {name=l92 sig_type=std_logic lab=C4X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 400 0 0 {name=MC4N1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 400 0 0 {name=l93 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1460 370 0 1 {name=l94 sig_type=std_logic lab=C4X2}
C {lab_pin.sym} 1460 400 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 430 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MC4N2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -400 0 0 {name=l97 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 -430 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -400 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -370 0 1 {name=l100 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MCNP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -400 0 0 {name=l101 sig_type=std_logic lab=C3}
C {lab_pin.sym} 340 -430 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -400 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -370 0 1 {name=l104 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -400 0 0 {name=MCNP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -400 0 0 {name=l105 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 -430 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l108 sig_type=std_logic lab=QN}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MCNP2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 600 0 0 {name=l109 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 570 0 1 {name=l110 sig_type=std_logic lab=QN}
C {lab_pin.sym} 60 600 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 630 0 1 {name=l112 sig_type=std_logic lab=CNX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCNN0
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 600 0 0 {name=l113 sig_type=std_logic lab=C3}
C {lab_pin.sym} 340 570 0 1 {name=l114 sig_type=std_logic lab=CNX1}
C {lab_pin.sym} 340 600 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 630 0 1 {name=l116 sig_type=std_logic lab=CNX2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 600 0 0 {name=MCNN1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 600 0 0 {name=l117 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 570 0 1 {name=l118 sig_type=std_logic lab=CNX2}
C {lab_pin.sym} 620 600 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 630 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 600 0 0 {name=MCNN2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -400 0 0 {name=l121 sig_type=std_logic lab=C2}
C {lab_pin.sym} 900 -430 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -400 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -370 0 1 {name=l124 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -400 0 0 {name=MCQP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -400 0 0 {name=l125 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1180 -430 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -400 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -370 0 1 {name=l128 sig_type=std_logic lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -400 0 0 {name=MCQP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 600 0 0 {name=l129 sig_type=std_logic lab=C2}
C {lab_pin.sym} 900 570 0 1 {name=l130 sig_type=std_logic lab=Q}
C {lab_pin.sym} 900 600 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 630 0 1 {name=l132 sig_type=std_logic lab=CQX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 600 0 0 {name=MCQN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 600 0 0 {name=l133 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1180 570 0 1 {name=l134 sig_type=std_logic lab=CQX1}
C {lab_pin.sym} 1180 600 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 630 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 600 0 0 {name=MCQN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -400 0 0 {name=l137 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1460 -430 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -400 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -370 0 1 {name=l140 sig_type=std_logic lab=LA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MLAP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -600 0 0 {name=l141 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 -630 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -600 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -570 0 1 {name=l144 sig_type=std_logic lab=LA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MLAP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 600 0 0 {name=l145 sig_type=std_logic lab=LD}
C {lab_pin.sym} 1460 570 0 1 {name=l146 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1460 600 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 630 0 1 {name=l148 sig_type=std_logic lab=LAX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MLAN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 800 0 0 {name=l149 sig_type=std_logic lab=Q}
C {lab_pin.sym} 60 770 0 1 {name=l150 sig_type=std_logic lab=LAX1}
C {lab_pin.sym} 60 800 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 830 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MLAN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -600 0 0 {name=l153 sig_type=std_logic lab=LD}
C {lab_pin.sym} 340 -630 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -600 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -570 0 1 {name=l156 sig_type=std_logic lab=LB}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -600 0 0 {name=MLBP
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 800 0 0 {name=l157 sig_type=std_logic lab=LD}
C {lab_pin.sym} 340 770 0 1 {name=l158 sig_type=std_logic lab=LB}
C {lab_pin.sym} 340 800 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 830 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 800 0 0 {name=MLBN
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -600 0 0 {name=l161 sig_type=std_logic lab=SI}
C {lab_pin.sym} 620 -630 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -600 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=l164 sig_type=std_logic lab=LS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -600 0 0 {name=MLSP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -600 0 0 {name=l165 sig_type=std_logic lab=LB}
C {lab_pin.sym} 900 -630 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -600 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -570 0 1 {name=l168 sig_type=std_logic lab=LS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -600 0 0 {name=MLSP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 800 0 0 {name=l169 sig_type=std_logic lab=SI}
C {lab_pin.sym} 620 770 0 1 {name=l170 sig_type=std_logic lab=LS}
C {lab_pin.sym} 620 800 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l172 sig_type=std_logic lab=LSX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 800 0 0 {name=MLSN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 800 0 0 {name=l173 sig_type=std_logic lab=LB}
C {lab_pin.sym} 900 770 0 1 {name=l174 sig_type=std_logic lab=LSX1}
C {lab_pin.sym} 900 800 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 830 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MLSN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -600 0 0 {name=l177 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1180 -630 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -570 0 1 {name=l180 sig_type=std_logic lab=DD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -600 0 0 {name=MDDP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -600 0 0 {name=l181 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1460 -630 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -600 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -570 0 1 {name=l184 sig_type=std_logic lab=DD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MDDP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 800 0 0 {name=l185 sig_type=std_logic lab=LS}
C {lab_pin.sym} 1180 770 0 1 {name=l186 sig_type=std_logic lab=DD}
C {lab_pin.sym} 1180 800 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 830 0 1 {name=l188 sig_type=std_logic lab=DDX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 800 0 0 {name=MDDN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 800 0 0 {name=l189 sig_type=std_logic lab=LA}
C {lab_pin.sym} 1460 770 0 1 {name=l190 sig_type=std_logic lab=DDX1}
C {lab_pin.sym} 1460 800 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 830 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MDDN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -800 0 0 {name=l193 sig_type=std_logic lab=S3}
C {lab_pin.sym} 60 -830 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -800 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -770 0 1 {name=l196 sig_type=std_logic lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MS4P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -800 0 0 {name=l197 sig_type=std_logic lab=DD}
C {lab_pin.sym} 340 -830 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -800 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -770 0 1 {name=l200 sig_type=std_logic lab=S4}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -800 0 0 {name=MS4P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 1000 0 0 {name=l201 sig_type=std_logic lab=S3}
C {lab_pin.sym} 60 970 0 1 {name=l202 sig_type=std_logic lab=S4}
C {lab_pin.sym} 60 1000 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1030 0 1 {name=l204 sig_type=std_logic lab=S4X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MS4N0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1000 0 0 {name=l205 sig_type=std_logic lab=DD}
C {lab_pin.sym} 340 970 0 1 {name=l206 sig_type=std_logic lab=S4X1}
C {lab_pin.sym} 340 1000 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1030 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1000 0 0 {name=MS4N1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 -800 0 0 {name=l209 sig_type=std_logic lab=SO}
C {lab_pin.sym} 620 -830 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -800 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -770 0 1 {name=l212 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -800 0 0 {name=MSNP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -800 0 0 {name=l213 sig_type=std_logic lab=S3}
C {lab_pin.sym} 900 -830 0 1 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -800 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -770 0 1 {name=l216 sig_type=std_logic lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -800 0 0 {name=MSNP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 1000 0 0 {name=l217 sig_type=std_logic lab=SO}
C {lab_pin.sym} 620 970 0 1 {name=l218 sig_type=std_logic lab=SN}
C {lab_pin.sym} 620 1000 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1030 0 1 {name=l220 sig_type=std_logic lab=SNX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1000 0 0 {name=MSNN0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 1000 0 0 {name=l221 sig_type=std_logic lab=S3}
C {lab_pin.sym} 900 970 0 1 {name=l222 sig_type=std_logic lab=SNX1}
C {lab_pin.sym} 900 1000 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1030 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1000 0 0 {name=MSNN1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -800 0 0 {name=l225 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 -830 0 1 {name=l226 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -800 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -770 0 1 {name=l228 sig_type=std_logic lab=SO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -800 0 0 {name=MSOP0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -800 0 0 {name=l229 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1460 -830 0 1 {name=l230 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -800 0 1 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -770 0 1 {name=l232 sig_type=std_logic lab=SO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=MSOP1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1000 0 0 {name=l233 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 970 0 1 {name=l234 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1180 1000 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1030 0 1 {name=l236 sig_type=std_logic lab=SOX1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=MSON0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1000 0 0 {name=l237 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1460 970 0 1 {name=l238 sig_type=std_logic lab=SOX1}
C {lab_pin.sym} 1460 1000 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1030 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MSON1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 -1000 0 0 {name=l241 sig_type=std_logic lab=S4}
C {lab_pin.sym} 60 -1030 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -1000 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -970 0 1 {name=l244 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1000 0 0 {name=MS3P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1000 0 0 {name=l245 sig_type=std_logic lab=S2}
C {lab_pin.sym} 340 -1030 0 1 {name=l246 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -1000 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -970 0 1 {name=l248 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -1000 0 0 {name=MS3P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 -1000 0 0 {name=l249 sig_type=std_logic lab=SCK}
C {lab_pin.sym} 620 -1030 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1000 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -970 0 1 {name=l252 sig_type=std_logic lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -1000 0 0 {name=MS3P2
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 1200 0 0 {name=l253 sig_type=std_logic lab=S4}
C {lab_pin.sym} 60 1170 0 1 {name=l254 sig_type=std_logic lab=S3}
C {lab_pin.sym} 60 1200 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1230 0 1 {name=l256 sig_type=std_logic lab=S3X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS3N0
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1200 0 0 {name=l257 sig_type=std_logic lab=S2}
C {lab_pin.sym} 340 1170 0 1 {name=l258 sig_type=std_logic lab=S3X1}
C {lab_pin.sym} 340 1200 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 1230 0 1 {name=l260 sig_type=std_logic lab=S3X2}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 1200 0 0 {name=MS3N1
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 1200 0 0 {name=l261 sig_type=std_logic lab=SCK}
C {lab_pin.sym} 620 1170 0 1 {name=l262 sig_type=std_logic lab=S3X2}
C {lab_pin.sym} 620 1200 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1230 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1200 0 0 {name=MS3N2
l=0.13u
w=0.54u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -1000 0 0 {name=l265 sig_type=std_logic lab=S4}
C {lab_pin.sym} 900 -1030 0 1 {name=l266 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -1000 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -970 0 1 {name=l268 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -1000 0 0 {name=MS1P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 -1000 0 0 {name=l269 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 -1030 0 1 {name=l270 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1000 0 1 {name=l271 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -970 0 1 {name=l272 sig_type=std_logic lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -1000 0 0 {name=MS1P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 1200 0 0 {name=l273 sig_type=std_logic lab=S4}
C {lab_pin.sym} 900 1170 0 1 {name=l274 sig_type=std_logic lab=S1}
C {lab_pin.sym} 900 1200 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1230 0 1 {name=l276 sig_type=std_logic lab=S1X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1200 0 0 {name=MS1N0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1200 0 0 {name=l277 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1180 1170 0 1 {name=l278 sig_type=std_logic lab=S1X1}
C {lab_pin.sym} 1180 1200 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1230 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1200 0 0 {name=MS1N1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1340 -1000 0 0 {name=l281 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1460 -1030 0 1 {name=l282 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -1000 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 -970 0 1 {name=l284 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1000 0 0 {name=MS2P0
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -1200 0 0 {name=l285 sig_type=std_logic lab=SCK}
C {lab_pin.sym} 60 -1230 0 1 {name=l286 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -1200 0 1 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -1170 0 1 {name=l288 sig_type=std_logic lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1200 0 0 {name=MS2P1
l=0.13u
w=0.62u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1340 1200 0 0 {name=l289 sig_type=std_logic lab=S1}
C {lab_pin.sym} 1460 1170 0 1 {name=l290 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1460 1200 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1230 0 1 {name=l292 sig_type=std_logic lab=S2X1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MS2N0
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 1400 0 0 {name=l293 sig_type=std_logic lab=SCK}
C {lab_pin.sym} 60 1370 0 1 {name=l294 sig_type=std_logic lab=S2X1}
C {lab_pin.sym} 60 1400 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1430 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MS2N1
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
