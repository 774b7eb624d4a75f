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
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3016 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 0.735 3.825 0.945 ;
      LAYER Metal2 ;
        RECT 3.535 0.740 4.290 0.940 ;
        RECT 4.090 0.940 4.290 1.580 ;
        RECT 4.090 1.580 4.845 1.780 ;
    END
  END T
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1352 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.640 0.780 1.800 ;
        RECT 0.570 1.800 0.730 1.995 ;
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
        RECT 12.575 1.615 13.345 1.825 ;
        RECT 12.120 1.640 12.575 1.800 ;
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
        RECT 24.095 1.615 24.865 1.825 ;
        RECT 24.090 1.640 24.095 1.800 ;
    END
  END SCK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2860 LAYER Metal1 ;
    ANTENNADIFFAREA 0.4792 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.060 0.620 10.160 1.995 ;
        RECT 10.160 0.620 10.220 1.800 ;
        RECT 9.330 1.640 9.590 1.800 ;
        RECT 10.000 1.640 10.060 1.815 ;
        RECT 9.380 1.800 9.540 1.995 ;
        RECT 9.985 1.815 10.060 2.205 ;
        RECT 9.215 1.995 9.985 2.205 ;
        RECT 10.060 1.995 10.285 2.205 ;
      LAYER Metal2 ;
        RECT 9.995 2.000 11.185 2.200 ;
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
        RECT 16.895 1.995 17.665 2.205 ;
      LAYER Metal2 ;
        RECT 16.865 1.160 17.155 1.360 ;
        RECT 19.415 1.160 19.705 1.360 ;
        RECT 16.910 1.360 17.110 1.580 ;
        RECT 19.460 1.360 19.660 1.780 ;
        RECT 16.910 1.580 17.380 1.780 ;
        RECT 19.205 1.580 19.460 1.780 ;
        RECT 17.180 1.780 17.380 2.000 ;
        RECT 19.205 1.780 19.405 2.200 ;
        RECT 17.135 2.000 17.590 2.200 ;
        RECT 17.590 2.000 17.790 2.420 ;
        RECT 18.950 2.000 19.205 2.200 ;
        RECT 18.950 2.200 19.150 2.420 ;
        RECT 17.590 2.420 19.195 2.620 ;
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
        RECT 3.430 2.400 3.590 3.560 ;
        RECT 4.450 2.400 4.610 3.560 ;
        RECT 5.470 2.400 5.630 3.560 ;
        RECT 7.000 2.400 7.160 3.560 ;
        RECT 8.020 2.400 8.180 3.560 ;
        RECT 9.040 2.400 9.200 3.560 ;
        RECT 10.060 2.400 10.220 3.560 ;
        RECT 11.320 2.400 11.480 3.560 ;
        RECT 12.340 2.400 12.500 3.560 ;
        RECT 13.360 2.400 13.520 3.560 ;
        RECT 14.380 2.400 14.540 3.560 ;
        RECT 14.890 2.400 15.050 3.560 ;
        RECT 15.910 2.400 16.070 3.560 ;
        RECT 16.930 2.400 17.090 3.560 ;
        RECT 17.440 2.400 17.600 3.560 ;
        RECT 18.460 2.400 18.620 3.560 ;
        RECT 19.480 2.400 19.640 3.560 ;
        RECT 20.500 2.400 20.660 3.560 ;
        RECT 21.520 2.400 21.680 3.560 ;
        RECT 22.780 2.400 22.940 3.560 ;
        RECT 23.290 2.400 23.450 3.560 ;
        RECT 24.310 2.400 24.470 3.560 ;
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
        RECT 0.910 0.220 1.070 0.760 ;
        RECT 4.450 0.220 4.610 0.760 ;
        RECT 8.020 0.220 8.180 0.760 ;
        RECT 11.320 0.220 11.480 0.760 ;
        RECT 13.360 0.220 13.520 0.760 ;
        RECT 15.910 0.220 16.070 0.760 ;
        RECT 18.460 0.220 18.620 0.760 ;
        RECT 21.520 0.220 21.680 0.760 ;
        RECT 24.310 0.220 24.470 0.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.620 0.560 1.100 ;
      RECT 1.930 0.620 2.065 0.945 ;
      RECT 2.065 0.620 2.090 0.920 ;
      RECT 12.340 0.620 12.500 0.920 ;
      RECT 12.850 0.620 13.010 1.320 ;
      RECT 14.380 0.620 14.540 0.735 ;
      RECT 14.835 0.620 15.105 0.735 ;
      RECT 16.930 0.620 17.090 0.920 ;
      RECT 17.385 0.620 17.655 0.735 ;
      RECT 19.480 0.620 19.640 1.100 ;
      RECT 22.780 0.620 22.940 1.995 ;
      RECT 23.290 0.620 23.450 1.100 ;
      RECT 1.775 0.685 1.930 0.945 ;
      RECT 2.300 0.735 2.740 0.945 ;
      RECT 5.235 0.735 5.525 0.945 ;
      RECT 7.055 0.735 7.345 0.945 ;
      RECT 8.465 0.735 8.755 0.945 ;
      RECT 10.405 0.735 10.695 0.945 ;
      RECT 14.315 0.735 14.605 0.945 ;
      RECT 14.825 0.735 15.115 0.945 ;
      RECT 17.375 0.735 17.665 0.945 ;
      RECT 18.905 0.735 19.195 0.945 ;
      RECT 19.925 0.735 20.365 0.945 ;
      RECT 22.305 0.735 22.595 0.945 ;
      RECT 23.735 0.735 24.025 0.945 ;
      RECT 6.490 0.740 6.650 1.320 ;
      RECT 9.550 0.740 9.710 1.100 ;
      RECT 5.525 0.760 6.190 0.920 ;
      RECT 8.755 0.760 8.860 0.945 ;
      RECT 11.920 0.760 12.080 1.100 ;
      RECT 12.080 0.760 12.340 0.920 ;
      RECT 16.420 0.760 16.580 1.100 ;
      RECT 16.580 0.760 16.930 0.920 ;
      RECT 22.030 0.760 22.305 1.085 ;
      RECT 24.025 0.760 24.080 0.945 ;
      RECT 7.120 0.945 7.280 1.160 ;
      RECT 8.700 0.945 8.860 1.160 ;
      RECT 10.470 0.945 10.630 1.160 ;
      RECT 14.380 0.945 14.540 1.320 ;
      RECT 18.970 0.945 19.130 1.320 ;
      RECT 23.920 0.945 24.080 1.160 ;
      RECT 22.030 1.085 22.190 1.320 ;
      RECT 0.335 1.100 0.625 1.420 ;
      RECT 5.660 1.100 5.950 1.420 ;
      RECT 9.485 1.100 9.775 1.420 ;
      RECT 11.855 1.100 12.145 1.420 ;
      RECT 16.355 1.100 16.645 1.420 ;
      RECT 16.865 1.100 17.155 1.420 ;
      RECT 19.415 1.100 19.705 1.420 ;
      RECT 23.225 1.100 23.515 1.420 ;
      RECT 1.200 1.160 5.340 1.320 ;
      RECT 6.160 1.160 6.490 1.320 ;
      RECT 6.830 1.160 6.990 1.520 ;
      RECT 6.990 1.160 7.280 1.320 ;
      RECT 7.800 1.160 8.400 1.320 ;
      RECT 8.650 1.160 8.910 1.320 ;
      RECT 10.420 1.160 10.680 1.320 ;
      RECT 13.010 1.160 13.740 1.320 ;
      RECT 14.540 1.160 15.270 1.320 ;
      RECT 17.155 1.160 17.820 1.320 ;
      RECT 18.240 1.160 18.970 1.320 ;
      RECT 20.560 1.160 20.880 1.320 ;
      RECT 21.300 1.160 22.030 1.320 ;
      RECT 23.920 1.160 24.180 1.320 ;
      RECT 6.160 1.320 6.320 2.180 ;
      RECT 8.080 1.320 8.240 1.995 ;
      RECT 13.530 1.320 13.690 2.180 ;
      RECT 20.560 1.320 20.720 1.995 ;
      RECT 2.255 1.520 2.545 1.640 ;
      RECT 3.025 1.520 3.315 1.840 ;
      RECT 4.555 1.520 4.845 1.840 ;
      RECT 6.680 1.520 6.990 1.800 ;
      RECT 7.190 1.520 7.480 1.840 ;
      RECT 8.465 1.520 8.755 1.840 ;
      RECT 10.405 1.520 10.695 1.840 ;
      RECT 15.165 1.520 15.455 1.840 ;
      RECT 15.675 1.520 15.965 1.840 ;
      RECT 18.565 1.520 18.855 1.840 ;
      RECT 20.015 1.520 20.305 1.840 ;
      RECT 20.945 1.520 21.235 1.840 ;
      RECT 21.625 1.520 21.915 1.840 ;
      RECT 1.625 1.640 2.255 1.800 ;
      RECT 2.255 1.640 2.600 1.840 ;
      RECT 3.600 1.640 3.895 1.800 ;
      RECT 4.230 1.640 4.555 1.800 ;
      RECT 4.845 1.640 4.915 1.800 ;
      RECT 5.250 1.640 6.160 1.800 ;
      RECT 10.695 1.640 11.190 1.800 ;
      RECT 11.490 1.640 11.785 1.800 ;
      RECT 16.165 1.640 16.460 1.800 ;
      RECT 16.710 1.640 18.330 1.800 ;
      RECT 19.175 1.640 19.435 1.800 ;
      RECT 20.305 1.640 20.370 1.800 ;
      RECT 22.150 1.640 22.410 1.800 ;
      RECT 22.940 1.640 23.670 1.800 ;
      RECT 3.600 1.800 3.760 1.995 ;
      RECT 6.680 1.800 6.970 1.840 ;
      RECT 11.490 1.800 11.650 2.180 ;
      RECT 16.165 1.800 16.325 2.180 ;
      RECT 19.225 1.800 19.385 2.020 ;
      RECT 22.200 1.800 22.360 1.995 ;
      RECT 2.440 1.840 2.600 2.660 ;
      RECT 8.530 1.840 8.690 2.780 ;
      RECT 10.470 1.840 10.630 2.780 ;
      RECT 15.280 1.840 15.440 2.020 ;
      RECT 21.010 1.840 21.170 2.780 ;
      RECT 21.530 1.840 21.850 1.995 ;
      RECT 1.525 1.995 1.580 2.340 ;
      RECT 1.580 1.995 1.815 2.205 ;
      RECT 3.535 1.995 3.825 2.205 ;
      RECT 4.045 1.995 4.100 2.220 ;
      RECT 4.100 1.995 4.165 3.100 ;
      RECT 4.165 1.995 4.335 2.205 ;
      RECT 8.015 1.995 8.305 2.205 ;
      RECT 10.895 1.995 11.185 2.020 ;
      RECT 11.855 1.995 12.145 2.020 ;
      RECT 18.055 1.995 18.110 2.340 ;
      RECT 18.110 1.995 18.345 2.205 ;
      RECT 20.495 1.995 20.785 2.205 ;
      RECT 21.455 1.995 21.745 2.205 ;
      RECT 21.745 1.995 21.850 2.180 ;
      RECT 22.135 1.995 22.425 2.205 ;
      RECT 22.715 1.995 23.005 2.205 ;
      RECT 1.420 2.020 1.525 2.340 ;
      RECT 4.960 2.020 5.810 2.180 ;
      RECT 5.810 2.020 5.970 2.360 ;
      RECT 6.320 2.020 7.510 2.180 ;
      RECT 7.510 2.020 7.670 2.340 ;
      RECT 10.810 2.020 10.970 2.340 ;
      RECT 10.970 2.020 11.185 2.205 ;
      RECT 11.185 2.020 11.490 2.180 ;
      RECT 11.830 2.020 12.145 2.205 ;
      RECT 12.850 2.020 13.010 2.340 ;
      RECT 13.010 2.020 13.530 2.180 ;
      RECT 15.280 2.020 16.165 2.180 ;
      RECT 17.950 2.020 18.055 2.340 ;
      RECT 19.225 2.020 20.495 2.180 ;
      RECT 4.960 2.180 5.120 2.340 ;
      RECT 6.490 2.180 6.650 2.340 ;
      RECT 15.400 2.180 15.560 2.340 ;
      RECT 4.165 2.205 4.270 3.020 ;
      RECT 11.830 2.205 12.080 2.340 ;
      RECT 11.920 2.340 12.080 2.780 ;
      RECT 5.810 2.360 5.915 2.600 ;
      RECT 5.915 2.360 6.205 2.680 ;
      RECT 13.775 2.360 14.065 2.680 ;
      RECT 16.355 2.360 16.645 2.680 ;
      RECT 18.905 2.360 19.195 2.680 ;
      RECT 23.735 2.360 24.025 2.680 ;
      RECT 0.400 2.400 0.560 2.780 ;
      RECT 3.940 2.400 4.100 2.780 ;
      RECT 9.550 2.400 9.710 2.780 ;
      RECT 19.990 2.400 20.150 2.780 ;
      RECT 22.030 2.400 22.190 2.780 ;
      RECT 14.065 2.440 14.080 2.600 ;
      RECT 2.440 2.660 2.735 3.020 ;
      RECT 0.335 2.780 0.625 3.100 ;
      RECT 2.735 2.780 3.025 3.100 ;
      RECT 3.875 2.780 4.100 3.100 ;
      RECT 8.465 2.780 8.755 3.100 ;
      RECT 9.455 2.780 9.745 3.100 ;
      RECT 10.405 2.780 10.695 3.100 ;
      RECT 11.855 2.780 12.145 3.100 ;
      RECT 19.990 2.780 20.305 3.020 ;
      RECT 20.945 2.780 21.235 3.100 ;
      RECT 21.965 2.780 22.255 3.100 ;
      RECT 20.015 3.020 20.305 3.100 ;
    LAYER Via1 ;
      RECT 1.825 0.745 2.015 0.935 ;
      RECT 2.425 0.745 2.615 0.935 ;
      RECT 3.585 0.745 3.775 0.935 ;
      RECT 5.285 0.745 5.475 0.935 ;
      RECT 7.105 0.745 7.295 0.935 ;
      RECT 8.515 0.745 8.705 0.935 ;
      RECT 10.455 0.745 10.645 0.935 ;
      RECT 14.365 0.745 14.555 0.935 ;
      RECT 14.875 0.745 15.065 0.935 ;
      RECT 17.425 0.745 17.615 0.935 ;
      RECT 18.955 0.745 19.145 0.935 ;
      RECT 19.975 0.745 20.165 0.935 ;
      RECT 22.355 0.745 22.545 0.935 ;
      RECT 23.785 0.745 23.975 0.935 ;
      RECT 0.385 1.165 0.575 1.355 ;
      RECT 5.710 1.165 5.900 1.355 ;
      RECT 9.535 1.165 9.725 1.355 ;
      RECT 11.905 1.165 12.095 1.355 ;
      RECT 16.405 1.165 16.595 1.355 ;
      RECT 16.915 1.165 17.105 1.355 ;
      RECT 19.465 1.165 19.655 1.355 ;
      RECT 23.275 1.165 23.465 1.355 ;
      RECT 2.305 1.585 2.495 1.775 ;
      RECT 3.075 1.585 3.265 1.775 ;
      RECT 4.605 1.585 4.795 1.775 ;
      RECT 6.730 1.585 6.920 1.775 ;
      RECT 7.240 1.585 7.430 1.775 ;
      RECT 8.515 1.585 8.705 1.775 ;
      RECT 10.455 1.585 10.645 1.775 ;
      RECT 15.215 1.585 15.405 1.775 ;
      RECT 15.725 1.585 15.915 1.775 ;
      RECT 18.615 1.585 18.805 1.775 ;
      RECT 20.065 1.585 20.255 1.775 ;
      RECT 20.995 1.585 21.185 1.775 ;
      RECT 21.675 1.585 21.865 1.775 ;
      RECT 1.575 2.005 1.765 2.195 ;
      RECT 3.585 2.005 3.775 2.195 ;
      RECT 4.095 2.005 4.285 2.195 ;
      RECT 8.065 2.005 8.255 2.195 ;
      RECT 10.045 2.005 10.235 2.195 ;
      RECT 10.945 2.005 11.135 2.195 ;
      RECT 11.905 2.005 12.095 2.195 ;
      RECT 17.185 2.005 17.375 2.195 ;
      RECT 18.105 2.005 18.295 2.195 ;
      RECT 20.545 2.005 20.735 2.195 ;
      RECT 21.505 2.005 21.695 2.195 ;
      RECT 22.185 2.005 22.375 2.195 ;
      RECT 22.765 2.005 22.955 2.195 ;
      RECT 5.965 2.425 6.155 2.615 ;
      RECT 13.825 2.425 14.015 2.615 ;
      RECT 16.405 2.425 16.595 2.615 ;
      RECT 18.955 2.425 19.145 2.615 ;
      RECT 23.785 2.425 23.975 2.615 ;
      RECT 0.385 2.845 0.575 3.035 ;
      RECT 2.785 2.845 2.975 3.035 ;
      RECT 3.925 2.845 4.115 3.035 ;
      RECT 8.515 2.845 8.705 3.035 ;
      RECT 9.505 2.845 9.695 3.035 ;
      RECT 10.455 2.845 10.645 3.035 ;
      RECT 11.905 2.845 12.095 3.035 ;
      RECT 20.065 2.845 20.255 3.035 ;
      RECT 20.995 2.845 21.185 3.035 ;
      RECT 22.015 2.845 22.205 3.035 ;
    LAYER Metal2 ;
      RECT 1.570 0.740 2.065 0.940 ;
      RECT 2.375 0.740 2.665 0.940 ;
      RECT 5.235 0.740 8.755 0.940 ;
      RECT 9.020 0.740 9.220 1.360 ;
      RECT 9.220 0.740 10.695 0.940 ;
      RECT 13.510 0.740 14.605 0.940 ;
      RECT 14.825 0.740 15.410 0.940 ;
      RECT 17.375 0.740 18.300 0.940 ;
      RECT 18.905 0.740 20.260 0.940 ;
      RECT 22.305 0.740 24.025 0.940 ;
      RECT 1.570 0.940 1.770 2.000 ;
      RECT 2.420 0.940 2.620 1.160 ;
      RECT 13.510 0.940 13.710 2.000 ;
      RECT 15.210 0.940 15.410 1.580 ;
      RECT 18.100 0.940 18.300 2.000 ;
      RECT 20.060 0.940 20.260 1.360 ;
      RECT 0.335 1.160 1.260 1.360 ;
      RECT 2.300 1.160 2.620 1.360 ;
      RECT 5.450 1.160 5.650 2.200 ;
      RECT 5.650 1.160 9.020 1.360 ;
      RECT 9.485 1.160 10.450 1.360 ;
      RECT 10.450 1.160 10.650 1.580 ;
      RECT 11.855 1.160 12.145 1.360 ;
      RECT 16.355 1.160 16.645 1.360 ;
      RECT 20.260 1.160 20.735 1.360 ;
      RECT 20.735 1.160 20.935 1.580 ;
      RECT 23.225 1.160 23.515 1.360 ;
      RECT 1.060 1.360 1.260 2.840 ;
      RECT 2.300 1.360 2.500 1.580 ;
      RECT 11.900 1.360 12.100 2.000 ;
      RECT 16.400 1.360 16.600 2.420 ;
      RECT 23.270 1.360 23.470 1.580 ;
      RECT 2.255 1.580 2.545 1.780 ;
      RECT 2.780 1.580 3.315 1.780 ;
      RECT 6.680 1.580 6.840 1.780 ;
      RECT 6.840 1.580 6.970 1.780 ;
      RECT 7.190 1.580 8.755 1.780 ;
      RECT 10.405 1.580 10.695 1.780 ;
      RECT 15.165 1.580 15.455 1.780 ;
      RECT 15.675 1.580 15.965 1.780 ;
      RECT 18.300 1.580 18.855 1.780 ;
      RECT 20.015 1.580 20.305 1.780 ;
      RECT 20.735 1.580 21.235 1.780 ;
      RECT 21.625 1.580 23.610 1.780 ;
      RECT 23.610 1.580 23.810 2.420 ;
      RECT 2.780 1.780 2.980 2.200 ;
      RECT 6.725 1.780 6.840 2.620 ;
      RECT 6.840 1.780 6.925 2.200 ;
      RECT 15.720 1.780 15.920 3.040 ;
      RECT 20.060 1.780 20.260 2.000 ;
      RECT 1.525 2.000 2.780 2.200 ;
      RECT 3.240 2.000 3.825 2.200 ;
      RECT 4.045 2.000 5.450 2.200 ;
      RECT 6.640 2.000 6.725 2.620 ;
      RECT 7.320 2.000 7.520 2.420 ;
      RECT 7.520 2.000 8.305 2.200 ;
      RECT 11.855 2.000 12.145 2.200 ;
      RECT 13.510 2.000 13.795 2.200 ;
      RECT 18.055 2.000 18.345 2.200 ;
      RECT 19.970 2.000 20.260 2.200 ;
      RECT 20.495 2.000 21.745 2.200 ;
      RECT 22.135 2.000 22.425 2.200 ;
      RECT 22.715 2.000 23.005 2.200 ;
      RECT 3.240 2.200 3.780 2.420 ;
      RECT 13.595 2.200 13.795 2.420 ;
      RECT 19.970 2.200 20.170 2.420 ;
      RECT 22.180 2.200 22.380 2.620 ;
      RECT 22.760 2.200 22.960 3.040 ;
      RECT 1.910 2.420 5.195 2.620 ;
      RECT 5.195 2.420 5.395 2.840 ;
      RECT 5.915 2.420 6.640 2.620 ;
      RECT 7.100 2.420 7.520 2.620 ;
      RECT 13.595 2.420 14.065 2.620 ;
      RECT 16.355 2.420 16.645 2.620 ;
      RECT 19.580 2.420 19.780 3.040 ;
      RECT 19.780 2.420 22.180 2.620 ;
      RECT 23.610 2.420 24.025 2.620 ;
      RECT 1.910 2.620 2.110 3.040 ;
      RECT 7.100 2.620 7.300 3.040 ;
      RECT 16.400 2.620 16.600 2.840 ;
      RECT 0.335 2.840 1.910 3.040 ;
      RECT 2.735 2.840 4.165 3.040 ;
      RECT 5.195 2.840 7.100 3.040 ;
      RECT 8.465 2.840 10.695 3.040 ;
      RECT 11.855 2.840 15.720 3.040 ;
      RECT 16.400 2.840 19.580 3.040 ;
      RECT 20.015 2.840 21.235 3.040 ;
      RECT 21.965 2.840 22.760 3.040 ;
  END
END skr_cntbit_x1

END LIBRARY
