.subckt skr_cntbit_x1 Q SO T RST LD SI SCK VDD VSS
*.PININFO Q:O SO:O T:I RST:I LD:I SI:I SCK:I VDD:B VSS:B
MMRBP RB RST VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMRBN RB RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMC1P0 C1 C2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC1P1 C1 C4 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC1N0 C1 C2 C1X1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMC1N1 C1X1 C4 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMC2P0 C2 C1 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC2P1 C2 RB VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC2P2 C2 T VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC2N0 C2 C1 C2X1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC2N1 C2X1 RB C2X2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC2N2 C2X2 T VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC3P0 C3 C2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC3P1 C3 C4 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC3P2 C3 T VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC3N0 C3 C2 C3X1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC3N1 C3X1 C4 C3X2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC3N2 C3X2 T VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC4P0 C4 C3 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC4P1 C4 QN VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC4P2 C4 RB VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMC4N0 C4 C3 C4X1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC4N1 C4X1 QN C4X2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMC4N2 C4X2 RB VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMCNP0 QN Q VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMCNP1 QN C3 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMCNP2 QN RB VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMCNN0 QN Q CNX1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMCNN1 CNX1 C3 CNX2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMCNN2 CNX2 RB VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMCQP0 Q C2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMCQP1 Q QN VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMCQN0 Q C2 CQX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMCQN1 CQX1 QN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMLAP0 LA LD VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMLAP1 LA Q VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMLAN0 LA LD LAX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMLAN1 LAX1 Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMLBP LB LD VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMLBN LB LD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMLSP0 LS SI VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMLSP1 LS LB VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMLSN0 LS SI LSX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMLSN1 LSX1 LB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMDDP0 DD LS VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMDDP1 DD LA VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMDDN0 DD LS DDX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMDDN1 DDX1 LA VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS4P0 S4 S3 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS4P1 S4 DD VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS4N0 S4 S3 S4X1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS4N1 S4X1 DD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMSNP0 SN SO VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMSNP1 SN S3 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMSNN0 SN SO SNX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMSNN1 SNX1 S3 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMSOP0 SO S2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMSOP1 SO SN VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMSON0 SO S2 SOX1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMSON1 SOX1 SN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS3P0 S3 S4 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS3P1 S3 S2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS3P2 S3 SCK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS3N0 S3 S4 S3X1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMS3N1 S3X1 S2 S3X2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMS3N2 S3X2 SCK VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMS1P0 S1 S4 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS1P1 S1 S2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS1N0 S1 S4 S1X1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS1N1 S1X1 S2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS2P0 S2 S1 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS2P1 S2 SCK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1 m=1
MMS2N0 S2 S1 S2X1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MMS2N1 S2X1 SCK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
