.subckt skr_mask_x1 Q QN D EN VDD VSS
*.PININFO Q:O QN:O D:I EN:I VDD:B VSS:B
MMEBP ENB EN VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMEBN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMDP1 DX D VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMDP2 M ENB DX VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMDN2 M EN DY VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMDN1 DY D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMQP Q M VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMQN Q M VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMNP QN Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMNN QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMFN M ENB QN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMFP M EN QN VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
.ends
