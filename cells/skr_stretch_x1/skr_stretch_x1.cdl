.subckt skr_stretch_x1 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MMS1P N1 A VDD VDD sg13_lv_pmos w=0.15u l=1.2u ng=1 m=1
MMS1N N1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS2P N2 N1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MMS2N N2 N1 VSS VSS sg13_lv_nmos w=0.15u l=1.2u ng=1 m=1
MMS3P N3 N2 VDD VDD sg13_lv_pmos w=0.15u l=1.2u ng=1 m=1
MMS3N N3 N2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMOP X N3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MMON X N3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
