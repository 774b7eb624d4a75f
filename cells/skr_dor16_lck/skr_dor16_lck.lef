VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor16_lck
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor16_lck 0 0 ;
  SIZE 18.240 BY 3.780 ;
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
        RECT 17.525 0.810 17.785 0.970 ;
        RECT 17.575 0.970 17.735 2.650 ;
        RECT 17.735 1.590 17.785 1.900 ;
        RECT 0.520 2.490 17.575 2.650 ;
        RECT 1.975 2.650 2.135 3.040 ;
        RECT 2.995 2.650 3.155 3.040 ;
      LAYER Metal2 ;
        RECT 17.010 1.190 17.580 1.390 ;
        RECT 17.580 1.190 17.780 1.645 ;
        RECT 17.535 1.645 17.825 1.845 ;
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
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.160 1.590 6.455 1.900 ;
      LAYER Metal2 ;
        RECT 6.160 1.645 6.450 1.845 ;
        RECT 6.205 1.845 6.405 2.300 ;
        RECT 5.635 2.100 6.205 2.300 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.670 1.590 6.965 1.900 ;
      LAYER Metal2 ;
        RECT 6.145 1.190 6.715 1.390 ;
        RECT 6.715 1.190 6.915 1.645 ;
        RECT 6.670 1.645 6.960 1.845 ;
    END
  END A9
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.180 1.590 7.475 1.900 ;
      LAYER Metal2 ;
        RECT 7.180 1.645 7.470 1.845 ;
        RECT 7.225 1.845 7.425 2.300 ;
        RECT 6.655 2.100 7.225 2.300 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.670 1.590 7.985 1.900 ;
      LAYER Metal2 ;
        RECT 7.155 1.190 7.725 1.390 ;
        RECT 7.725 1.190 7.925 1.645 ;
        RECT 7.680 1.645 7.970 1.845 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.335 1.590 8.650 1.900 ;
      LAYER Metal2 ;
        RECT 8.345 1.645 8.635 1.845 ;
        RECT 8.390 1.845 8.590 2.300 ;
        RECT 7.820 2.100 8.390 2.300 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.835 1.590 9.130 1.900 ;
      LAYER Metal2 ;
        RECT 8.310 1.190 8.880 1.390 ;
        RECT 8.880 1.190 9.080 1.890 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.315 1.590 9.610 1.900 ;
      LAYER Metal2 ;
        RECT 9.315 1.645 9.605 1.845 ;
        RECT 9.360 1.845 9.560 2.100 ;
        RECT 8.840 2.100 9.610 2.300 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.795 1.590 10.090 1.900 ;
      LAYER Metal2 ;
        RECT 9.320 1.190 10.090 1.390 ;
        RECT 9.840 1.390 10.040 1.890 ;
    END
  END A15
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3490 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.295 1.590 16.590 1.900 ;
      LAYER Metal2 ;
        RECT 16.295 1.645 16.585 1.845 ;
        RECT 16.340 1.845 16.540 2.300 ;
        RECT 15.770 2.100 16.340 2.300 ;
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
        RECT 9.790 2.830 9.950 3.560 ;
        RECT 15.615 2.830 15.775 3.560 ;
        RECT 17.655 2.830 17.815 3.560 ;
        RECT 0.000 3.560 18.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
        RECT 0.520 0.220 0.680 0.760 ;
        RECT 16.685 0.220 16.845 0.810 ;
        RECT 16.635 0.810 16.895 0.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.960 0.440 12.680 0.600 ;
      RECT 12.860 0.440 16.030 0.600 ;
      RECT 1.960 0.600 2.120 0.760 ;
      RECT 2.980 0.600 3.140 0.760 ;
      RECT 4.000 0.600 4.160 0.760 ;
      RECT 5.020 0.600 5.180 0.760 ;
      RECT 6.040 0.600 6.200 0.760 ;
      RECT 7.060 0.600 7.220 0.760 ;
      RECT 8.080 0.600 8.240 0.760 ;
      RECT 9.100 0.600 9.260 0.760 ;
      RECT 10.120 0.600 10.280 0.760 ;
      RECT 12.860 0.600 13.020 0.810 ;
      RECT 13.880 0.600 14.040 0.810 ;
      RECT 14.960 0.600 15.120 0.810 ;
      RECT 15.870 0.600 16.030 2.120 ;
      RECT 10.460 0.810 11.090 0.970 ;
      RECT 12.810 0.810 13.070 0.970 ;
      RECT 13.830 0.810 14.090 0.970 ;
      RECT 14.910 0.810 15.170 0.970 ;
      RECT 0.180 1.150 0.340 3.070 ;
      RECT 0.340 1.150 11.905 1.410 ;
      RECT 12.215 1.150 15.690 1.410 ;
      RECT 1.190 2.120 17.395 2.280 ;
      RECT 11.230 2.830 11.390 3.090 ;
      RECT 16.715 2.830 16.875 3.090 ;
      RECT 10.460 2.880 11.230 3.040 ;
      RECT 16.875 2.880 17.395 3.040 ;
    LAYER Via1 ;
      RECT 2.045 1.650 2.235 1.840 ;
      RECT 2.645 1.650 2.835 1.840 ;
      RECT 3.150 1.650 3.340 1.840 ;
      RECT 3.660 1.650 3.850 1.840 ;
      RECT 4.170 1.650 4.360 1.840 ;
      RECT 4.680 1.650 4.870 1.840 ;
      RECT 5.190 1.650 5.380 1.840 ;
      RECT 5.700 1.650 5.890 1.840 ;
      RECT 6.210 1.650 6.400 1.840 ;
      RECT 6.720 1.650 6.910 1.840 ;
      RECT 7.230 1.650 7.420 1.840 ;
      RECT 7.730 1.650 7.920 1.840 ;
      RECT 8.395 1.650 8.585 1.840 ;
      RECT 8.885 1.650 9.075 1.840 ;
      RECT 9.365 1.650 9.555 1.840 ;
      RECT 9.845 1.650 10.035 1.840 ;
      RECT 16.345 1.650 16.535 1.840 ;
      RECT 17.585 1.650 17.775 1.840 ;
  END
END skr_dor16_lck

END LIBRARY
