VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_cntbit_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_cntbit_x1 0 0 ;
  SIZE 24.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.665 1.640 3.960 1.800 ;
        RECT 4.140 1.640 4.435 1.800 ;
        RECT 3.800 1.800 3.960 2.020 ;
        RECT 4.140 1.800 4.300 2.020 ;
        RECT 3.800 2.020 4.300 2.180 ;
    END
  END T
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.460 1.640 1.040 1.800 ;
    END
  END RST
  PIN LD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.910 1.160 11.490 1.320 ;
    END
  END LD
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.355 1.640 13.615 1.800 ;
        RECT 13.405 1.800 13.565 2.020 ;
        RECT 13.360 2.020 13.565 2.180 ;
    END
  END SI
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.225 0.735 20.515 0.945 ;
        RECT 20.080 0.760 20.225 0.920 ;
        RECT 20.515 0.760 20.620 0.945 ;
        RECT 20.460 0.945 20.620 1.160 ;
        RECT 20.410 1.160 20.670 1.320 ;
      LAYER Metal2 ;
        RECT 20.225 0.740 23.160 0.940 ;
        RECT 23.160 0.740 23.360 1.160 ;
        RECT 23.115 1.160 23.405 1.360 ;
    END
  END SCK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3784 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.580 0.620 9.740 1.160 ;
        RECT 9.520 1.160 9.740 1.320 ;
        RECT 9.520 1.320 9.680 2.020 ;
        RECT 8.765 1.640 9.520 1.800 ;
        RECT 10.805 1.640 11.065 1.800 ;
        RECT 10.855 1.800 11.015 2.180 ;
        RECT 9.520 2.020 10.160 2.180 ;
        RECT 10.160 2.020 10.250 2.340 ;
        RECT 10.250 2.020 10.855 2.180 ;
        RECT 10.000 2.180 10.160 3.020 ;
    END
  END Q
  PIN SO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3784 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.165 0.735 17.455 0.945 ;
        RECT 17.200 0.945 17.360 1.160 ;
        RECT 17.010 1.160 17.360 1.320 ;
      LAYER Metal2 ;
        RECT 17.165 0.740 18.865 0.940 ;
        RECT 17.660 0.940 17.860 1.580 ;
        RECT 17.660 1.580 18.865 1.780 ;
    END
  END SO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 2.400 1.070 3.560 ;
        RECT 1.930 2.400 2.090 3.560 ;
        RECT 2.950 2.400 3.110 3.560 ;
        RECT 3.970 2.400 4.130 3.560 ;
        RECT 4.990 2.400 5.150 3.560 ;
        RECT 6.520 2.400 6.680 3.560 ;
        RECT 7.540 2.400 7.700 3.560 ;
        RECT 8.560 2.400 8.720 3.560 ;
        RECT 9.580 2.400 9.740 3.560 ;
        RECT 10.600 2.400 10.760 3.560 ;
        RECT 11.620 2.400 11.780 3.560 ;
        RECT 12.640 2.400 12.800 3.560 ;
        RECT 13.660 2.400 13.820 3.560 ;
        RECT 14.170 2.400 14.330 3.560 ;
        RECT 15.190 2.400 15.350 3.560 ;
        RECT 16.210 2.400 16.370 3.560 ;
        RECT 16.720 2.400 16.880 3.560 ;
        RECT 17.740 2.400 17.900 3.560 ;
        RECT 18.760 2.400 18.920 3.560 ;
        RECT 19.780 2.400 19.940 3.560 ;
        RECT 20.800 2.400 20.960 3.560 ;
        RECT 21.820 2.400 21.980 3.560 ;
        RECT 22.330 2.400 22.490 3.560 ;
        RECT 23.350 2.400 23.510 3.560 ;
        RECT 0.000 3.560 24.000 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 24.000 0.220 ;
        RECT 0.910 0.220 1.070 0.760 ;
        RECT 3.970 0.220 4.130 0.760 ;
        RECT 7.540 0.220 7.700 0.760 ;
        RECT 10.600 0.220 10.760 0.760 ;
        RECT 12.640 0.220 12.800 0.760 ;
        RECT 15.190 0.220 15.350 0.760 ;
        RECT 17.740 0.220 17.900 0.760 ;
        RECT 20.800 0.220 20.960 0.760 ;
        RECT 23.350 0.220 23.510 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.620 0.560 1.100 ;
      RECT 1.930 0.620 2.090 1.100 ;
      RECT 11.565 0.620 11.835 0.735 ;
      RECT 12.130 0.620 12.290 1.160 ;
      RECT 13.660 0.620 13.820 1.160 ;
      RECT 14.170 0.620 14.330 0.920 ;
      RECT 16.210 0.620 16.370 1.100 ;
      RECT 16.665 0.620 16.935 0.735 ;
      RECT 18.760 0.620 18.865 0.945 ;
      RECT 18.865 0.620 18.920 0.940 ;
      RECT 21.820 0.620 21.980 1.160 ;
      RECT 22.330 0.620 22.490 0.920 ;
      RECT 1.355 0.735 1.410 1.160 ;
      RECT 1.410 0.735 1.645 0.945 ;
      RECT 4.585 0.735 4.875 0.945 ;
      RECT 5.285 0.735 5.725 0.945 ;
      RECT 6.455 0.735 6.510 1.800 ;
      RECT 6.510 0.735 6.745 0.945 ;
      RECT 7.055 0.735 7.345 0.945 ;
      RECT 8.855 0.735 9.295 0.945 ;
      RECT 10.025 0.735 10.260 0.945 ;
      RECT 10.260 0.735 10.315 1.320 ;
      RECT 11.555 0.735 11.845 0.945 ;
      RECT 16.655 0.735 16.945 0.945 ;
      RECT 18.575 0.735 18.760 0.945 ;
      RECT 6.010 0.740 6.170 1.320 ;
      RECT 1.250 0.760 1.355 1.160 ;
      RECT 2.320 0.760 2.650 0.920 ;
      RECT 6.350 0.760 6.455 1.640 ;
      RECT 10.315 0.760 10.420 1.160 ;
      RECT 14.330 0.760 14.960 0.920 ;
      RECT 19.120 0.760 19.480 0.920 ;
      RECT 22.490 0.760 22.640 1.100 ;
      RECT 2.320 0.920 2.480 2.440 ;
      RECT 14.800 0.920 14.960 1.320 ;
      RECT 19.120 0.920 19.280 1.995 ;
      RECT 22.480 0.920 22.490 1.420 ;
      RECT 4.650 0.945 4.810 1.160 ;
      RECT 7.120 0.945 7.280 1.320 ;
      RECT 0.335 1.100 0.625 1.420 ;
      RECT 1.775 1.100 2.090 1.320 ;
      RECT 4.160 1.100 4.450 1.420 ;
      RECT 8.240 1.100 8.530 1.420 ;
      RECT 16.145 1.100 16.435 1.420 ;
      RECT 18.095 1.100 18.385 1.420 ;
      RECT 19.460 1.100 19.750 1.420 ;
      RECT 20.905 1.100 21.195 1.420 ;
      RECT 22.415 1.100 22.480 1.420 ;
      RECT 22.490 1.100 22.705 1.420 ;
      RECT 23.115 1.100 23.405 1.420 ;
      RECT 1.200 1.160 1.460 1.320 ;
      RECT 3.155 1.160 4.160 1.320 ;
      RECT 4.650 1.160 6.010 1.320 ;
      RECT 6.860 1.160 7.120 1.320 ;
      RECT 10.315 1.160 10.555 1.320 ;
      RECT 11.920 1.160 12.290 1.320 ;
      RECT 13.660 1.160 14.000 1.320 ;
      RECT 14.960 1.160 15.570 1.320 ;
      RECT 18.385 1.160 18.630 1.320 ;
      RECT 19.750 1.160 20.160 1.320 ;
      RECT 21.820 1.160 22.160 1.320 ;
      RECT 1.775 1.320 2.065 1.420 ;
      RECT 3.205 1.320 3.365 1.995 ;
      RECT 5.680 1.320 5.840 2.180 ;
      RECT 6.860 1.320 7.020 2.180 ;
      RECT 11.920 1.320 12.080 2.020 ;
      RECT 13.840 1.320 14.000 1.995 ;
      RECT 15.280 1.320 15.440 2.020 ;
      RECT 22.000 1.320 22.160 2.180 ;
      RECT 20.970 1.420 21.130 1.640 ;
      RECT 2.735 1.520 3.025 1.840 ;
      RECT 5.095 1.520 5.385 1.840 ;
      RECT 7.220 1.520 7.510 1.840 ;
      RECT 7.730 1.520 8.020 1.840 ;
      RECT 9.935 1.520 10.225 1.840 ;
      RECT 11.385 1.520 11.675 1.840 ;
      RECT 12.320 1.520 12.610 1.840 ;
      RECT 14.785 1.520 15.075 1.840 ;
      RECT 18.575 1.520 18.865 1.840 ;
      RECT 21.500 1.520 21.790 1.840 ;
      RECT 1.625 1.640 1.885 1.800 ;
      RECT 2.730 1.640 2.735 1.800 ;
      RECT 6.215 1.640 6.455 1.800 ;
      RECT 6.725 1.640 6.860 1.800 ;
      RECT 9.870 1.640 9.935 1.800 ;
      RECT 12.810 1.640 13.105 1.800 ;
      RECT 14.000 1.640 14.550 1.800 ;
      RECT 15.905 1.640 16.200 1.800 ;
      RECT 16.975 1.640 17.135 1.995 ;
      RECT 17.135 1.640 17.610 1.800 ;
      RECT 17.860 1.640 18.120 1.800 ;
      RECT 19.560 1.640 19.820 1.800 ;
      RECT 20.070 1.640 21.265 1.800 ;
      RECT 22.160 1.640 22.795 1.800 ;
      RECT 1.675 1.800 1.835 2.020 ;
      RECT 12.810 1.800 12.970 2.180 ;
      RECT 16.040 1.800 16.200 2.020 ;
      RECT 17.910 1.800 18.070 2.180 ;
      RECT 19.610 1.800 19.770 1.995 ;
      RECT 18.640 1.840 18.800 2.180 ;
      RECT 0.335 1.995 0.625 2.205 ;
      RECT 3.140 1.995 3.430 2.205 ;
      RECT 13.775 1.995 14.065 2.205 ;
      RECT 16.910 1.995 17.200 2.205 ;
      RECT 19.055 1.995 19.345 2.205 ;
      RECT 19.610 1.995 19.715 2.180 ;
      RECT 19.715 1.995 20.005 2.205 ;
      RECT 22.775 1.995 23.065 2.205 ;
      RECT 1.675 2.020 2.320 2.180 ;
      RECT 4.650 2.020 5.330 2.180 ;
      RECT 5.330 2.020 5.490 2.440 ;
      RECT 5.840 2.020 6.170 2.180 ;
      RECT 7.020 2.020 9.070 2.180 ;
      RECT 9.070 2.020 9.230 2.340 ;
      RECT 11.920 2.020 12.810 2.180 ;
      RECT 14.850 2.020 15.010 2.440 ;
      RECT 15.010 2.020 15.440 2.180 ;
      RECT 16.040 2.020 16.910 2.180 ;
      RECT 17.400 2.020 17.560 2.220 ;
      RECT 17.560 2.020 17.910 2.180 ;
      RECT 18.250 2.020 18.410 2.340 ;
      RECT 18.410 2.020 18.640 2.180 ;
      RECT 21.310 2.020 21.470 2.340 ;
      RECT 21.470 2.020 22.000 2.180 ;
      RECT 4.650 2.180 4.810 2.440 ;
      RECT 6.010 2.180 6.170 2.360 ;
      RECT 8.050 2.180 8.210 2.340 ;
      RECT 12.130 2.180 12.290 2.340 ;
      RECT 0.400 2.205 0.560 2.780 ;
      RECT 19.120 2.205 19.280 2.440 ;
      RECT 22.805 2.205 23.035 2.340 ;
      RECT 17.390 2.220 17.560 2.600 ;
      RECT 1.355 2.360 1.645 2.680 ;
      RECT 5.945 2.360 6.235 2.680 ;
      RECT 6.965 2.360 7.255 2.680 ;
      RECT 11.045 2.360 11.335 2.680 ;
      RECT 15.695 2.360 15.985 2.680 ;
      RECT 3.460 2.400 3.620 2.780 ;
      RECT 13.150 2.400 13.310 2.780 ;
      RECT 17.230 2.400 17.390 2.780 ;
      RECT 20.290 2.400 20.450 2.780 ;
      RECT 2.320 2.440 2.650 2.600 ;
      RECT 4.430 2.440 4.810 2.600 ;
      RECT 5.330 2.440 5.710 2.600 ;
      RECT 14.630 2.440 15.010 2.600 ;
      RECT 15.650 2.440 15.695 2.600 ;
      RECT 19.120 2.440 19.480 2.600 ;
      RECT 2.440 2.600 2.600 2.780 ;
      RECT 5.500 2.600 5.660 2.780 ;
      RECT 19.270 2.600 19.430 2.780 ;
      RECT 0.335 2.780 0.625 3.100 ;
      RECT 2.375 2.780 2.665 3.100 ;
      RECT 3.395 2.780 3.685 3.100 ;
      RECT 5.435 2.780 5.725 3.100 ;
      RECT 13.085 2.780 13.375 3.100 ;
      RECT 17.135 2.780 17.425 3.100 ;
      RECT 19.205 2.780 19.495 3.100 ;
      RECT 20.225 2.780 20.515 3.100 ;
    LAYER Metal2 ;
      RECT 1.355 0.740 4.875 0.940 ;
      RECT 5.435 0.740 6.820 0.940 ;
      RECT 7.055 0.740 10.315 0.940 ;
      RECT 11.555 0.740 12.100 0.940 ;
      RECT 15.425 0.740 15.540 2.000 ;
      RECT 15.540 0.740 15.625 1.360 ;
      RECT 15.625 0.740 16.945 0.940 ;
      RECT 6.620 0.940 6.820 1.360 ;
      RECT 11.900 0.940 12.100 1.360 ;
      RECT 0.335 1.160 0.625 1.360 ;
      RECT 1.740 1.160 2.065 1.360 ;
      RECT 4.160 1.160 6.360 1.360 ;
      RECT 6.820 1.160 10.460 1.360 ;
      RECT 10.460 1.160 10.660 2.000 ;
      RECT 12.100 1.160 14.830 1.360 ;
      RECT 14.830 1.160 15.030 1.580 ;
      RECT 15.340 1.160 15.425 2.000 ;
      RECT 15.935 1.160 16.435 1.360 ;
      RECT 18.095 1.160 19.750 1.360 ;
      RECT 20.905 1.160 22.650 1.360 ;
      RECT 22.650 1.160 22.850 1.580 ;
      RECT 0.380 1.360 0.580 2.000 ;
      RECT 1.740 1.360 1.940 1.580 ;
      RECT 6.160 1.360 6.360 1.780 ;
      RECT 12.875 1.360 13.075 2.000 ;
      RECT 15.935 1.360 16.135 2.000 ;
      RECT 1.400 1.580 1.600 2.420 ;
      RECT 1.600 1.580 3.025 1.780 ;
      RECT 4.970 1.580 5.385 1.780 ;
      RECT 6.360 1.580 8.020 1.780 ;
      RECT 8.285 1.580 8.485 2.200 ;
      RECT 8.485 1.580 10.225 1.780 ;
      RECT 11.385 1.580 12.610 1.780 ;
      RECT 14.785 1.580 15.075 1.780 ;
      RECT 21.500 1.580 21.790 1.780 ;
      RECT 22.650 1.580 23.020 1.780 ;
      RECT 4.970 1.780 5.170 2.000 ;
      RECT 21.545 1.780 21.745 2.200 ;
      RECT 22.820 1.780 23.020 2.000 ;
      RECT 0.335 2.000 0.625 2.200 ;
      RECT 3.140 2.000 3.430 2.200 ;
      RECT 4.205 2.000 4.405 2.420 ;
      RECT 4.405 2.000 8.285 2.200 ;
      RECT 9.560 2.000 9.760 3.040 ;
      RECT 9.760 2.000 10.660 2.200 ;
      RECT 12.620 2.000 13.075 2.200 ;
      RECT 13.775 2.000 14.065 2.200 ;
      RECT 15.260 2.000 15.540 2.200 ;
      RECT 15.850 2.000 16.135 2.200 ;
      RECT 16.910 2.000 19.345 2.200 ;
      RECT 19.715 2.000 21.545 2.200 ;
      RECT 22.775 2.000 23.065 2.200 ;
      RECT 3.185 2.200 3.385 2.620 ;
      RECT 12.620 2.200 12.820 2.620 ;
      RECT 13.820 2.200 14.020 3.040 ;
      RECT 15.260 2.200 15.460 3.040 ;
      RECT 15.850 2.200 16.050 2.420 ;
      RECT 19.760 2.200 19.960 2.620 ;
      RECT 1.355 2.420 1.645 2.620 ;
      RECT 1.910 2.420 2.110 2.840 ;
      RECT 2.110 2.420 3.185 2.620 ;
      RECT 4.120 2.420 4.405 2.620 ;
      RECT 5.945 2.420 7.255 2.620 ;
      RECT 11.045 2.420 12.620 2.620 ;
      RECT 15.695 2.420 19.760 2.620 ;
      RECT 4.120 2.620 4.320 3.040 ;
      RECT 0.335 2.840 2.110 3.040 ;
      RECT 2.375 2.840 4.120 3.040 ;
      RECT 5.435 2.840 9.560 3.040 ;
      RECT 13.085 2.840 13.820 3.040 ;
      RECT 15.460 2.840 17.425 3.040 ;
      RECT 19.205 2.840 20.515 3.040 ;
  END
END skr_cntbit_x1

END LIBRARY
