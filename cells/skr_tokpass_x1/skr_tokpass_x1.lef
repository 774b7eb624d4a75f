VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_tokpass_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_tokpass_x1 0 0 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN TO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.865 2.205 ;
        RECT 0.400 2.205 0.560 2.340 ;
      LAYER Metal2 ;
        RECT 0.335 1.160 0.625 1.360 ;
        RECT 0.380 1.360 0.580 2.000 ;
        RECT 0.335 2.000 0.625 2.200 ;
    END
  END TO
  PIN GNT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.520 4.450 1.840 ;
        RECT 4.450 1.520 4.465 1.825 ;
        RECT 3.935 1.615 4.175 1.825 ;
        RECT 4.465 1.615 4.705 1.825 ;
        RECT 4.450 1.825 4.610 2.340 ;
      LAYER Metal2 ;
        RECT 4.220 0.740 4.675 0.940 ;
        RECT 4.220 0.940 4.420 1.580 ;
        RECT 4.175 1.580 4.465 1.780 ;
    END
  END GNT
  PIN TI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.135 3.265 1.345 ;
        RECT 1.710 1.160 2.495 1.320 ;
    END
  END TI
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1716 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.165 1.160 5.680 1.320 ;
        RECT 5.680 1.160 5.840 1.520 ;
        RECT 5.615 1.520 5.905 1.840 ;
        RECT 5.375 1.615 5.615 1.825 ;
        RECT 5.905 1.615 6.145 1.825 ;
      LAYER Metal2 ;
        RECT 5.615 1.580 5.905 1.780 ;
        RECT 5.660 1.780 5.860 3.040 ;
        RECT 3.465 2.840 5.660 3.040 ;
    END
  END REQ
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.440 2.080 2.600 3.560 ;
        RECT 3.940 2.080 4.100 3.560 ;
        RECT 5.470 2.200 5.630 3.560 ;
        RECT 0.910 2.380 1.070 3.560 ;
        RECT 1.930 2.380 2.090 3.560 ;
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
        RECT 3.940 0.220 4.100 0.760 ;
        RECT 5.470 0.220 5.630 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.440 0.500 2.600 0.920 ;
      RECT 4.450 0.500 4.610 0.735 ;
      RECT 4.960 0.500 5.120 0.735 ;
      RECT 1.775 0.735 2.065 0.945 ;
      RECT 4.385 0.735 4.675 0.945 ;
      RECT 4.895 0.735 5.185 0.945 ;
      RECT 0.400 0.740 0.560 1.100 ;
      RECT 2.065 0.760 2.260 0.920 ;
      RECT 2.600 0.760 3.690 0.920 ;
      RECT 3.530 0.920 3.690 1.100 ;
      RECT 0.335 1.100 0.625 1.420 ;
      RECT 1.015 1.100 1.305 1.420 ;
      RECT 3.465 1.100 3.755 1.420 ;
      RECT 3.755 1.160 4.405 1.320 ;
      RECT 1.865 1.520 2.155 1.840 ;
      RECT 4.895 1.520 5.185 1.840 ;
      RECT 0.690 1.640 1.250 1.800 ;
      RECT 1.250 1.640 1.410 2.020 ;
      RECT 3.480 1.640 3.740 1.800 ;
      RECT 3.530 1.800 3.690 2.780 ;
      RECT 1.930 1.840 2.090 2.180 ;
      RECT 4.960 1.840 5.120 2.360 ;
      RECT 2.955 1.995 3.190 2.205 ;
      RECT 3.190 1.995 3.245 2.340 ;
      RECT 1.250 2.020 1.930 2.180 ;
      RECT 3.245 2.020 3.350 2.340 ;
      RECT 1.420 2.180 1.580 2.340 ;
      RECT 4.895 2.360 5.185 2.680 ;
      RECT 3.465 2.780 3.755 3.100 ;
    LAYER Via1 ;
      RECT 1.825 0.745 2.015 0.935 ;
      RECT 4.435 0.745 4.625 0.935 ;
      RECT 4.945 0.745 5.135 0.935 ;
      RECT 0.385 1.165 0.575 1.355 ;
      RECT 1.065 1.165 1.255 1.355 ;
      RECT 3.515 1.165 3.705 1.355 ;
      RECT 1.915 1.585 2.105 1.775 ;
      RECT 4.225 1.585 4.415 1.775 ;
      RECT 4.945 1.585 5.135 1.775 ;
      RECT 5.665 1.585 5.855 1.775 ;
      RECT 0.385 2.005 0.575 2.195 ;
      RECT 3.005 2.005 3.195 2.195 ;
      RECT 4.945 2.425 5.135 2.615 ;
      RECT 3.515 2.845 3.705 3.035 ;
    LAYER Metal2 ;
      RECT 1.775 0.740 2.065 0.940 ;
      RECT 4.895 0.740 5.185 0.940 ;
      RECT 1.820 0.940 2.020 1.160 ;
      RECT 4.940 0.940 5.140 1.580 ;
      RECT 1.015 1.160 1.345 1.360 ;
      RECT 1.820 1.160 2.110 1.360 ;
      RECT 3.465 1.160 3.755 1.360 ;
      RECT 1.145 1.360 1.345 1.580 ;
      RECT 1.910 1.360 2.110 1.580 ;
      RECT 3.510 1.360 3.710 2.000 ;
      RECT 1.145 1.580 1.600 1.780 ;
      RECT 1.865 1.580 2.155 1.780 ;
      RECT 4.895 1.580 5.185 1.780 ;
      RECT 1.400 1.780 1.600 2.620 ;
      RECT 2.955 2.000 3.710 2.200 ;
      RECT 1.600 2.420 5.185 2.620 ;
  END
END skr_tokpass_x1

END LIBRARY
