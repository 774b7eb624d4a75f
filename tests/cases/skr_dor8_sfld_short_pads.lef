VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_sfld
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_sfld 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    ANTENNADIFFAREA 0.9549 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.500 0.340 0.760 ;
        RECT 0.130 0.760 0.290 2.650 ;
        RECT 0.290 2.490 2.800 2.650 ;
        RECT 0.180 2.650 0.340 3.040 ;
        RECT 1.285 2.650 1.445 3.040 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 1.590 1.195 1.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.590 1.705 1.900 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.590 2.215 1.900 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.565 1.590 2.890 1.900 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 1.590 3.370 1.900 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.555 1.590 3.850 1.900 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.035 1.590 4.330 1.900 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 1.590 4.810 1.900 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 2.080 3.955 2.310 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 2.830 0.935 3.560 ;
        RECT 1.795 2.830 1.955 3.560 ;
        RECT 2.305 2.830 2.465 3.560 ;
        RECT 4.000 2.830 4.160 3.560 ;
        RECT 0.000 3.560 5.280 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.780 0.220 0.940 0.760 ;
        RECT 1.800 0.220 1.960 0.760 ;
        RECT 2.820 0.220 2.980 0.760 ;
        RECT 3.840 0.220 4.000 0.760 ;
        RECT 4.860 0.220 5.020 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.290 0.810 1.450 1.150 ;
      RECT 2.310 0.810 2.470 1.150 ;
      RECT 3.330 0.810 3.490 1.150 ;
      RECT 4.350 0.810 4.510 1.410 ;
      RECT 0.520 1.150 4.350 1.410 ;
      RECT 0.470 2.120 2.980 2.280 ;
      RECT 2.980 2.120 3.140 3.070 ;
      RECT 3.140 2.490 3.700 2.650 ;
      RECT 3.490 2.650 3.650 3.040 ;
  END
END skr_dor8_sfld

END LIBRARY
