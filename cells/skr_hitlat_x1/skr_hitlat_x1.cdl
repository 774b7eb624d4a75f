.subckt skr_hitlat_x1 Q HIT RD VDD VSS
*.PININFO Q:O HIT:I RD:I VDD:B VSS:B
MMHAP HX Y VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMHBP QB HIT HX VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMHAN QB HIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMHBN QB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMRAP RX RD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMRBP Y QB RX VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMRAN Y QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMRBN Y RD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMQP Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMQN Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
