VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor16_df
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor16_df 0 0 ;
  SIZE 12.480 BY 3.780 ;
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
        RECT 0.290 2.490 10.080 2.650 ;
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
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.520 1.590 5.815 1.900 ;
      LAYER Metal2 ;
        RECT 5.045 1.190 5.815 1.390 ;
        RECT 5.565 1.390 5.765 1.645 ;
        RECT 5.520 1.645 5.810 1.845 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.030 1.590 6.325 1.900 ;
      LAYER Metal2 ;
        RECT 6.030 1.645 6.320 1.845 ;
        RECT 6.075 1.845 6.275 2.100 ;
        RECT 5.555 2.100 6.325 2.300 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.540 1.590 6.835 1.900 ;
      LAYER Metal2 ;
        RECT 6.065 1.190 6.835 1.390 ;
        RECT 6.585 1.390 6.785 1.645 ;
        RECT 6.540 1.645 6.830 1.845 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.050 1.590 7.345 1.900 ;
      LAYER Metal2 ;
        RECT 7.050 1.645 7.340 1.845 ;
        RECT 7.095 1.845 7.295 2.100 ;
        RECT 6.575 2.100 7.345 2.300 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.560 1.590 7.855 1.900 ;
      LAYER Metal2 ;
        RECT 7.085 1.190 7.855 1.390 ;
        RECT 7.605 1.390 7.805 1.645 ;
        RECT 7.560 1.645 7.850 1.845 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.070 1.590 8.365 1.900 ;
      LAYER Metal2 ;
        RECT 8.070 1.645 8.360 1.845 ;
        RECT 8.115 1.845 8.315 2.100 ;
        RECT 7.595 2.100 8.365 2.300 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.580 1.590 8.875 1.900 ;
      LAYER Metal2 ;
        RECT 8.105 1.190 8.875 1.390 ;
        RECT 8.625 1.390 8.825 1.645 ;
        RECT 8.580 1.645 8.870 1.845 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.090 1.590 9.385 1.900 ;
      LAYER Metal2 ;
        RECT 9.090 1.645 9.380 1.845 ;
        RECT 9.135 1.845 9.335 2.100 ;
        RECT 8.615 2.100 9.385 2.300 ;
    END
  END A15
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1144 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.030 1.590 11.515 1.900 ;
      LAYER Metal2 ;
        RECT 10.600 1.190 11.170 1.390 ;
        RECT 11.170 1.190 11.370 1.645 ;
        RECT 11.125 1.645 11.415 1.845 ;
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
        RECT 9.150 2.830 9.310 3.560 ;
        RECT 11.610 2.830 11.770 3.560 ;
        RECT 0.000 3.560 12.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 0.780 0.220 0.940 0.760 ;
        RECT 9.995 0.220 10.155 0.760 ;
        RECT 11.100 0.220 11.260 0.760 ;
        RECT 12.120 0.220 12.280 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.270 0.440 9.690 0.600 ;
      RECT 1.320 0.600 1.480 0.760 ;
      RECT 2.340 0.600 2.500 0.760 ;
      RECT 3.360 0.600 3.520 0.760 ;
      RECT 4.380 0.600 4.540 0.760 ;
      RECT 5.400 0.600 5.560 0.760 ;
      RECT 6.420 0.600 6.580 0.760 ;
      RECT 7.440 0.600 7.600 0.760 ;
      RECT 8.460 0.600 8.620 0.760 ;
      RECT 9.480 0.600 9.640 1.150 ;
      RECT 10.590 0.780 10.750 2.490 ;
      RECT 11.610 0.780 11.770 1.410 ;
      RECT 0.520 1.150 9.130 1.410 ;
      RECT 9.480 1.150 10.410 1.410 ;
      RECT 10.750 1.150 11.610 1.410 ;
      RECT 0.470 2.120 10.590 2.280 ;
      RECT 10.590 2.490 11.310 2.650 ;
      RECT 10.590 2.650 10.750 3.070 ;
      RECT 11.100 2.650 11.260 3.040 ;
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
      RECT 5.570 1.650 5.760 1.840 ;
      RECT 6.080 1.650 6.270 1.840 ;
      RECT 6.590 1.650 6.780 1.840 ;
      RECT 7.100 1.650 7.290 1.840 ;
      RECT 7.610 1.650 7.800 1.840 ;
      RECT 8.120 1.650 8.310 1.840 ;
      RECT 8.630 1.650 8.820 1.840 ;
      RECT 9.140 1.650 9.330 1.840 ;
      RECT 11.175 1.650 11.365 1.840 ;
  END
END skr_dor16_df

END LIBRARY
