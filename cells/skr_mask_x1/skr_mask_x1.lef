VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_mask_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_mask_x1 0 0 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.520 3.985 1.840 ;
        RECT 3.010 1.640 3.230 1.800 ;
        RECT 3.230 1.640 3.390 2.020 ;
        RECT 3.760 1.840 3.920 2.180 ;
        RECT 3.230 2.020 3.740 2.180 ;
        RECT 3.740 2.020 3.760 2.340 ;
        RECT 3.760 2.180 3.900 2.340 ;
      LAYER Metal2 ;
        RECT 3.695 0.740 3.985 0.940 ;
        RECT 3.740 0.940 3.940 1.580 ;
        RECT 3.695 1.580 3.985 1.780 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3150 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.720 0.500 2.880 0.735 ;
        RECT 2.655 0.735 2.945 0.945 ;
        RECT 2.945 0.760 2.960 0.920 ;
      LAYER Metal2 ;
        RECT 2.655 0.740 2.945 0.940 ;
        RECT 2.700 0.940 2.900 1.580 ;
        RECT 2.700 1.580 2.980 1.780 ;
        RECT 2.780 1.780 2.980 2.000 ;
        RECT 2.735 2.000 3.025 2.200 ;
    END
  END QN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.605 1.290 1.835 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1872 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.100 1.585 1.420 ;
        RECT 0.605 1.160 1.295 1.320 ;
        RECT 1.585 1.160 1.770 1.320 ;
      LAYER Metal2 ;
        RECT 1.295 1.160 1.585 1.360 ;
        RECT 1.370 1.360 1.570 2.420 ;
        RECT 1.370 2.420 1.820 2.620 ;
        RECT 1.820 2.420 2.020 2.840 ;
        RECT 1.820 2.840 2.605 3.040 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 2.200 1.070 3.560 ;
        RECT 3.230 2.380 3.390 3.560 ;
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
        RECT 0.910 0.220 1.070 0.760 ;
        RECT 3.230 0.220 3.390 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.500 0.560 0.735 ;
      RECT 1.970 0.500 2.130 0.735 ;
      RECT 3.740 0.500 3.900 0.735 ;
      RECT 0.335 0.735 0.625 0.945 ;
      RECT 1.905 0.735 2.195 0.945 ;
      RECT 3.695 0.735 3.985 0.945 ;
      RECT 3.215 1.100 3.505 1.420 ;
      RECT 1.970 1.160 2.590 1.320 ;
      RECT 3.505 1.160 3.610 1.320 ;
      RECT 1.970 1.320 2.130 1.800 ;
      RECT 0.335 1.520 0.625 1.840 ;
      RECT 1.475 1.640 1.970 1.800 ;
      RECT 2.330 1.640 2.590 1.800 ;
      RECT 1.475 1.800 1.480 2.780 ;
      RECT 1.480 1.800 1.635 2.180 ;
      RECT 2.380 1.800 2.540 2.780 ;
      RECT 0.400 1.840 0.560 2.340 ;
      RECT 1.905 1.995 2.195 2.205 ;
      RECT 2.735 1.995 2.880 2.340 ;
      RECT 2.880 1.995 3.025 2.255 ;
      RECT 1.320 2.020 1.475 2.780 ;
      RECT 2.720 2.020 2.735 2.340 ;
      RECT 1.935 2.205 2.165 2.340 ;
      RECT 1.255 2.780 1.475 3.100 ;
      RECT 1.475 2.780 1.545 3.100 ;
      RECT 2.315 2.780 2.605 3.100 ;
    LAYER Metal2 ;
      RECT 0.335 0.740 0.625 0.940 ;
      RECT 1.905 0.740 2.195 0.940 ;
      RECT 0.380 0.940 0.580 1.580 ;
      RECT 1.950 0.940 2.150 2.000 ;
      RECT 3.215 1.160 3.505 1.360 ;
      RECT 3.260 1.360 3.460 2.420 ;
      RECT 0.335 1.580 0.625 1.780 ;
      RECT 0.380 1.780 0.580 2.840 ;
      RECT 1.905 2.000 2.300 2.200 ;
      RECT 2.300 2.000 2.500 2.420 ;
      RECT 2.300 2.420 3.460 2.620 ;
      RECT 0.380 2.840 1.545 3.040 ;
  END
END skr_mask_x1

END LIBRARY
