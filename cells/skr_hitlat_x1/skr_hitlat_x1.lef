VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_hitlat_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_hitlat_x1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.700 0.500 3.860 0.760 ;
        RECT 3.700 0.760 3.920 0.920 ;
        RECT 3.760 0.920 3.920 1.640 ;
        RECT 3.700 1.640 3.920 1.800 ;
        RECT 3.700 1.800 3.860 2.340 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.290 1.640 2.550 2.000 ;
    END
  END HIT
  PIN RD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.460 1.640 1.040 1.800 ;
    END
  END RD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.200 0.560 3.560 ;
        RECT 3.190 2.200 3.350 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.400 0.220 0.560 0.760 ;
        RECT 1.420 0.220 1.580 0.760 ;
        RECT 1.930 0.220 2.090 0.760 ;
        RECT 3.190 0.220 3.350 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.910 0.500 1.070 0.735 ;
      RECT 2.680 0.500 2.840 0.760 ;
      RECT 0.845 0.735 1.135 0.945 ;
      RECT 2.320 0.760 3.010 0.920 ;
      RECT 2.320 0.920 2.480 1.320 ;
      RECT 2.850 0.920 3.010 1.320 ;
      RECT 1.200 1.160 2.320 1.320 ;
      RECT 3.010 1.160 3.570 1.320 ;
      RECT 1.930 1.320 2.090 2.340 ;
      RECT 1.295 1.520 1.585 1.840 ;
      RECT 2.800 1.640 3.060 1.800 ;
      RECT 2.800 1.800 2.960 3.020 ;
      RECT 1.420 1.840 1.580 2.860 ;
      RECT 1.420 2.860 2.800 3.020 ;
    LAYER Metal2 ;
      RECT 0.845 0.740 1.540 0.940 ;
      RECT 1.340 0.940 1.540 1.580 ;
      RECT 1.295 1.580 1.585 1.780 ;
  END
END skr_hitlat_x1

END LIBRARY
