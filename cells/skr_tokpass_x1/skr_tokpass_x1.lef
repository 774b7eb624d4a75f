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
        RECT 0.400 0.740 0.560 1.100 ;
        RECT 0.335 1.100 0.625 1.420 ;
      LAYER Metal2 ;
        RECT 0.335 1.160 0.625 1.360 ;
        RECT 0.380 1.360 0.580 2.420 ;
        RECT 0.335 2.420 0.625 2.620 ;
    END
  END TO
  PIN GNT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5220 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.210 0.500 4.370 2.340 ;
        RECT 4.370 0.760 4.400 0.920 ;
    END
  END GNT
  PIN TI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.320 1.160 2.820 1.320 ;
        RECT 2.320 1.320 2.480 1.800 ;
        RECT 1.710 1.640 2.320 1.800 ;
        RECT 1.760 1.800 2.090 2.180 ;
    END
  END TI
  PIN REQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1716 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.100 3.985 1.420 ;
        RECT 3.240 1.160 3.695 1.320 ;
      LAYER Metal2 ;
        RECT 3.695 1.160 3.985 1.360 ;
        RECT 3.780 1.360 3.980 1.780 ;
        RECT 3.980 1.580 4.945 1.780 ;
    END
  END REQ
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.440 2.080 2.600 3.560 ;
        RECT 3.460 2.080 3.620 3.560 ;
        RECT 5.230 2.200 5.390 3.560 ;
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
        RECT 3.460 0.220 3.620 0.760 ;
        RECT 5.230 0.220 5.390 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.440 0.500 2.600 0.735 ;
      RECT 4.720 0.500 4.880 1.160 ;
      RECT 1.865 0.615 2.155 0.945 ;
      RECT 2.375 0.735 2.665 0.945 ;
      RECT 1.295 1.100 1.585 1.420 ;
      RECT 5.135 1.100 5.425 1.420 ;
      RECT 1.200 1.160 1.295 1.320 ;
      RECT 4.720 1.160 5.135 1.320 ;
      RECT 0.815 1.520 1.040 2.180 ;
      RECT 1.040 1.520 1.105 1.840 ;
      RECT 2.885 1.520 3.175 1.840 ;
      RECT 4.655 1.520 4.945 1.840 ;
      RECT 0.690 1.640 0.815 1.800 ;
      RECT 3.175 1.640 3.840 1.800 ;
      RECT 4.945 1.640 5.100 1.800 ;
      RECT 0.740 1.800 0.815 2.180 ;
      RECT 2.950 1.840 3.110 2.340 ;
      RECT 1.040 2.020 1.410 2.180 ;
      RECT 1.250 2.180 1.410 2.600 ;
      RECT 1.410 2.200 1.420 2.600 ;
      RECT 4.720 2.200 4.880 2.360 ;
      RECT 0.335 2.360 0.625 2.680 ;
      RECT 4.655 2.360 4.945 2.680 ;
      RECT 1.420 2.380 1.580 2.640 ;
    LAYER Metal2 ;
      RECT 0.860 0.740 1.060 1.580 ;
      RECT 1.060 0.740 2.155 0.940 ;
      RECT 2.375 0.740 3.130 0.940 ;
      RECT 2.930 0.940 3.130 1.580 ;
      RECT 1.295 1.160 2.300 1.360 ;
      RECT 2.300 1.160 2.500 1.580 ;
      RECT 5.135 1.160 5.425 1.360 ;
      RECT 5.180 1.360 5.380 2.200 ;
      RECT 0.815 1.580 1.105 1.780 ;
      RECT 2.300 1.580 2.620 1.780 ;
      RECT 2.885 1.580 3.175 1.780 ;
      RECT 2.420 1.780 2.620 2.000 ;
      RECT 2.420 2.000 5.180 2.200 ;
      RECT 4.700 2.200 4.900 2.420 ;
      RECT 4.655 2.420 4.945 2.620 ;
  END
END skr_tokpass_x1

END LIBRARY
