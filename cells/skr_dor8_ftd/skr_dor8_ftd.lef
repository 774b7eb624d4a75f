VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_dor8_ftd
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_dor8_ftd 0 0 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.590 1.590 2.890 1.900 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.100 1.590 3.400 3.340 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.610 1.590 3.910 3.340 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.120 1.590 4.420 3.340 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.630 1.590 4.930 3.340 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.130 1.590 5.430 3.340 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.610 1.590 5.910 3.340 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0754 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.090 1.590 6.390 3.340 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.930 1.590 2.410 1.900 ;
    END
  END CLK
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0390 LAYER Metal1 ;
    ANTENNADIFFAREA 0.5610 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 0.500 0.560 2.680 ;
        RECT 0.560 1.590 1.410 1.900 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 2.080 1.155 3.560 ;
        RECT 2.270 2.080 2.430 3.560 ;
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
        RECT 0.995 0.220 1.155 0.760 ;
        RECT 1.590 0.220 1.750 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.270 0.440 6.415 0.600 ;
      RECT 6.415 0.440 6.575 0.760 ;
      RECT 2.270 0.600 2.430 0.760 ;
      RECT 3.355 0.600 3.515 0.760 ;
      RECT 4.375 0.600 4.535 0.760 ;
      RECT 5.395 0.600 5.555 0.760 ;
      RECT 2.845 0.780 3.005 1.150 ;
      RECT 3.865 0.780 4.025 1.150 ;
      RECT 4.885 0.780 5.045 1.150 ;
      RECT 5.905 0.780 6.065 1.410 ;
      RECT 0.740 1.150 5.905 1.410 ;
      RECT 1.590 1.410 1.750 2.340 ;
  END
END skr_dor8_ftd

END LIBRARY
