VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor16_df
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor16_df 0 0 ;
  SIZE 14.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2254 LAYER Metal1 ;
    ANTENNADIFFAREA 0.9316 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 0.500 0.850 0.760 ;
        RECT 0.640 0.760 0.800 2.650 ;
        RECT 0.800 1.590 1.705 1.900 ;
        RECT 0.800 2.490 10.590 2.650 ;
        RECT 0.690 2.650 0.850 3.040 ;
        RECT 1.795 2.650 1.955 3.040 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.590 2.245 1.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 1.590 2.890 1.900 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 1.590 3.370 1.900 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.555 1.590 3.850 1.900 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.035 1.590 4.330 1.900 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.515 1.590 4.810 1.900 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.010 1.590 5.305 1.900 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.520 1.590 5.815 1.900 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.030 1.590 6.325 1.900 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.540 1.590 6.835 1.900 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.050 1.590 7.345 1.900 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.560 1.590 7.855 1.900 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.070 1.590 8.365 1.900 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.580 1.590 8.875 1.900 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.090 1.590 9.385 1.900 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.590 1.590 9.895 1.900 ;
    END
  END A15
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4576 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.730 1.590 12.025 1.900 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 2.830 1.445 3.560 ;
        RECT 2.305 2.830 2.465 3.560 ;
        RECT 9.660 2.830 9.820 3.560 ;
        RECT 12.120 2.830 12.280 3.560 ;
        RECT 13.140 2.830 13.300 3.560 ;
        RECT 0.000 3.560 14.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 14.400 0.220 ;
        RECT 0.180 0.220 0.340 0.760 ;
        RECT 1.290 0.220 1.450 0.760 ;
        RECT 10.505 0.220 10.665 0.760 ;
        RECT 11.610 0.220 11.770 0.760 ;
        RECT 12.630 0.220 12.790 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.780 0.440 10.200 0.600 ;
      RECT 1.830 0.600 1.990 0.760 ;
      RECT 2.850 0.600 3.010 0.760 ;
      RECT 3.870 0.600 4.030 0.760 ;
      RECT 4.890 0.600 5.050 0.760 ;
      RECT 5.910 0.600 6.070 0.760 ;
      RECT 6.930 0.600 7.090 0.760 ;
      RECT 7.950 0.600 8.110 0.760 ;
      RECT 8.970 0.600 9.130 0.760 ;
      RECT 9.990 0.600 10.150 1.150 ;
      RECT 11.100 0.780 11.260 3.070 ;
      RECT 12.120 0.780 12.280 1.410 ;
      RECT 1.030 1.150 9.640 1.410 ;
      RECT 9.990 1.150 10.920 1.410 ;
      RECT 11.260 1.150 12.120 1.410 ;
      RECT 0.980 2.120 11.100 2.280 ;
      RECT 11.260 2.490 13.860 2.650 ;
      RECT 11.610 2.650 11.770 3.040 ;
      RECT 12.630 2.650 12.790 3.040 ;
      RECT 13.650 2.650 13.810 3.040 ;
  END
END skr_dor16_df

END LIBRARY
