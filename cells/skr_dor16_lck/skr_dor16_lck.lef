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
        RECT 0.520 2.490 17.575 2.650 ;
        RECT 1.975 2.650 2.135 3.040 ;
        RECT 2.995 2.650 3.155 3.040 ;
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
        RECT 3.100 1.590 3.395 1.900 ;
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
  END
END skr_dor16_lck

END LIBRARY
