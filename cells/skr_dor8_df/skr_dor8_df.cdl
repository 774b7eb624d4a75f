.subckt skr_dor8_df X A0 A1 A2 A3 A4 A5 A6 A7 CLK VDD VSS
*.PININFO X:O A0:I A1:I A2:I A3:I A4:I A5:I A6:I A7:I CLK:I VDD:B VSS:B
MMPRE D CLK VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1 m=1
MMKEEP D X VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
MMINVP X D VDD VDD sg13_lv_pmos w=2.64u l=0.13u ng=3 m=1
MMINVN X D VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MMDIO F F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMMIR D F VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=2 m=1
MMFB F X VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MMIN0 D A0 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN1 D A1 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN2 D A2 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN3 D A3 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN4 D A4 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN5 D A5 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN6 D A6 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
MMIN7 D A7 F VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
.ends
