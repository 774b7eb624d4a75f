.subckt skr_dor8_lck X A0 A1 A2 A3 A4 A5 A6 A7 CLK VDD VSS
*.PININFO X:O A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I VDD:B VSS:B
MMT1 N1 X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MMT2 N2 N4 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
MMM1 N3 N3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
MMM2 N4 N4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
MMM3 NS N1 TAIL VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
MMM3B N3 N2 NS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMM4 N4 N2 TAIL VSS sg13_lv_nmos w=2.1u l=0.13u ng=3 m=1
MMM5 TAIL CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
MMM6 N5 CLK VDD VDD sg13_lv_pmos w=0.6u l=0.3u ng=1 m=1
MMM7 N4 CLK N5 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMML N4 X TAIL VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMINVP X N4 VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=3 m=1
MMINVN X N4 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MMIN0 N1 A0 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN1 N1 A1 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN2 N1 A2 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN3 N1 A3 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN4 N1 A4 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN5 N1 A5 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN6 N1 A6 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN7 N1 A7 N2 VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
