VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_stretch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_stretch_x1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6657 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.060 2.620 3.220 3.020 ;
        RECT 2.800 2.860 3.060 3.020 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.100 1.105 1.420 ;
        RECT 0.690 1.160 0.815 1.320 ;
      LAYER Metal2 ;
        RECT 0.815 1.160 1.105 1.360 ;
        RECT 0.860 1.360 1.060 2.200 ;
        RECT 1.060 2.000 1.955 2.200 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 2.080 1.070 3.560 ;
        RECT 3.570 2.080 3.730 3.560 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 0.910 0.220 1.070 0.760 ;
        RECT 3.570 0.220 3.730 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.550 0.500 2.710 1.160 ;
      RECT 0.345 0.620 0.615 0.735 ;
      RECT 3.005 0.620 3.275 0.735 ;
      RECT 5.210 0.620 5.370 1.160 ;
      RECT 0.335 0.735 0.625 0.945 ;
      RECT 2.995 0.735 3.285 0.945 ;
      RECT 3.915 0.735 4.205 0.945 ;
      RECT 5.615 0.735 5.905 0.945 ;
      RECT 2.140 0.760 2.550 0.920 ;
      RECT 2.140 0.920 2.300 2.360 ;
      RECT 3.980 0.945 4.140 1.320 ;
      RECT 5.680 0.945 5.840 2.360 ;
      RECT 1.665 1.100 1.955 1.420 ;
      RECT 4.325 1.100 4.615 1.420 ;
      RECT 1.320 1.160 1.665 1.320 ;
      RECT 2.550 1.160 3.980 1.320 ;
      RECT 4.800 1.160 5.370 1.320 ;
      RECT 1.320 1.320 1.480 1.800 ;
      RECT 4.800 1.320 4.960 1.995 ;
      RECT 0.335 1.520 0.625 1.840 ;
      RECT 2.485 1.520 2.775 1.840 ;
      RECT 3.695 1.520 3.985 1.840 ;
      RECT 5.145 1.520 5.435 1.840 ;
      RECT 0.625 1.640 1.320 1.800 ;
      RECT 1.680 1.640 1.940 1.800 ;
      RECT 3.350 1.640 3.695 1.800 ;
      RECT 4.240 1.640 4.600 1.800 ;
      RECT 1.730 1.800 1.890 1.995 ;
      RECT 4.240 1.800 4.400 2.360 ;
      RECT 2.550 1.840 2.710 2.340 ;
      RECT 5.210 1.840 5.370 2.340 ;
      RECT 1.665 1.995 1.955 2.205 ;
      RECT 2.995 1.995 3.285 2.205 ;
      RECT 4.655 1.995 4.960 2.180 ;
      RECT 4.655 2.180 4.945 2.205 ;
      RECT 3.025 2.205 3.255 2.340 ;
      RECT 0.335 2.360 0.625 2.680 ;
      RECT 2.075 2.360 2.365 2.680 ;
      RECT 4.175 2.360 4.465 2.680 ;
      RECT 5.615 2.360 5.905 2.680 ;
    LAYER Metal2 ;
      RECT 0.335 0.740 0.625 0.940 ;
      RECT 2.995 0.740 3.410 0.940 ;
      RECT 3.915 0.740 5.905 0.940 ;
      RECT 0.380 0.940 0.580 1.580 ;
      RECT 3.210 0.940 3.410 1.360 ;
      RECT 1.665 1.160 2.020 1.360 ;
      RECT 3.410 1.160 4.615 1.360 ;
      RECT 1.820 1.360 2.020 1.780 ;
      RECT 3.740 1.360 3.940 1.580 ;
      RECT 0.335 1.580 0.625 1.780 ;
      RECT 2.020 1.580 2.775 1.780 ;
      RECT 3.695 1.580 5.435 1.780 ;
      RECT 2.995 2.000 4.945 2.200 ;
      RECT 0.335 2.420 2.365 2.620 ;
      RECT 4.175 2.420 5.905 2.620 ;
  END
END skr_stretch_x1

END LIBRARY
