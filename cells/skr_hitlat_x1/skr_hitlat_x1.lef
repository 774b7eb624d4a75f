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
        RECT 3.460 0.500 3.620 0.735 ;
        RECT 3.455 0.735 4.225 0.945 ;
        RECT 3.760 0.945 3.920 2.020 ;
        RECT 3.460 2.020 3.620 2.340 ;
        RECT 3.620 2.020 3.920 2.180 ;
    END
  END Q
  PIN HIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.135 2.305 1.345 ;
        RECT 2.305 1.160 2.310 1.320 ;
    END
  END HIT
  PIN RD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.615 0.865 1.825 ;
    END
  END RD
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.200 0.560 3.560 ;
        RECT 2.950 2.200 3.110 3.560 ;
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
        RECT 2.950 0.220 3.110 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.910 0.500 1.070 0.735 ;
      RECT 2.440 0.500 2.600 0.760 ;
      RECT 0.845 0.735 1.135 0.945 ;
      RECT 2.440 0.760 2.770 0.920 ;
      RECT 2.610 0.920 2.770 1.320 ;
      RECT 2.770 1.100 2.920 1.420 ;
      RECT 2.630 1.320 2.770 1.420 ;
      RECT 3.140 1.520 3.430 1.840 ;
      RECT 1.200 1.640 1.930 1.800 ;
      RECT 1.930 1.640 2.090 1.995 ;
      RECT 2.560 1.640 2.820 1.800 ;
      RECT 2.610 1.800 2.770 2.600 ;
      RECT 1.355 1.995 1.645 2.205 ;
      RECT 1.865 1.995 2.155 2.205 ;
      RECT 1.420 2.205 1.580 2.860 ;
      RECT 1.930 2.205 2.090 2.340 ;
      RECT 2.320 2.440 2.610 2.600 ;
      RECT 2.320 2.600 2.480 3.020 ;
      RECT 1.420 2.860 2.320 3.020 ;
    LAYER Via1 ;
      RECT 0.895 0.745 1.085 0.935 ;
      RECT 2.680 1.165 2.870 1.355 ;
      RECT 3.190 1.585 3.380 1.775 ;
      RECT 1.405 2.005 1.595 2.195 ;
      RECT 1.915 2.005 2.105 2.195 ;
    LAYER Metal2 ;
      RECT 0.845 0.740 1.260 0.940 ;
      RECT 1.060 0.940 1.260 2.000 ;
      RECT 2.630 1.160 2.920 1.360 ;
      RECT 2.675 1.360 2.875 1.780 ;
      RECT 2.875 1.580 3.430 1.780 ;
      RECT 2.930 1.780 3.130 2.200 ;
      RECT 1.060 2.000 1.645 2.200 ;
      RECT 1.865 2.000 2.930 2.200 ;
  END
END skr_hitlat_x1

END LIBRARY
