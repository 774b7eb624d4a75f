VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO skr_cntbit_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skr_cntbit_x1 0 0 ;
  SIZE 24.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3784 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.110 0.620 10.175 1.320 ;
        RECT 10.175 0.620 10.270 1.345 ;
        RECT 10.270 0.990 10.415 1.345 ;
        RECT 10.415 1.100 10.705 1.420 ;
        RECT 10.705 1.135 10.945 1.345 ;
        RECT 9.380 1.160 10.110 1.320 ;
        RECT 10.945 1.160 11.595 1.320 ;
      LAYER Metal2 ;
        RECT 10.415 1.160 10.600 1.360 ;
        RECT 10.600 1.160 10.705 1.360 ;
        RECT 10.460 1.360 10.600 2.200 ;
        RECT 10.600 1.360 10.660 2.420 ;
        RECT 10.660 2.000 10.800 2.420 ;
        RECT 10.555 2.420 10.660 2.620 ;
        RECT 10.660 2.420 10.845 2.620 ;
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
        RECT 17.615 1.100 17.905 1.420 ;
        RECT 16.895 1.135 17.615 1.345 ;
      LAYER Metal2 ;
        RECT 17.615 1.160 19.100 1.360 ;
        RECT 19.100 1.160 19.300 1.580 ;
        RECT 19.055 1.580 19.345 1.780 ;
    END
  END SO
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.615 4.705 1.825 ;
        RECT 4.705 1.640 4.880 1.800 ;
    END
  END T
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 1.640 0.830 1.800 ;
        RECT 0.620 1.800 0.780 1.995 ;
        RECT 0.095 1.995 0.865 2.205 ;
    END
  END RST
  PIN LD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.855 1.520 12.145 1.840 ;
        RECT 11.615 1.615 11.855 1.825 ;
        RECT 12.145 1.615 12.385 1.825 ;
      LAYER Metal2 ;
        RECT 11.855 1.580 13.380 1.780 ;
    END
  END LD
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.015 1.615 14.785 1.825 ;
    END
  END SI
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 21.335 1.520 21.625 1.840 ;
        RECT 20.735 1.615 21.335 1.825 ;
      LAYER Metal2 ;
        RECT 22.940 1.160 23.140 1.780 ;
        RECT 23.140 1.160 24.145 1.360 ;
        RECT 21.335 1.580 22.940 1.780 ;
    END
  END SCK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.960 2.400 1.120 3.560 ;
        RECT 2.220 2.400 2.380 3.560 ;
        RECT 3.240 2.400 3.400 3.560 ;
        RECT 4.260 2.400 4.420 3.560 ;
        RECT 5.520 2.400 5.680 3.560 ;
        RECT 7.050 2.400 7.210 3.560 ;
        RECT 8.070 2.400 8.230 3.560 ;
        RECT 9.090 2.400 9.250 3.560 ;
        RECT 10.110 2.400 10.270 3.560 ;
        RECT 11.130 2.400 11.290 3.560 ;
        RECT 12.390 2.400 12.550 3.560 ;
        RECT 13.410 2.400 13.570 3.560 ;
        RECT 14.430 2.400 14.590 3.560 ;
        RECT 14.940 2.400 15.100 3.560 ;
        RECT 15.960 2.400 16.120 3.560 ;
        RECT 16.980 2.400 17.140 3.560 ;
        RECT 17.490 2.400 17.650 3.560 ;
        RECT 18.510 2.400 18.670 3.560 ;
        RECT 19.530 2.400 19.690 3.560 ;
        RECT 20.550 2.400 20.710 3.560 ;
        RECT 21.570 2.400 21.730 3.560 ;
        RECT 22.590 2.400 22.750 3.560 ;
        RECT 23.100 2.400 23.260 3.560 ;
        RECT 24.120 2.400 24.280 3.560 ;
        RECT 0.000 3.560 24.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 24.960 0.220 ;
        RECT 0.960 0.220 1.120 0.760 ;
        RECT 4.260 0.220 4.420 0.760 ;
        RECT 8.070 0.220 8.230 0.760 ;
        RECT 11.130 0.220 11.290 0.760 ;
        RECT 13.410 0.220 13.570 0.760 ;
        RECT 15.960 0.220 16.120 0.760 ;
        RECT 18.510 0.220 18.670 0.760 ;
        RECT 21.570 0.220 21.730 0.760 ;
        RECT 24.120 0.220 24.280 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.450 0.620 0.610 0.760 ;
      RECT 2.220 0.620 2.380 2.020 ;
      RECT 12.335 0.620 12.605 0.735 ;
      RECT 12.900 0.620 13.060 1.320 ;
      RECT 14.430 0.620 14.590 1.320 ;
      RECT 14.940 0.620 15.045 0.920 ;
      RECT 15.045 0.620 15.100 0.945 ;
      RECT 16.980 0.620 17.140 0.920 ;
      RECT 17.490 0.620 17.650 0.920 ;
      RECT 19.530 0.620 19.690 0.760 ;
      RECT 22.535 0.620 22.805 0.735 ;
      RECT 23.100 0.620 23.260 1.320 ;
      RECT 1.660 0.735 1.950 0.945 ;
      RECT 3.345 0.735 3.635 0.945 ;
      RECT 4.945 0.735 5.180 0.945 ;
      RECT 5.180 0.735 5.235 1.160 ;
      RECT 6.645 0.735 6.935 0.945 ;
      RECT 7.325 0.735 7.615 0.945 ;
      RECT 9.385 0.735 9.825 0.945 ;
      RECT 12.325 0.735 12.615 0.945 ;
      RECT 15.100 0.735 15.335 0.945 ;
      RECT 16.405 0.735 16.695 0.945 ;
      RECT 19.055 0.735 19.345 0.945 ;
      RECT 20.655 0.735 20.945 0.945 ;
      RECT 21.935 0.735 22.225 0.945 ;
      RECT 22.525 0.735 22.815 0.945 ;
      RECT 6.030 0.740 6.190 1.100 ;
      RECT 20.040 0.740 20.200 1.100 ;
      RECT 0.450 0.760 0.640 0.920 ;
      RECT 0.640 0.760 0.780 1.420 ;
      RECT 1.300 0.760 1.660 0.920 ;
      RECT 2.680 0.760 2.940 0.920 ;
      RECT 4.670 0.760 4.945 1.085 ;
      RECT 5.235 0.760 5.340 1.160 ;
      RECT 6.450 0.760 6.645 0.920 ;
      RECT 16.695 0.760 16.980 0.920 ;
      RECT 17.650 0.760 18.330 0.920 ;
      RECT 19.530 0.760 19.760 0.920 ;
      RECT 0.620 0.920 0.640 1.320 ;
      RECT 1.300 0.920 1.460 1.160 ;
      RECT 2.730 0.920 2.890 1.100 ;
      RECT 18.170 0.920 18.330 1.320 ;
      RECT 19.600 0.920 19.760 1.640 ;
      RECT 3.410 0.945 3.570 1.160 ;
      RECT 7.390 0.945 7.550 1.160 ;
      RECT 19.120 0.945 19.280 1.160 ;
      RECT 20.720 0.945 20.880 1.160 ;
      RECT 22.000 0.945 22.160 1.160 ;
      RECT 4.670 1.085 4.830 1.320 ;
      RECT 0.780 1.100 0.930 1.420 ;
      RECT 2.665 1.100 2.955 1.420 ;
      RECT 6.030 1.100 6.385 1.320 ;
      RECT 8.770 1.100 9.060 1.420 ;
      RECT 20.015 1.100 20.305 1.420 ;
      RECT 23.855 1.100 24.145 1.420 ;
      RECT 1.250 1.160 1.510 1.320 ;
      RECT 3.410 1.160 4.670 1.320 ;
      RECT 5.130 1.160 5.235 1.320 ;
      RECT 5.235 1.160 5.390 1.320 ;
      RECT 7.255 1.160 7.550 1.320 ;
      RECT 13.060 1.160 13.790 1.320 ;
      RECT 14.590 1.160 15.405 1.320 ;
      RECT 18.330 1.160 18.890 1.320 ;
      RECT 19.120 1.160 19.400 1.320 ;
      RECT 20.670 1.160 20.930 1.320 ;
      RECT 21.775 1.160 23.100 1.320 ;
      RECT 23.815 1.160 23.855 1.320 ;
      RECT 6.095 1.320 6.385 1.420 ;
      RECT 13.580 1.320 13.740 2.180 ;
      RECT 18.640 1.320 18.800 2.180 ;
      RECT 22.960 1.320 23.120 2.180 ;
      RECT 6.160 1.420 6.320 2.020 ;
      RECT 1.660 1.520 1.950 1.840 ;
      RECT 3.345 1.520 3.635 1.840 ;
      RECT 5.625 1.520 5.915 1.840 ;
      RECT 13.090 1.520 13.380 1.840 ;
      RECT 15.695 1.520 15.985 1.840 ;
      RECT 19.055 1.520 19.345 1.640 ;
      RECT 23.375 1.520 23.665 1.840 ;
      RECT 2.380 1.640 3.110 1.800 ;
      RECT 3.635 1.640 3.705 1.800 ;
      RECT 5.200 1.640 5.625 1.800 ;
      RECT 6.660 1.640 6.920 1.800 ;
      RECT 7.765 1.640 8.450 1.800 ;
      RECT 9.520 1.640 10.490 1.800 ;
      RECT 10.740 1.640 11.000 1.800 ;
      RECT 15.145 1.640 15.405 1.800 ;
      RECT 15.655 1.640 15.695 1.800 ;
      RECT 16.165 1.640 16.425 1.800 ;
      RECT 16.675 1.640 16.935 1.800 ;
      RECT 17.660 1.640 17.715 2.205 ;
      RECT 17.715 1.640 17.820 2.180 ;
      RECT 17.820 1.640 18.380 1.800 ;
      RECT 19.020 1.640 19.345 1.840 ;
      RECT 19.345 1.640 19.760 1.800 ;
      RECT 20.245 1.640 20.540 1.800 ;
      RECT 22.250 1.640 22.545 1.800 ;
      RECT 5.200 1.800 5.360 2.180 ;
      RECT 6.710 1.800 6.870 2.180 ;
      RECT 7.815 1.800 7.975 1.995 ;
      RECT 8.240 1.800 8.400 1.995 ;
      RECT 9.520 1.800 9.680 2.180 ;
      RECT 10.790 1.800 10.950 2.180 ;
      RECT 15.195 1.800 15.355 2.180 ;
      RECT 16.215 1.800 16.375 2.180 ;
      RECT 16.725 1.800 16.885 2.020 ;
      RECT 20.380 1.800 20.540 2.020 ;
      RECT 22.250 1.800 22.410 2.180 ;
      RECT 19.020 1.840 19.180 2.340 ;
      RECT 22.135 1.855 22.250 2.180 ;
      RECT 2.665 1.995 2.955 2.020 ;
      RECT 7.240 1.995 7.530 2.205 ;
      RECT 7.750 1.995 8.465 2.205 ;
      RECT 9.025 1.995 9.315 2.205 ;
      RECT 9.935 1.995 10.225 2.205 ;
      RECT 17.425 1.995 17.660 2.205 ;
      RECT 21.845 1.995 22.135 2.205 ;
      RECT 1.470 2.020 1.630 2.340 ;
      RECT 1.630 2.020 2.380 2.180 ;
      RECT 2.665 2.020 5.200 2.180 ;
      RECT 6.030 2.020 6.190 2.360 ;
      RECT 6.190 2.020 6.710 2.180 ;
      RECT 7.530 2.020 7.550 3.020 ;
      RECT 9.315 2.020 9.520 2.180 ;
      RECT 10.225 2.020 10.790 2.180 ;
      RECT 12.900 2.020 13.060 2.340 ;
      RECT 13.060 2.020 13.580 2.180 ;
      RECT 13.920 2.020 14.080 2.340 ;
      RECT 14.080 2.020 15.195 2.180 ;
      RECT 15.620 2.020 15.780 2.360 ;
      RECT 15.780 2.020 16.215 2.180 ;
      RECT 16.725 2.020 17.425 2.180 ;
      RECT 18.000 2.020 18.160 2.340 ;
      RECT 18.160 2.020 18.640 2.180 ;
      RECT 20.380 2.020 21.845 2.180 ;
      RECT 23.120 2.020 23.610 2.180 ;
      RECT 23.610 2.020 23.770 2.340 ;
      RECT 2.665 2.180 2.955 2.205 ;
      RECT 3.750 2.180 3.910 2.340 ;
      RECT 2.730 2.205 2.890 2.340 ;
      RECT 7.390 2.205 7.530 3.020 ;
      RECT 7.550 2.220 7.560 3.020 ;
      RECT 4.945 2.360 5.235 2.680 ;
      RECT 5.965 2.360 6.255 2.680 ;
      RECT 6.475 2.360 6.765 2.680 ;
      RECT 9.535 2.360 9.825 2.680 ;
      RECT 10.555 2.360 10.845 2.680 ;
      RECT 11.575 2.360 11.865 2.680 ;
      RECT 15.385 2.360 15.675 2.680 ;
      RECT 15.675 2.360 15.780 2.600 ;
      RECT 16.405 2.360 16.695 2.680 ;
      RECT 19.975 2.360 20.265 2.680 ;
      RECT 20.995 2.360 21.285 2.680 ;
      RECT 0.450 2.400 0.610 2.780 ;
      RECT 7.560 2.400 7.720 3.020 ;
      RECT 8.580 2.400 8.740 2.780 ;
      RECT 22.080 2.400 22.240 2.780 ;
      RECT 0.385 2.780 0.675 3.100 ;
      RECT 8.515 2.780 8.805 3.100 ;
      RECT 22.015 2.780 22.305 3.100 ;
    LAYER Via1 ;
      RECT 1.710 0.745 1.900 0.935 ;
      RECT 3.395 0.745 3.585 0.935 ;
      RECT 4.995 0.745 5.185 0.935 ;
      RECT 6.695 0.745 6.885 0.935 ;
      RECT 7.375 0.745 7.565 0.935 ;
      RECT 9.585 0.745 9.775 0.935 ;
      RECT 12.375 0.745 12.565 0.935 ;
      RECT 15.095 0.745 15.285 0.935 ;
      RECT 16.455 0.745 16.645 0.935 ;
      RECT 19.105 0.745 19.295 0.935 ;
      RECT 20.705 0.745 20.895 0.935 ;
      RECT 21.985 0.745 22.175 0.935 ;
      RECT 22.575 0.745 22.765 0.935 ;
      RECT 0.690 1.165 0.880 1.355 ;
      RECT 2.715 1.165 2.905 1.355 ;
      RECT 6.145 1.165 6.335 1.355 ;
      RECT 8.820 1.165 9.010 1.355 ;
      RECT 10.465 1.165 10.655 1.355 ;
      RECT 17.665 1.165 17.855 1.355 ;
      RECT 20.065 1.165 20.255 1.355 ;
      RECT 23.905 1.165 24.095 1.355 ;
      RECT 1.710 1.585 1.900 1.775 ;
      RECT 3.395 1.585 3.585 1.775 ;
      RECT 5.675 1.585 5.865 1.775 ;
      RECT 11.905 1.585 12.095 1.775 ;
      RECT 13.140 1.585 13.330 1.775 ;
      RECT 15.745 1.585 15.935 1.775 ;
      RECT 19.105 1.585 19.295 1.775 ;
      RECT 21.385 1.585 21.575 1.775 ;
      RECT 23.425 1.585 23.615 1.775 ;
      RECT 2.715 2.005 2.905 2.195 ;
      RECT 7.290 2.005 7.480 2.195 ;
      RECT 7.800 2.005 7.990 2.195 ;
      RECT 8.225 2.005 8.415 2.195 ;
      RECT 9.075 2.005 9.265 2.195 ;
      RECT 9.985 2.005 10.175 2.195 ;
      RECT 17.475 2.005 17.665 2.195 ;
      RECT 21.895 2.005 22.085 2.195 ;
      RECT 4.995 2.425 5.185 2.615 ;
      RECT 6.015 2.425 6.205 2.615 ;
      RECT 6.525 2.425 6.715 2.615 ;
      RECT 9.585 2.425 9.775 2.615 ;
      RECT 10.605 2.425 10.795 2.615 ;
      RECT 11.625 2.425 11.815 2.615 ;
      RECT 15.435 2.425 15.625 2.615 ;
      RECT 16.455 2.425 16.645 2.615 ;
      RECT 20.025 2.425 20.215 2.615 ;
      RECT 21.045 2.425 21.235 2.615 ;
      RECT 0.435 2.845 0.625 3.035 ;
      RECT 8.565 2.845 8.755 3.035 ;
      RECT 22.065 2.845 22.255 3.035 ;
    LAYER Metal2 ;
      RECT 1.660 0.740 3.635 0.940 ;
      RECT 4.945 0.740 6.935 0.940 ;
      RECT 7.325 0.740 9.825 0.940 ;
      RECT 11.110 0.740 12.615 0.940 ;
      RECT 15.045 0.740 15.335 0.940 ;
      RECT 16.405 0.740 16.695 0.940 ;
      RECT 19.055 0.740 22.225 0.940 ;
      RECT 22.525 0.740 24.380 0.940 ;
      RECT 24.380 0.740 24.580 1.780 ;
      RECT 5.180 0.940 5.380 2.200 ;
      RECT 9.580 0.940 9.780 2.420 ;
      RECT 11.110 0.940 11.310 2.420 ;
      RECT 15.090 0.940 15.290 2.000 ;
      RECT 16.450 0.940 16.650 2.420 ;
      RECT 0.640 1.160 1.310 1.360 ;
      RECT 2.665 1.160 2.955 1.360 ;
      RECT 6.095 1.160 9.060 1.360 ;
      RECT 20.015 1.160 20.305 1.360 ;
      RECT 1.110 1.360 1.310 2.420 ;
      RECT 2.710 1.360 2.910 2.000 ;
      RECT 20.060 1.360 20.260 2.420 ;
      RECT 1.660 1.580 2.710 1.780 ;
      RECT 3.345 1.580 3.635 1.780 ;
      RECT 5.625 1.580 9.070 1.780 ;
      RECT 9.070 1.580 9.270 2.000 ;
      RECT 15.695 1.580 15.985 1.780 ;
      RECT 23.375 1.580 24.380 1.780 ;
      RECT 3.390 1.780 3.590 2.420 ;
      RECT 15.770 1.780 15.970 2.000 ;
      RECT 23.420 1.780 23.620 2.200 ;
      RECT 2.665 2.000 2.955 2.200 ;
      RECT 5.380 2.000 7.530 2.200 ;
      RECT 7.750 2.000 8.465 2.200 ;
      RECT 9.025 2.000 9.315 2.200 ;
      RECT 9.780 2.000 10.225 2.200 ;
      RECT 15.090 2.000 15.460 2.200 ;
      RECT 15.770 2.000 16.140 2.200 ;
      RECT 17.425 2.000 17.715 2.200 ;
      RECT 21.845 2.000 22.135 2.200 ;
      RECT 22.460 2.000 23.420 2.200 ;
      RECT 6.520 2.200 6.720 2.420 ;
      RECT 7.795 2.200 7.995 3.040 ;
      RECT 15.260 2.200 15.460 2.420 ;
      RECT 15.940 2.200 16.140 3.040 ;
      RECT 17.470 2.200 17.670 2.420 ;
      RECT 21.890 2.200 22.090 2.620 ;
      RECT 22.460 2.200 22.660 2.840 ;
      RECT 1.110 2.420 3.560 2.620 ;
      RECT 3.560 2.420 3.760 2.840 ;
      RECT 4.945 2.420 6.255 2.620 ;
      RECT 6.475 2.420 6.765 2.620 ;
      RECT 9.535 2.420 9.825 2.620 ;
      RECT 11.110 2.420 11.900 2.620 ;
      RECT 11.900 2.420 12.100 2.840 ;
      RECT 15.260 2.420 15.675 2.620 ;
      RECT 16.405 2.420 16.960 2.620 ;
      RECT 16.960 2.420 17.160 2.840 ;
      RECT 17.470 2.420 21.285 2.620 ;
      RECT 21.550 2.420 21.890 2.620 ;
      RECT 1.110 2.620 1.310 3.040 ;
      RECT 9.580 2.620 9.780 3.040 ;
      RECT 21.550 2.620 21.750 3.040 ;
      RECT 0.385 2.840 1.110 3.040 ;
      RECT 3.560 2.840 7.795 3.040 ;
      RECT 8.515 2.840 9.580 3.040 ;
      RECT 11.900 2.840 15.940 3.040 ;
      RECT 16.960 2.840 21.550 3.040 ;
      RECT 22.015 2.840 22.660 3.040 ;
  END
END skr_cntbit_x1

END LIBRARY
