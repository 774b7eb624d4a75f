VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_mask_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_mask_x1 0 0 ;
  SIZE 5.280 BY 3.780 ;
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
        RECT 4.655 1.520 4.945 1.840 ;
        RECT 4.415 1.615 4.655 1.825 ;
        RECT 4.945 1.615 5.185 1.825 ;
        RECT 3.970 1.640 4.415 1.800 ;
        RECT 4.700 1.840 4.860 2.340 ;
      LAYER Metal2 ;
        RECT 4.635 0.740 4.925 0.940 ;
        RECT 4.680 0.940 4.880 1.580 ;
        RECT 4.655 1.580 4.945 1.780 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6606 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.680 2.200 3.840 2.360 ;
        RECT 3.615 2.360 3.905 2.680 ;
        RECT 2.975 2.415 3.615 2.625 ;
      LAYER Metal2 ;
        RECT 3.695 0.740 3.985 0.940 ;
        RECT 3.740 0.940 3.940 2.420 ;
        RECT 3.615 2.420 3.940 2.620 ;
    END
  END QN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.615 0.865 1.825 ;
        RECT 0.865 1.640 1.290 1.800 ;
    END
  END D
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1872 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.520 3.505 1.840 ;
        RECT 2.945 1.640 3.105 2.180 ;
        RECT 3.105 1.640 3.215 1.985 ;
        RECT 2.575 2.020 2.945 2.180 ;
        RECT 2.575 2.180 2.735 2.835 ;
        RECT 2.495 2.835 3.265 3.045 ;
      LAYER Metal2 ;
        RECT 1.495 0.740 3.260 0.940 ;
        RECT 3.260 0.740 3.460 1.580 ;
        RECT 3.215 1.580 3.505 1.780 ;
    END
  END EN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 2.200 1.070 3.560 ;
        RECT 4.190 2.380 4.350 3.560 ;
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
        RECT 0.910 0.220 1.070 0.760 ;
        RECT 4.190 0.220 4.350 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.500 0.560 0.735 ;
      RECT 2.210 0.500 2.370 0.920 ;
      RECT 3.680 0.500 3.840 0.735 ;
      RECT 4.700 0.500 4.860 0.735 ;
      RECT 0.335 0.735 0.625 0.945 ;
      RECT 1.495 0.735 1.785 0.945 ;
      RECT 3.680 0.735 3.985 0.920 ;
      RECT 4.635 0.735 4.925 0.945 ;
      RECT 1.250 0.760 1.495 0.945 ;
      RECT 2.370 0.760 3.440 0.920 ;
      RECT 2.210 0.920 2.480 1.320 ;
      RECT 3.280 0.920 3.440 1.320 ;
      RECT 3.695 0.920 3.985 0.945 ;
      RECT 1.250 0.945 1.635 1.160 ;
      RECT 2.735 1.100 3.025 1.420 ;
      RECT 0.690 1.160 1.770 1.320 ;
      RECT 3.025 1.160 3.070 1.320 ;
      RECT 3.440 1.160 4.570 1.320 ;
      RECT 2.210 1.320 2.370 2.340 ;
      RECT 1.495 1.520 1.785 1.840 ;
      RECT 0.400 2.200 0.560 2.780 ;
      RECT 0.335 2.780 0.625 3.100 ;
    LAYER Via1 ;
      RECT 0.385 0.745 0.575 0.935 ;
      RECT 1.545 0.745 1.735 0.935 ;
      RECT 3.745 0.745 3.935 0.935 ;
      RECT 4.685 0.745 4.875 0.935 ;
      RECT 2.785 1.165 2.975 1.355 ;
      RECT 1.545 1.585 1.735 1.775 ;
      RECT 3.265 1.585 3.455 1.775 ;
      RECT 4.705 1.585 4.895 1.775 ;
      RECT 3.665 2.425 3.855 2.615 ;
      RECT 0.385 2.845 0.575 3.035 ;
    LAYER Metal2 ;
      RECT 0.335 0.740 1.260 0.940 ;
      RECT 1.060 0.940 1.260 1.160 ;
      RECT 1.060 1.160 1.345 1.360 ;
      RECT 1.345 1.160 1.740 1.580 ;
      RECT 1.740 1.160 3.025 1.360 ;
      RECT 1.145 1.360 1.345 2.840 ;
      RECT 1.345 1.580 1.495 1.930 ;
      RECT 1.495 1.580 1.785 1.780 ;
      RECT 0.335 2.840 1.345 3.040 ;
  END
END skr_mask_x1

END LIBRARY
