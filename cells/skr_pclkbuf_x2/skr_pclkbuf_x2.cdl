.subckt skr_pclkbuf_x2 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MMN1 Y1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMP1 Y1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MMN2 X Y1 VSS VSS sg13_lv_nmos w=1.16u l=0.13u ng=2 m=1
MMP2 X Y1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
.ends
