VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_df
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_df 0 0 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2254 LAYER Metal1 ;
    ANTENNADIFFAREA 0.9549 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.130 0.500 0.340 0.760 ;
        RECT 0.130 0.760 0.290 2.650 ;
        RECT 0.290 1.590 1.195 1.900 ;
        RECT 0.290 2.490 6.000 2.650 ;
        RECT 0.180 2.650 0.340 3.040 ;
        RECT 1.285 2.650 1.445 3.040 ;
      LAYER Metal2 ;
        RECT 0.515 1.645 0.805 1.845 ;
        RECT 0.560 1.845 0.760 2.100 ;
        RECT 0.105 2.100 0.875 2.300 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.430 1.590 1.735 1.900 ;
      LAYER Metal2 ;
        RECT 0.910 1.190 1.480 1.390 ;
        RECT 1.480 1.190 1.680 1.645 ;
        RECT 1.435 1.645 1.725 1.845 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.085 1.590 2.410 1.900 ;
      LAYER Metal2 ;
        RECT 2.100 1.645 2.390 1.845 ;
        RECT 2.145 1.845 2.345 2.300 ;
        RECT 1.575 2.100 2.145 2.300 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 1.590 2.890 1.900 ;
      LAYER Metal2 ;
        RECT 2.075 1.190 2.645 1.390 ;
        RECT 2.645 1.190 2.845 1.645 ;
        RECT 2.600 1.645 2.890 1.845 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 1.590 3.370 1.900 ;
      LAYER Metal2 ;
        RECT 3.120 1.600 3.320 2.100 ;
        RECT 2.600 2.100 3.370 2.300 ;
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
        RECT 3.080 1.190 3.850 1.390 ;
        RECT 3.600 1.390 3.800 1.645 ;
        RECT 3.555 1.645 3.845 1.845 ;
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
        RECT 4.080 1.600 4.280 2.100 ;
        RECT 3.580 2.100 4.350 2.300 ;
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
        RECT 4.060 1.190 4.830 1.390 ;
        RECT 4.560 1.390 4.760 1.645 ;
        RECT 4.515 1.645 4.805 1.845 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.010 1.590 5.305 1.900 ;
      LAYER Metal2 ;
        RECT 5.015 1.645 5.305 1.845 ;
        RECT 5.060 1.845 5.260 2.100 ;
        RECT 4.560 2.100 5.330 2.300 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.140 1.590 7.435 1.900 ;
      LAYER Metal2 ;
        RECT 6.615 1.190 7.185 1.390 ;
        RECT 7.185 1.190 7.385 1.645 ;
        RECT 7.140 1.645 7.430 1.845 ;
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
        RECT 5.070 2.830 5.230 3.560 ;
        RECT 7.530 2.830 7.690 3.560 ;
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
        RECT 0.780 0.220 0.940 0.760 ;
        RECT 5.915 0.220 6.075 0.760 ;
        RECT 7.020 0.220 7.180 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.270 0.440 5.610 0.600 ;
      RECT 1.320 0.600 1.480 0.760 ;
      RECT 2.340 0.600 2.500 0.760 ;
      RECT 3.360 0.600 3.520 0.760 ;
      RECT 4.380 0.600 4.540 0.760 ;
      RECT 5.400 0.600 5.560 1.150 ;
      RECT 6.510 0.780 6.670 2.490 ;
      RECT 0.520 1.150 5.050 1.410 ;
      RECT 5.400 1.150 6.330 1.410 ;
      RECT 0.470 2.120 6.510 2.280 ;
      RECT 6.510 2.490 7.230 2.650 ;
      RECT 6.510 2.650 6.670 3.070 ;
      RECT 7.020 2.650 7.180 3.040 ;
    LAYER Via1 ;
      RECT 0.565 1.650 0.755 1.840 ;
      RECT 1.485 1.650 1.675 1.840 ;
      RECT 2.150 1.650 2.340 1.840 ;
      RECT 2.650 1.650 2.840 1.840 ;
      RECT 3.125 1.650 3.315 1.840 ;
      RECT 3.605 1.650 3.795 1.840 ;
      RECT 4.085 1.650 4.275 1.840 ;
      RECT 4.565 1.650 4.755 1.840 ;
      RECT 5.065 1.650 5.255 1.840 ;
      RECT 7.190 1.650 7.380 1.840 ;
  END
END skr_dor8_df

END LIBRARY
