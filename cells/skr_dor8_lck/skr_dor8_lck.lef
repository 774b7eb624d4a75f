VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_lck
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_lck 0 0 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    ANTENNADIFFAREA 0.6940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.335 0.810 12.595 0.970 ;
        RECT 12.385 0.970 12.545 2.650 ;
        RECT 12.545 1.590 12.595 1.900 ;
        RECT 0.520 2.490 12.385 2.650 ;
        RECT 1.975 2.650 2.135 3.040 ;
        RECT 2.995 2.650 3.155 3.040 ;
      LAYER Metal2 ;
        RECT 11.820 1.190 12.390 1.390 ;
        RECT 12.390 1.190 12.590 1.645 ;
        RECT 12.345 1.645 12.635 1.845 ;
    END
  END X
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 1.590 2.375 1.900 ;
      LAYER Metal2 ;
        RECT 1.995 1.645 2.285 1.845 ;
        RECT 2.040 1.845 2.240 2.300 ;
        RECT 1.470 2.100 2.040 2.300 ;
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
      LAYER Metal2 ;
        RECT 2.070 1.190 2.640 1.390 ;
        RECT 2.640 1.190 2.840 1.645 ;
        RECT 2.595 1.645 2.885 1.845 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.100 1.590 3.395 1.900 ;
      LAYER Metal2 ;
        RECT 3.100 1.645 3.390 1.845 ;
        RECT 3.145 1.845 3.345 2.300 ;
        RECT 2.575 2.100 3.145 2.300 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.610 1.590 3.905 1.900 ;
      LAYER Metal2 ;
        RECT 3.085 1.190 3.655 1.390 ;
        RECT 3.655 1.190 3.855 1.645 ;
        RECT 3.610 1.645 3.900 1.845 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.120 1.590 4.415 1.900 ;
      LAYER Metal2 ;
        RECT 4.120 1.645 4.410 1.845 ;
        RECT 4.165 1.845 4.365 2.300 ;
        RECT 3.595 2.100 4.165 2.300 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.630 1.590 4.925 1.900 ;
      LAYER Metal2 ;
        RECT 4.105 1.190 4.675 1.390 ;
        RECT 4.675 1.190 4.875 1.645 ;
        RECT 4.630 1.645 4.920 1.845 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.140 1.590 5.435 1.900 ;
      LAYER Metal2 ;
        RECT 5.140 1.645 5.430 1.845 ;
        RECT 5.185 1.845 5.385 2.300 ;
        RECT 4.615 2.100 5.185 2.300 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.650 1.590 5.945 1.900 ;
      LAYER Metal2 ;
        RECT 5.125 1.190 5.695 1.390 ;
        RECT 5.695 1.190 5.895 1.645 ;
        RECT 5.650 1.645 5.940 1.845 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3490 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.030 1.590 11.400 1.900 ;
      LAYER Metal2 ;
        RECT 11.070 1.645 11.360 1.845 ;
        RECT 11.115 1.845 11.315 2.300 ;
        RECT 10.545 2.100 11.115 2.300 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.825 2.830 0.985 3.560 ;
        RECT 1.465 2.830 1.625 3.560 ;
        RECT 2.485 2.830 2.645 3.560 ;
        RECT 5.710 2.830 5.870 3.560 ;
        RECT 10.425 2.830 10.585 3.560 ;
        RECT 12.465 2.830 12.625 3.560 ;
        RECT 0.000 3.560 12.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.960 0.220 ;
        RECT 0.520 0.220 0.680 0.760 ;
        RECT 11.495 0.220 11.655 0.810 ;
        RECT 11.445 0.810 11.705 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.960 0.440 8.600 0.600 ;
      RECT 8.780 0.440 10.840 0.600 ;
      RECT 1.960 0.600 2.120 0.760 ;
      RECT 2.980 0.600 3.140 0.760 ;
      RECT 4.000 0.600 4.160 0.760 ;
      RECT 5.020 0.600 5.180 0.760 ;
      RECT 6.040 0.600 6.200 0.760 ;
      RECT 8.780 0.600 8.940 0.810 ;
      RECT 9.800 0.600 9.960 0.810 ;
      RECT 10.680 0.600 10.840 2.120 ;
      RECT 6.380 0.810 7.010 0.970 ;
      RECT 8.730 0.810 8.990 0.970 ;
      RECT 9.750 0.810 10.010 0.970 ;
      RECT 0.180 1.150 0.340 3.070 ;
      RECT 0.340 1.150 7.825 1.410 ;
      RECT 8.135 1.150 10.500 1.410 ;
      RECT 1.190 2.120 12.205 2.280 ;
      RECT 7.150 2.830 7.310 3.090 ;
      RECT 11.525 2.830 11.685 3.090 ;
      RECT 6.380 2.880 7.150 3.040 ;
      RECT 11.685 2.880 12.205 3.040 ;
    LAYER Via1 ;
      RECT 2.045 1.650 2.235 1.840 ;
      RECT 2.645 1.650 2.835 1.840 ;
      RECT 3.150 1.650 3.340 1.840 ;
      RECT 3.660 1.650 3.850 1.840 ;
      RECT 4.170 1.650 4.360 1.840 ;
      RECT 4.680 1.650 4.870 1.840 ;
      RECT 5.190 1.650 5.380 1.840 ;
      RECT 5.700 1.650 5.890 1.840 ;
      RECT 11.120 1.650 11.310 1.840 ;
      RECT 12.395 1.650 12.585 1.840 ;
  END
END skr_dor8_lck

END LIBRARY
