.subckt skr_dor8_ck X A0 A1 A2 A3 A4 A5 A6 A7 CLK VDD VSS
*.PININFO X:O A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I VDD:B VSS:B
MMPRE D CLK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
MMKS D X VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMKL2 D X KN VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMKL1 KN CB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMDP CB CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMDN CB CLK VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
MMINVP X D VDD VDD sg13_lv_pmos w=1.76u l=0.13u ng=2 m=1
MMINVN X D VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MMIN0 D A0 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN1 D A1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN2 D A2 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN3 D A3 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN4 D A4 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN5 D A5 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN6 D A6 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN7 D A7 VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
