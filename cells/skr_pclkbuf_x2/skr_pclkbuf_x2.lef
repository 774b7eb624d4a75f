VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_pclkbuf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_pclkbuf_x2 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8277 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.590 0.500 1.750 3.020 ;
        RECT 1.750 1.590 2.050 1.900 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1638 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 1.590 1.410 1.900 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 2.080 1.155 3.560 ;
        RECT 2.100 2.080 2.260 3.560 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.880 0.220 ;
        RECT 0.995 0.220 1.155 0.760 ;
        RECT 2.100 0.220 2.260 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.500 0.560 2.680 ;
      RECT 0.560 1.150 1.410 1.410 ;
  END
END skr_pclkbuf_x2

END LIBRARY
