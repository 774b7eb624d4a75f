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
        RECT 9.520 1.520 9.810 1.840 ;
        RECT 9.215 1.615 9.520 1.825 ;
        RECT 9.810 1.615 9.985 1.825 ;
      LAYER Metal2 ;
        RECT 9.980 0.740 11.520 0.940 ;
        RECT 11.520 0.740 11.720 1.160 ;
        RECT 9.980 0.940 10.180 1.160 ;
        RECT 9.820 1.160 10.180 1.360 ;
        RECT 11.475 1.160 11.765 1.360 ;
        RECT 9.820 1.360 10.020 1.780 ;
        RECT 9.520 1.580 9.820 1.780 ;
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
        RECT 17.610 1.640 17.715 1.800 ;
        RECT 17.715 1.640 17.870 1.800 ;
        RECT 17.660 1.800 17.715 2.205 ;
        RECT 17.715 1.800 17.820 2.180 ;
        RECT 16.895 1.995 17.660 2.205 ;
      LAYER Metal2 ;
        RECT 17.425 2.000 17.715 2.200 ;
        RECT 17.470 2.200 17.670 2.620 ;
        RECT 17.670 2.420 19.245 2.620 ;
    END
  END SO
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 0.735 5.000 1.160 ;
        RECT 5.000 0.735 5.665 0.945 ;
        RECT 4.840 0.760 4.895 1.160 ;
        RECT 4.790 1.160 4.895 1.320 ;
        RECT 4.895 1.160 5.050 1.320 ;
    END
  END T
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.135 1.825 1.345 ;
        RECT 0.740 1.160 1.055 1.320 ;
    END
  END RST
  PIN LD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2704 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.575 1.615 13.345 1.825 ;
        RECT 12.170 1.640 12.575 1.800 ;
        RECT 13.345 1.640 13.365 1.800 ;
    END
  END LD
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.125 1.640 14.385 1.800 ;
        RECT 14.175 1.800 14.495 2.180 ;
        RECT 14.495 1.995 15.265 2.205 ;
    END
  END SI
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 23.900 1.640 24.160 1.800 ;
        RECT 23.950 1.800 24.110 1.995 ;
        RECT 23.950 1.995 24.095 2.180 ;
        RECT 24.095 1.995 24.865 2.205 ;
      LAYER Metal2 ;
        RECT 21.335 2.000 21.625 2.200 ;
        RECT 23.900 2.000 24.100 2.620 ;
        RECT 24.100 2.000 24.625 2.200 ;
        RECT 21.380 2.200 21.580 2.420 ;
        RECT 21.380 2.420 23.900 2.620 ;
    END
  END SCK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.960 2.400 1.120 3.560 ;
        RECT 1.980 2.400 2.140 3.560 ;
        RECT 3.480 2.400 3.640 3.560 ;
        RECT 4.500 2.400 4.660 3.560 ;
        RECT 5.520 2.400 5.680 3.560 ;
        RECT 7.290 2.400 7.450 3.560 ;
        RECT 8.310 2.400 8.470 3.560 ;
        RECT 9.330 2.400 9.490 3.560 ;
        RECT 10.350 2.400 10.510 3.560 ;
        RECT 11.370 2.400 11.530 3.560 ;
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
        RECT 4.500 0.220 4.660 0.760 ;
        RECT 8.310 0.220 8.470 0.760 ;
        RECT 11.370 0.220 11.530 0.760 ;
        RECT 13.410 0.220 13.570 0.760 ;
        RECT 15.960 0.220 16.120 0.760 ;
        RECT 18.510 0.220 18.670 0.760 ;
        RECT 21.570 0.220 21.730 0.760 ;
        RECT 24.120 0.220 24.280 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.450 0.620 0.610 0.920 ;
      RECT 1.980 0.620 2.255 0.920 ;
      RECT 10.295 0.620 10.565 0.735 ;
      RECT 12.335 0.620 12.605 0.735 ;
      RECT 12.845 0.620 13.115 0.735 ;
      RECT 14.430 0.620 14.590 0.735 ;
      RECT 14.885 0.620 15.155 0.735 ;
      RECT 16.980 0.620 17.140 0.920 ;
      RECT 17.490 0.620 17.650 1.100 ;
      RECT 19.530 0.620 19.690 0.760 ;
      RECT 22.590 0.620 22.750 1.100 ;
      RECT 23.100 0.620 23.260 0.735 ;
      RECT 2.255 0.735 2.545 0.945 ;
      RECT 3.075 0.735 3.365 0.945 ;
      RECT 5.890 0.735 6.330 0.945 ;
      RECT 6.885 0.735 7.175 0.945 ;
      RECT 8.925 0.735 9.215 0.945 ;
      RECT 10.285 0.735 10.575 0.945 ;
      RECT 12.325 0.735 12.615 0.945 ;
      RECT 12.835 0.735 13.125 0.945 ;
      RECT 13.775 0.735 14.065 0.760 ;
      RECT 14.365 0.735 14.655 0.945 ;
      RECT 14.875 0.735 15.165 0.945 ;
      RECT 16.405 0.735 16.695 0.945 ;
      RECT 17.935 0.735 18.225 0.945 ;
      RECT 19.055 0.735 19.345 0.760 ;
      RECT 20.485 0.735 20.775 0.945 ;
      RECT 21.935 0.735 22.225 0.945 ;
      RECT 23.035 0.735 23.325 0.945 ;
      RECT 2.730 0.740 2.890 2.340 ;
      RECT 6.540 0.740 6.700 2.360 ;
      RECT 9.840 0.740 10.000 1.160 ;
      RECT 20.040 0.740 20.200 1.100 ;
      RECT 0.400 0.760 0.450 1.800 ;
      RECT 13.750 0.760 14.065 0.945 ;
      RECT 16.695 0.760 16.980 0.920 ;
      RECT 19.055 0.760 19.350 0.945 ;
      RECT 19.530 0.760 19.760 0.920 ;
      RECT 20.775 0.760 20.880 0.945 ;
      RECT 0.450 0.920 0.560 1.640 ;
      RECT 19.600 0.920 19.760 2.020 ;
      RECT 3.140 0.945 3.300 1.160 ;
      RECT 6.950 0.945 7.110 1.160 ;
      RECT 8.990 0.945 9.150 1.160 ;
      RECT 13.750 0.945 13.910 1.160 ;
      RECT 14.430 0.945 14.590 1.320 ;
      RECT 18.000 0.945 18.160 1.160 ;
      RECT 19.190 0.945 19.350 1.160 ;
      RECT 20.720 0.945 20.880 1.160 ;
      RECT 22.000 0.945 22.160 1.160 ;
      RECT 23.100 0.945 23.260 1.160 ;
      RECT 3.585 1.100 3.875 1.420 ;
      RECT 7.990 1.100 8.280 1.420 ;
      RECT 10.895 1.100 11.185 1.420 ;
      RECT 11.475 1.100 11.765 1.160 ;
      RECT 15.385 1.100 15.675 1.420 ;
      RECT 16.915 1.100 17.205 1.420 ;
      RECT 17.425 1.100 17.715 1.420 ;
      RECT 18.615 1.100 18.800 1.420 ;
      RECT 18.800 1.100 18.840 1.800 ;
      RECT 18.840 1.100 18.905 1.420 ;
      RECT 19.975 1.100 20.265 1.420 ;
      RECT 22.415 1.100 22.750 1.320 ;
      RECT 3.090 1.160 3.350 1.320 ;
      RECT 5.300 1.160 6.540 1.320 ;
      RECT 6.900 1.160 7.160 1.320 ;
      RECT 8.940 1.160 9.200 1.320 ;
      RECT 9.840 1.160 10.895 1.320 ;
      RECT 11.185 1.160 11.240 1.320 ;
      RECT 11.440 1.160 11.765 1.420 ;
      RECT 13.700 1.160 13.960 1.320 ;
      RECT 14.590 1.160 14.960 1.320 ;
      RECT 15.675 1.160 15.830 1.320 ;
      RECT 16.675 1.160 16.915 1.320 ;
      RECT 18.000 1.160 18.380 1.320 ;
      RECT 19.140 1.160 19.400 1.320 ;
      RECT 20.670 1.160 20.930 1.320 ;
      RECT 21.860 1.160 22.160 1.320 ;
      RECT 22.960 1.160 23.260 1.320 ;
      RECT 14.800 1.320 14.960 1.640 ;
      RECT 22.415 1.320 22.705 1.420 ;
      RECT 22.960 1.320 23.120 2.020 ;
      RECT 11.440 1.420 11.600 1.800 ;
      RECT 18.680 1.420 18.800 2.180 ;
      RECT 2.890 1.520 3.025 1.840 ;
      RECT 8.500 1.520 8.790 1.840 ;
      RECT 10.285 1.520 10.575 1.840 ;
      RECT 15.895 1.520 16.185 1.840 ;
      RECT 18.105 1.520 18.395 1.840 ;
      RECT 20.485 1.520 20.775 1.840 ;
      RECT 21.935 1.520 22.225 1.840 ;
      RECT 23.375 1.520 23.665 1.840 ;
      RECT 0.450 1.640 0.610 1.815 ;
      RECT 1.250 1.640 1.510 1.800 ;
      RECT 1.760 1.640 2.730 1.800 ;
      RECT 3.260 1.640 3.520 1.800 ;
      RECT 4.280 1.640 4.880 1.800 ;
      RECT 5.725 1.640 5.985 1.800 ;
      RECT 6.985 1.640 7.245 1.800 ;
      RECT 7.580 1.640 8.140 1.800 ;
      RECT 8.140 1.640 8.300 2.180 ;
      RECT 10.575 1.640 10.730 1.800 ;
      RECT 11.030 1.640 11.190 2.020 ;
      RECT 11.190 1.640 11.440 1.800 ;
      RECT 13.615 1.640 13.875 1.800 ;
      RECT 14.800 1.640 15.405 1.800 ;
      RECT 16.185 1.640 16.425 1.800 ;
      RECT 18.640 1.640 18.680 2.180 ;
      RECT 20.330 1.640 20.485 1.800 ;
      RECT 21.350 1.640 21.610 1.800 ;
      RECT 22.225 1.640 22.460 1.800 ;
      RECT 1.300 1.800 1.460 2.180 ;
      RECT 3.280 1.800 3.440 1.995 ;
      RECT 5.775 1.800 5.915 2.205 ;
      RECT 5.915 1.800 5.935 2.180 ;
      RECT 7.035 1.800 7.195 2.020 ;
      RECT 13.665 1.800 13.825 2.180 ;
      RECT 21.400 1.800 21.560 1.995 ;
      RECT 0.450 1.815 0.640 2.340 ;
      RECT 15.960 1.840 16.120 2.020 ;
      RECT 0.640 1.995 0.930 2.205 ;
      RECT 3.215 1.995 3.505 2.205 ;
      RECT 3.925 1.995 4.215 2.205 ;
      RECT 5.625 1.995 5.775 2.205 ;
      RECT 11.855 1.995 12.145 2.205 ;
      RECT 16.405 1.995 16.695 2.205 ;
      RECT 19.975 1.995 20.265 2.205 ;
      RECT 21.335 1.995 21.625 2.205 ;
      RECT 22.355 1.995 22.645 2.205 ;
      RECT 1.460 2.020 2.355 2.180 ;
      RECT 2.355 2.020 2.515 2.860 ;
      RECT 6.950 2.020 7.195 2.180 ;
      RECT 8.300 2.020 8.980 2.180 ;
      RECT 10.860 2.020 11.020 2.340 ;
      RECT 11.020 2.020 11.190 2.180 ;
      RECT 12.900 2.020 13.060 2.340 ;
      RECT 13.060 2.020 13.665 2.180 ;
      RECT 15.620 2.020 16.120 2.180 ;
      RECT 18.000 2.020 18.160 2.340 ;
      RECT 18.160 2.020 18.640 2.180 ;
      RECT 19.190 2.020 19.350 2.360 ;
      RECT 19.350 2.020 19.760 2.180 ;
      RECT 20.265 2.020 20.890 2.180 ;
      RECT 20.890 2.020 21.050 2.220 ;
      RECT 22.080 2.020 22.355 2.340 ;
      RECT 22.960 2.020 23.610 2.180 ;
      RECT 23.610 2.020 23.770 2.340 ;
      RECT 6.950 2.180 7.110 3.020 ;
      RECT 8.820 2.180 8.980 2.780 ;
      RECT 15.620 2.180 15.780 2.440 ;
      RECT 3.955 2.205 4.185 2.340 ;
      RECT 11.880 2.205 12.040 2.440 ;
      RECT 16.470 2.205 16.630 2.780 ;
      RECT 20.040 2.205 20.200 2.340 ;
      RECT 20.890 2.220 21.060 2.600 ;
      RECT 1.405 2.360 1.695 2.680 ;
      RECT 6.475 2.360 6.765 2.680 ;
      RECT 7.735 2.360 8.025 2.680 ;
      RECT 13.775 2.360 14.065 2.680 ;
      RECT 18.955 2.360 19.245 2.680 ;
      RECT 19.245 2.360 19.350 2.600 ;
      RECT 5.010 2.400 5.170 2.780 ;
      RECT 6.030 2.400 6.190 2.780 ;
      RECT 9.840 2.400 10.000 2.780 ;
      RECT 21.060 2.400 21.220 3.020 ;
      RECT 11.880 2.440 12.080 2.600 ;
      RECT 14.065 2.440 14.130 2.600 ;
      RECT 15.400 2.440 15.780 2.600 ;
      RECT 11.920 2.600 12.080 2.780 ;
      RECT 2.735 2.780 3.025 3.100 ;
      RECT 4.945 2.780 5.235 3.100 ;
      RECT 5.965 2.780 6.255 3.100 ;
      RECT 8.755 2.780 9.045 3.100 ;
      RECT 9.775 2.780 10.065 3.100 ;
      RECT 11.855 2.780 12.145 3.100 ;
      RECT 16.405 2.780 16.695 3.100 ;
      RECT 2.355 2.860 2.735 3.020 ;
      RECT 6.255 2.860 6.950 3.020 ;
    LAYER Via1 ;
      RECT 2.305 0.745 2.495 0.935 ;
      RECT 3.125 0.745 3.315 0.935 ;
      RECT 6.015 0.745 6.205 0.935 ;
      RECT 6.935 0.745 7.125 0.935 ;
      RECT 8.975 0.745 9.165 0.935 ;
      RECT 10.335 0.745 10.525 0.935 ;
      RECT 12.375 0.745 12.565 0.935 ;
      RECT 12.885 0.745 13.075 0.935 ;
      RECT 13.825 0.745 14.015 0.935 ;
      RECT 14.415 0.745 14.605 0.935 ;
      RECT 14.925 0.745 15.115 0.935 ;
      RECT 16.455 0.745 16.645 0.935 ;
      RECT 17.985 0.745 18.175 0.935 ;
      RECT 19.105 0.745 19.295 0.935 ;
      RECT 20.535 0.745 20.725 0.935 ;
      RECT 21.985 0.745 22.175 0.935 ;
      RECT 23.085 0.745 23.275 0.935 ;
      RECT 3.635 1.165 3.825 1.355 ;
      RECT 8.040 1.165 8.230 1.355 ;
      RECT 10.945 1.165 11.135 1.355 ;
      RECT 11.525 1.165 11.715 1.355 ;
      RECT 15.435 1.165 15.625 1.355 ;
      RECT 16.965 1.165 17.155 1.355 ;
      RECT 17.475 1.165 17.665 1.355 ;
      RECT 18.665 1.165 18.855 1.355 ;
      RECT 20.025 1.165 20.215 1.355 ;
      RECT 22.465 1.165 22.655 1.355 ;
      RECT 2.785 1.585 2.975 1.775 ;
      RECT 8.550 1.585 8.740 1.775 ;
      RECT 9.570 1.585 9.760 1.775 ;
      RECT 10.335 1.585 10.525 1.775 ;
      RECT 15.945 1.585 16.135 1.775 ;
      RECT 18.155 1.585 18.345 1.775 ;
      RECT 20.535 1.585 20.725 1.775 ;
      RECT 21.985 1.585 22.175 1.775 ;
      RECT 23.425 1.585 23.615 1.775 ;
      RECT 0.690 2.005 0.880 2.195 ;
      RECT 3.265 2.005 3.455 2.195 ;
      RECT 3.975 2.005 4.165 2.195 ;
      RECT 5.675 2.005 5.865 2.195 ;
      RECT 11.905 2.005 12.095 2.195 ;
      RECT 16.455 2.005 16.645 2.195 ;
      RECT 17.475 2.005 17.665 2.195 ;
      RECT 20.025 2.005 20.215 2.195 ;
      RECT 21.385 2.005 21.575 2.195 ;
      RECT 22.405 2.005 22.595 2.195 ;
      RECT 24.385 2.005 24.575 2.195 ;
      RECT 1.455 2.425 1.645 2.615 ;
      RECT 6.525 2.425 6.715 2.615 ;
      RECT 7.785 2.425 7.975 2.615 ;
      RECT 13.825 2.425 14.015 2.615 ;
      RECT 19.005 2.425 19.195 2.615 ;
      RECT 2.785 2.845 2.975 3.035 ;
      RECT 4.995 2.845 5.185 3.035 ;
      RECT 6.015 2.845 6.205 3.035 ;
      RECT 8.805 2.845 8.995 3.035 ;
      RECT 9.825 2.845 10.015 3.035 ;
      RECT 11.905 2.845 12.095 3.035 ;
      RECT 16.455 2.845 16.645 3.035 ;
    LAYER Metal2 ;
      RECT 2.255 0.740 3.365 0.940 ;
      RECT 5.965 0.740 9.215 0.940 ;
      RECT 12.030 0.740 12.615 0.940 ;
      RECT 12.835 0.740 14.065 0.940 ;
      RECT 14.365 0.740 14.655 0.940 ;
      RECT 14.875 0.740 15.940 0.940 ;
      RECT 15.940 0.740 16.140 1.580 ;
      RECT 16.405 0.740 16.695 0.940 ;
      RECT 16.960 0.740 17.160 1.160 ;
      RECT 17.160 0.740 18.225 0.940 ;
      RECT 19.055 0.740 23.325 0.940 ;
      RECT 12.030 0.940 12.230 2.000 ;
      RECT 14.410 0.940 14.610 1.360 ;
      RECT 16.450 0.940 16.650 2.000 ;
      RECT 2.300 1.160 4.480 1.360 ;
      RECT 4.480 1.160 4.680 1.580 ;
      RECT 7.990 1.160 8.280 1.360 ;
      RECT 10.895 1.160 11.040 1.360 ;
      RECT 11.040 1.160 11.185 1.360 ;
      RECT 13.645 1.160 13.845 2.000 ;
      RECT 13.845 1.160 14.410 1.360 ;
      RECT 15.385 1.160 15.675 1.360 ;
      RECT 16.915 1.160 17.205 1.360 ;
      RECT 17.425 1.160 18.905 1.360 ;
      RECT 19.975 1.160 20.265 1.360 ;
      RECT 22.415 1.160 22.705 1.360 ;
      RECT 2.300 1.360 2.500 2.200 ;
      RECT 8.035 1.360 8.235 1.580 ;
      RECT 10.940 1.360 11.040 3.040 ;
      RECT 11.040 1.360 11.140 2.200 ;
      RECT 15.430 1.360 15.630 3.040 ;
      RECT 20.020 1.360 20.220 2.000 ;
      RECT 22.460 1.360 22.660 2.000 ;
      RECT 2.735 1.580 3.970 1.780 ;
      RECT 3.970 1.580 4.170 2.000 ;
      RECT 4.480 1.580 8.790 1.780 ;
      RECT 10.285 1.580 10.575 1.780 ;
      RECT 15.895 1.580 16.185 1.780 ;
      RECT 18.105 1.580 20.020 1.780 ;
      RECT 20.485 1.580 22.225 1.780 ;
      RECT 22.660 1.580 23.665 1.780 ;
      RECT 10.330 1.780 10.530 2.620 ;
      RECT 20.530 1.780 20.730 2.420 ;
      RECT 0.640 2.000 2.300 2.200 ;
      RECT 3.215 2.000 3.505 2.200 ;
      RECT 3.925 2.000 8.800 2.200 ;
      RECT 8.800 2.000 9.000 2.420 ;
      RECT 10.840 2.000 10.940 3.040 ;
      RECT 11.855 2.000 12.230 2.200 ;
      RECT 13.645 2.000 14.020 2.200 ;
      RECT 16.405 2.000 16.695 2.200 ;
      RECT 19.975 2.000 20.265 2.200 ;
      RECT 22.355 2.000 22.660 2.200 ;
      RECT 3.260 2.200 3.460 2.620 ;
      RECT 13.820 2.200 14.020 2.420 ;
      RECT 1.405 2.420 3.260 2.620 ;
      RECT 4.480 2.420 4.680 2.840 ;
      RECT 4.680 2.420 8.025 2.620 ;
      RECT 8.800 2.420 10.330 2.620 ;
      RECT 13.775 2.420 14.065 2.620 ;
      RECT 20.360 2.420 20.730 2.620 ;
      RECT 20.360 2.620 20.560 3.040 ;
      RECT 2.735 2.840 4.680 3.040 ;
      RECT 4.945 2.840 6.255 3.040 ;
      RECT 8.755 2.840 10.840 3.040 ;
      RECT 11.855 2.840 15.430 3.040 ;
      RECT 16.405 2.840 20.360 3.040 ;
  END
END skr_cntbit_x1

END LIBRARY
