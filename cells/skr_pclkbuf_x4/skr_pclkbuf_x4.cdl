.subckt skr_pclkbuf_x4 X A VDD VSS
*.PININFO X:O A:I VDD:B VSS:B
MMN1 Y1 A VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
MMP1 Y1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MMN2 X Y1 VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=4 m=1
MMP2 X Y1 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
.ends
