VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_ck
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_ck 0 0 ;
  SIZE 6.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0585 LAYER Metal1 ;
    ANTENNADIFFAREA 0.9197 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.500 0.340 0.760 ;
        RECT 0.130 0.760 0.290 2.650 ;
        RECT 0.290 1.590 0.340 1.900 ;
        RECT 0.290 2.490 2.290 2.650 ;
        RECT 0.180 2.650 0.340 3.040 ;
        RECT 1.285 2.650 1.445 3.040 ;
      LAYER Metal2 ;
        RECT 0.135 1.600 0.335 2.300 ;
        RECT 0.335 2.100 0.905 2.300 ;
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
      LAYER Metal2 ;
        RECT 0.375 1.190 0.945 1.390 ;
        RECT 0.945 1.190 1.145 1.645 ;
        RECT 0.900 1.645 1.190 1.845 ;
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
      LAYER Metal2 ;
        RECT 1.410 1.645 1.700 1.845 ;
        RECT 1.455 1.845 1.655 2.100 ;
        RECT 1.115 2.100 1.885 2.300 ;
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
      LAYER Metal2 ;
        RECT 1.390 1.190 1.960 1.390 ;
        RECT 1.960 1.190 2.160 1.645 ;
        RECT 1.915 1.645 2.205 1.845 ;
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
      LAYER Metal2 ;
        RECT 2.580 1.645 2.870 1.845 ;
        RECT 2.625 1.845 2.825 2.100 ;
        RECT 2.105 2.100 2.875 2.300 ;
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
      LAYER Metal2 ;
        RECT 2.555 1.190 3.125 1.390 ;
        RECT 3.125 1.190 3.325 1.645 ;
        RECT 3.080 1.645 3.370 1.845 ;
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
      LAYER Metal2 ;
        RECT 3.600 1.600 3.800 2.100 ;
        RECT 3.085 2.100 3.855 2.300 ;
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
      LAYER Metal2 ;
        RECT 3.560 1.190 4.330 1.390 ;
        RECT 4.080 1.390 4.280 1.645 ;
        RECT 4.035 1.645 4.325 1.845 ;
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
      LAYER Metal2 ;
        RECT 4.560 1.600 4.760 2.100 ;
        RECT 4.065 2.100 4.835 2.300 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3034 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.270 1.590 5.740 1.900 ;
      LAYER Metal2 ;
        RECT 4.835 1.190 5.405 1.390 ;
        RECT 5.405 1.190 5.605 1.645 ;
        RECT 5.360 1.645 5.650 1.845 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.295 2.460 5.455 3.560 ;
        RECT 0.775 2.830 0.935 3.560 ;
        RECT 1.795 2.830 1.955 3.560 ;
        RECT 3.915 2.830 4.075 3.560 ;
        RECT 0.000 3.560 6.720 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.720 0.220 ;
        RECT 0.780 0.220 0.940 0.760 ;
        RECT 1.800 0.220 1.960 0.760 ;
        RECT 2.820 0.220 2.980 0.760 ;
        RECT 3.840 0.220 4.000 0.760 ;
        RECT 4.860 0.220 5.020 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 6.300 0.500 6.460 2.280 ;
      RECT 1.290 0.810 1.450 1.150 ;
      RECT 2.310 0.810 2.470 1.150 ;
      RECT 3.330 0.810 3.490 1.150 ;
      RECT 4.350 0.810 4.510 1.410 ;
      RECT 0.520 1.150 4.350 1.410 ;
      RECT 0.470 2.120 2.470 2.280 ;
      RECT 2.470 2.120 2.630 2.490 ;
      RECT 3.580 2.120 6.300 2.280 ;
      RECT 5.865 2.280 6.025 2.700 ;
      RECT 2.470 2.490 4.635 2.650 ;
      RECT 2.470 2.650 2.630 3.070 ;
      RECT 2.980 2.650 3.140 2.700 ;
      RECT 4.425 2.650 4.585 3.040 ;
    LAYER Via1 ;
      RECT 0.140 1.650 0.330 1.840 ;
      RECT 0.950 1.650 1.140 1.840 ;
      RECT 1.460 1.650 1.650 1.840 ;
      RECT 1.965 1.650 2.155 1.840 ;
      RECT 2.630 1.650 2.820 1.840 ;
      RECT 3.130 1.650 3.320 1.840 ;
      RECT 3.605 1.650 3.795 1.840 ;
      RECT 4.085 1.650 4.275 1.840 ;
      RECT 4.565 1.650 4.755 1.840 ;
      RECT 5.410 1.650 5.600 1.840 ;
  END
END skr_dor8_ck

END LIBRARY
