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
        RECT 3.060 2.620 3.220 2.835 ;
        RECT 2.495 2.835 3.265 3.045 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2346 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.665 1.520 1.955 1.840 ;
        RECT 1.730 1.840 1.890 2.835 ;
        RECT 1.535 2.835 2.305 3.045 ;
      LAYER Metal2 ;
        RECT 0.815 1.160 1.540 1.360 ;
        RECT 1.340 1.360 1.540 1.780 ;
        RECT 1.540 1.580 1.955 1.780 ;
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
      RECT 2.550 0.500 2.710 1.520 ;
      RECT 0.345 0.620 0.615 0.735 ;
      RECT 3.005 0.620 3.275 0.735 ;
      RECT 5.210 0.620 5.370 1.520 ;
      RECT 0.335 0.735 0.625 0.945 ;
      RECT 1.255 0.735 1.955 0.945 ;
      RECT 2.995 0.735 3.285 0.945 ;
      RECT 3.915 0.735 4.615 0.945 ;
      RECT 1.955 0.760 2.300 0.920 ;
      RECT 4.615 0.760 4.960 0.920 ;
      RECT 2.140 0.920 2.300 2.440 ;
      RECT 4.800 0.920 4.960 2.020 ;
      RECT 1.320 0.945 1.480 1.640 ;
      RECT 1.730 0.945 1.890 1.160 ;
      RECT 3.980 0.945 4.140 1.640 ;
      RECT 4.390 0.945 4.550 1.160 ;
      RECT 0.815 1.100 1.105 1.420 ;
      RECT 0.690 1.160 0.815 1.320 ;
      RECT 1.680 1.160 1.940 1.320 ;
      RECT 2.710 1.160 3.440 1.320 ;
      RECT 4.340 1.160 4.600 1.320 ;
      RECT 2.485 1.520 2.775 1.840 ;
      RECT 4.325 1.520 4.615 1.840 ;
      RECT 5.145 1.520 5.435 1.840 ;
      RECT 0.690 1.640 1.480 1.800 ;
      RECT 3.350 1.640 4.140 1.800 ;
      RECT 0.335 1.995 0.625 2.205 ;
      RECT 2.995 1.995 3.285 2.205 ;
      RECT 4.800 2.020 5.210 2.180 ;
      RECT 5.210 2.020 5.370 2.340 ;
      RECT 2.550 2.080 2.710 2.600 ;
      RECT 0.365 2.205 0.595 2.340 ;
      RECT 3.025 2.205 3.255 2.340 ;
      RECT 2.140 2.440 2.550 2.600 ;
    LAYER Via1 ;
      RECT 0.385 0.745 0.575 0.935 ;
      RECT 1.305 0.745 1.495 0.935 ;
      RECT 1.715 0.745 1.905 0.935 ;
      RECT 3.045 0.745 3.235 0.935 ;
      RECT 3.965 0.745 4.155 0.935 ;
      RECT 4.375 0.745 4.565 0.935 ;
      RECT 0.865 1.165 1.055 1.355 ;
      RECT 1.715 1.585 1.905 1.775 ;
      RECT 2.535 1.585 2.725 1.775 ;
      RECT 4.375 1.585 4.565 1.775 ;
      RECT 5.195 1.585 5.385 1.775 ;
      RECT 0.385 2.005 0.575 2.195 ;
      RECT 3.045 2.005 3.235 2.195 ;
    LAYER Metal2 ;
      RECT 0.335 0.740 1.955 0.940 ;
      RECT 2.995 0.740 4.615 0.940 ;
      RECT 2.485 1.580 4.615 1.780 ;
      RECT 5.145 1.580 5.435 1.780 ;
      RECT 2.530 1.780 2.730 2.200 ;
      RECT 5.190 1.780 5.390 2.200 ;
      RECT 0.335 2.000 2.530 2.200 ;
      RECT 2.995 2.000 5.190 2.200 ;
  END
END skr_stretch_x1

END LIBRARY
