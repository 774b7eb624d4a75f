.subckt skr_tokpass_x1 TO GNT TI REQ VDD VSS
*.PININFO TO:O GNT:O TI:I REQ:I VDD:B VSS:B
MMRBP RB REQ VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1
MMRBN RB REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMAP1 TA TI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMAP2 TA RB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMAN1 TA TI AX VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMAN2 AX RB VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMOP TO TA VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MMON TO TA VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMBP1 GA TI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMBP2 GA REQ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMBN1 GA TI BX VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMBN2 BX REQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMGP GNT GA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MMGN GNT GA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
