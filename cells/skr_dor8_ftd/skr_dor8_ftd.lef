VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_ftd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_ftd 0 0 ;
  SIZE 8.160 BY 3.780 ;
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
        RECT 0.290 1.590 0.340 1.900 ;
        RECT 0.290 2.490 2.800 2.650 ;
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
        RECT 1.405 1.590 1.700 1.900 ;
      LAYER Metal2 ;
        RECT 0.880 1.190 1.450 1.390 ;
        RECT 1.450 1.190 1.650 1.645 ;
        RECT 1.405 1.645 1.695 1.845 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.590 2.210 1.900 ;
      LAYER Metal2 ;
        RECT 1.915 1.645 2.205 1.845 ;
        RECT 1.960 1.845 2.160 2.300 ;
        RECT 1.390 2.100 1.960 2.300 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.390 1.590 2.720 1.900 ;
      LAYER Metal2 ;
        RECT 1.905 1.190 2.475 1.390 ;
        RECT 2.475 1.190 2.675 1.645 ;
        RECT 2.430 1.645 2.720 1.845 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.070 1.590 3.370 1.900 ;
      LAYER Metal2 ;
        RECT 3.075 1.645 3.365 1.845 ;
        RECT 3.120 1.845 3.320 2.300 ;
        RECT 2.550 2.100 3.120 2.300 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.555 1.590 3.850 1.900 ;
      LAYER Metal2 ;
        RECT 3.030 1.190 3.600 1.390 ;
        RECT 3.600 1.190 3.800 1.890 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.035 1.590 4.330 1.900 ;
      LAYER Metal2 ;
        RECT 4.035 1.645 4.325 1.845 ;
        RECT 4.080 1.845 4.280 2.100 ;
        RECT 3.560 2.100 4.330 2.300 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 1.590 4.810 1.900 ;
      LAYER Metal2 ;
        RECT 4.040 1.190 4.810 1.390 ;
        RECT 4.560 1.390 4.760 1.890 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.995 1.590 5.290 1.900 ;
      LAYER Metal2 ;
        RECT 4.995 1.645 5.285 1.845 ;
        RECT 5.040 1.845 5.240 2.100 ;
        RECT 4.540 2.100 5.310 2.300 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7072 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.485 1.590 5.780 1.900 ;
      LAYER Metal2 ;
        RECT 5.020 1.190 5.790 1.390 ;
        RECT 5.530 1.390 5.730 1.890 ;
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
        RECT 5.875 2.830 6.035 3.560 ;
        RECT 6.895 2.830 7.055 3.560 ;
        RECT 0.000 3.560 8.160 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
        RECT 0.775 0.220 0.935 0.760 ;
        RECT 5.875 0.220 6.035 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.235 0.440 5.575 0.600 ;
      RECT 6.385 0.500 6.545 1.410 ;
      RECT 1.285 0.600 1.445 0.760 ;
      RECT 2.305 0.600 2.465 0.760 ;
      RECT 3.325 0.600 3.485 0.760 ;
      RECT 4.345 0.600 4.505 0.760 ;
      RECT 5.365 0.600 5.525 1.150 ;
      RECT 0.520 1.150 5.015 1.410 ;
      RECT 5.365 1.150 6.385 1.410 ;
      RECT 0.470 2.120 3.140 2.280 ;
      RECT 2.980 2.280 3.140 3.070 ;
      RECT 3.140 2.490 7.615 2.650 ;
      RECT 5.365 2.650 5.525 3.040 ;
      RECT 6.385 2.650 6.545 3.040 ;
      RECT 7.405 2.650 7.565 3.040 ;
    LAYER Via1 ;
      RECT 0.140 1.650 0.330 1.840 ;
      RECT 1.455 1.650 1.645 1.840 ;
      RECT 1.965 1.650 2.155 1.840 ;
      RECT 2.480 1.650 2.670 1.840 ;
      RECT 3.125 1.650 3.315 1.840 ;
      RECT 3.605 1.650 3.795 1.840 ;
      RECT 4.085 1.650 4.275 1.840 ;
      RECT 4.565 1.650 4.755 1.840 ;
      RECT 5.045 1.650 5.235 1.840 ;
      RECT 5.535 1.650 5.725 1.840 ;
  END
END skr_dor8_ftd

END LIBRARY
