VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_sense_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_sense_amp 0 0 ;
  SIZE 8.000 BY 36.940 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 17.185 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 16.765 ;
    END
  END BLB
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.480 23.255 1.680 36.940 ;
    END
  END DOUT
  PIN DOUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.320 22.195 2.520 36.940 ;
    END
  END DOUTB
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.600 8.000 1.980 ;
    END
  END SE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 36.560 8.000 36.940 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.000 8.000 0.380 ;
    END
  END VSS
  PIN X_BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.060 0.000 5.260 36.940 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 36.940 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 36.940 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 36.940 ;
    END
  END X_DOUTB
  OBS
    LAYER Metal1 ;
      RECT 0.320 2.380 7.680 2.680 ;
      RECT 0.320 2.680 0.620 5.400 ;
      RECT 0.320 5.400 7.680 5.700 ;
      RECT 0.320 10.350 7.680 10.650 ;
      RECT 0.320 10.650 0.620 17.490 ;
      RECT 0.320 17.490 7.680 17.790 ;
      RECT 0.320 18.190 7.680 18.490 ;
      RECT 0.320 18.490 0.620 21.490 ;
      RECT 0.320 21.490 7.680 21.790 ;
      RECT 0.320 29.810 7.680 30.110 ;
      RECT 0.320 30.110 0.620 35.850 ;
      RECT 0.320 35.850 7.680 36.150 ;
      RECT 0.955 25.955 1.165 26.245 ;
      RECT 0.980 25.910 1.140 25.955 ;
      RECT 0.980 26.245 1.140 26.710 ;
      RECT 1.155 26.890 2.495 27.190 ;
      RECT 1.465 26.375 1.675 26.665 ;
      RECT 1.475 30.790 1.685 31.080 ;
      RECT 1.475 33.460 1.685 33.750 ;
      RECT 1.490 25.910 1.650 26.375 ;
      RECT 1.490 26.665 1.650 26.710 ;
      RECT 1.500 30.730 1.660 30.790 ;
      RECT 1.500 31.080 1.660 31.980 ;
      RECT 1.500 33.400 1.660 33.460 ;
      RECT 1.500 33.750 1.660 34.650 ;
      RECT 1.685 32.160 3.595 32.460 ;
      RECT 1.685 34.830 3.595 35.130 ;
      RECT 1.735 11.485 1.945 11.775 ;
      RECT 1.735 14.705 1.945 14.995 ;
      RECT 1.760 11.450 1.920 11.485 ;
      RECT 1.760 11.775 1.920 12.650 ;
      RECT 1.760 14.670 1.920 14.705 ;
      RECT 1.760 14.995 1.920 15.870 ;
      RECT 1.975 25.955 2.185 26.245 ;
      RECT 1.995 12.830 2.315 13.130 ;
      RECT 1.995 16.050 2.315 16.350 ;
      RECT 2.000 25.910 2.160 25.955 ;
      RECT 2.000 26.245 2.160 26.710 ;
      RECT 2.005 31.210 2.215 31.500 ;
      RECT 2.005 33.880 2.215 34.170 ;
      RECT 2.030 30.730 2.190 31.210 ;
      RECT 2.030 31.500 2.190 31.980 ;
      RECT 2.030 33.400 2.190 33.880 ;
      RECT 2.030 34.170 2.190 34.650 ;
      RECT 2.365 11.485 2.575 11.775 ;
      RECT 2.365 14.705 2.575 14.995 ;
      RECT 2.390 11.450 2.550 11.485 ;
      RECT 2.390 11.775 2.550 12.650 ;
      RECT 2.390 14.670 2.550 14.705 ;
      RECT 2.390 14.995 2.550 15.870 ;
      RECT 2.485 26.375 2.695 26.665 ;
      RECT 2.510 25.910 2.670 26.375 ;
      RECT 2.510 26.665 2.670 26.710 ;
      RECT 2.535 30.790 2.745 31.080 ;
      RECT 2.535 33.460 2.745 33.750 ;
      RECT 2.560 30.730 2.720 30.790 ;
      RECT 2.560 31.080 2.720 31.980 ;
      RECT 2.560 33.400 2.720 33.460 ;
      RECT 2.560 33.750 2.720 34.650 ;
      RECT 2.815 3.605 3.025 3.895 ;
      RECT 2.840 3.300 3.000 3.605 ;
      RECT 2.840 3.895 3.000 4.200 ;
      RECT 2.875 8.565 3.085 8.855 ;
      RECT 2.900 8.370 3.060 8.565 ;
      RECT 2.900 8.855 3.060 9.470 ;
      RECT 2.915 19.435 3.125 19.725 ;
      RECT 2.940 19.290 3.100 19.435 ;
      RECT 2.940 19.725 3.100 20.290 ;
      RECT 2.965 11.905 3.175 12.195 ;
      RECT 2.965 15.125 3.175 15.415 ;
      RECT 2.990 11.450 3.150 11.905 ;
      RECT 2.990 12.195 3.150 12.650 ;
      RECT 2.990 14.670 3.150 15.125 ;
      RECT 2.990 15.415 3.150 15.870 ;
      RECT 3.065 31.210 3.275 31.500 ;
      RECT 3.065 33.880 3.275 34.170 ;
      RECT 3.075 9.650 4.925 9.950 ;
      RECT 3.085 22.835 3.295 23.125 ;
      RECT 3.085 25.955 3.295 26.245 ;
      RECT 3.090 30.730 3.250 31.210 ;
      RECT 3.090 31.500 3.250 31.980 ;
      RECT 3.090 33.400 3.250 33.880 ;
      RECT 3.090 34.170 3.250 34.650 ;
      RECT 3.110 22.690 3.270 22.835 ;
      RECT 3.110 23.125 3.270 23.690 ;
      RECT 3.110 25.910 3.270 25.955 ;
      RECT 3.110 26.245 3.270 26.660 ;
      RECT 3.115 6.440 3.325 6.730 ;
      RECT 3.125 28.175 3.335 28.465 ;
      RECT 3.140 6.420 3.300 6.440 ;
      RECT 3.140 6.730 3.300 7.170 ;
      RECT 3.150 4.380 3.470 4.680 ;
      RECT 3.150 28.130 3.310 28.175 ;
      RECT 3.150 28.465 3.310 28.930 ;
      RECT 3.200 20.470 3.520 20.770 ;
      RECT 3.225 12.830 3.545 13.130 ;
      RECT 3.225 16.050 3.545 16.350 ;
      RECT 3.280 13.130 3.490 13.545 ;
      RECT 3.280 16.350 3.490 16.765 ;
      RECT 3.285 23.870 3.605 24.170 ;
      RECT 3.285 26.890 4.115 27.190 ;
      RECT 3.325 29.110 4.665 29.410 ;
      RECT 3.385 8.985 3.595 9.275 ;
      RECT 3.410 8.370 3.570 8.985 ;
      RECT 3.410 9.275 3.570 9.470 ;
      RECT 3.450 7.350 4.550 7.650 ;
      RECT 3.595 3.605 3.805 3.895 ;
      RECT 3.595 12.325 3.805 12.615 ;
      RECT 3.595 15.545 3.805 15.835 ;
      RECT 3.595 19.855 3.805 20.145 ;
      RECT 3.595 23.255 3.805 23.545 ;
      RECT 3.595 25.415 3.805 25.705 ;
      RECT 3.595 27.190 3.805 27.605 ;
      RECT 3.595 30.790 3.805 31.080 ;
      RECT 3.595 33.460 3.805 33.750 ;
      RECT 3.620 3.300 3.780 3.605 ;
      RECT 3.620 3.895 3.780 4.200 ;
      RECT 3.620 11.450 3.780 12.325 ;
      RECT 3.620 12.615 3.780 12.650 ;
      RECT 3.620 14.670 3.780 15.545 ;
      RECT 3.620 15.835 3.780 15.870 ;
      RECT 3.620 19.290 3.780 19.855 ;
      RECT 3.620 20.145 3.780 20.290 ;
      RECT 3.620 22.690 3.780 23.255 ;
      RECT 3.620 23.545 3.780 23.690 ;
      RECT 3.620 25.705 3.780 26.660 ;
      RECT 3.620 30.730 3.780 30.790 ;
      RECT 3.620 31.080 3.780 31.980 ;
      RECT 3.620 33.400 3.780 33.460 ;
      RECT 3.620 33.750 3.780 34.650 ;
      RECT 3.635 28.595 3.845 28.885 ;
      RECT 3.660 28.130 3.820 28.595 ;
      RECT 3.660 28.885 3.820 28.930 ;
      RECT 3.895 6.860 4.105 7.150 ;
      RECT 3.895 8.565 4.105 8.855 ;
      RECT 3.920 6.420 4.080 6.860 ;
      RECT 3.920 7.150 4.080 7.170 ;
      RECT 3.920 8.370 4.080 8.565 ;
      RECT 3.920 8.855 4.080 9.470 ;
      RECT 4.105 25.955 4.315 26.245 ;
      RECT 4.130 25.910 4.290 25.955 ;
      RECT 4.130 26.245 4.290 26.660 ;
      RECT 4.145 28.175 4.355 28.465 ;
      RECT 4.170 28.130 4.330 28.175 ;
      RECT 4.170 28.465 4.330 28.930 ;
      RECT 4.195 3.605 4.405 3.895 ;
      RECT 4.195 10.955 4.405 11.245 ;
      RECT 4.195 14.175 4.405 14.465 ;
      RECT 4.195 18.795 4.405 19.085 ;
      RECT 4.195 22.835 4.405 23.125 ;
      RECT 4.195 30.790 4.405 31.080 ;
      RECT 4.195 33.460 4.405 33.750 ;
      RECT 4.220 3.300 4.380 3.605 ;
      RECT 4.220 3.895 4.380 4.200 ;
      RECT 4.220 11.245 4.380 12.650 ;
      RECT 4.220 14.465 4.380 15.870 ;
      RECT 4.220 19.085 4.380 20.290 ;
      RECT 4.220 22.690 4.380 22.835 ;
      RECT 4.220 23.125 4.380 23.690 ;
      RECT 4.220 30.730 4.380 30.790 ;
      RECT 4.220 31.080 4.380 31.980 ;
      RECT 4.220 33.400 4.380 33.460 ;
      RECT 4.220 33.750 4.380 34.650 ;
      RECT 4.395 23.870 4.715 24.170 ;
      RECT 4.405 8.985 4.615 9.275 ;
      RECT 4.405 32.160 6.315 32.460 ;
      RECT 4.405 34.830 6.315 35.130 ;
      RECT 4.430 8.370 4.590 8.985 ;
      RECT 4.430 9.275 4.590 9.470 ;
      RECT 4.450 24.170 4.660 24.585 ;
      RECT 4.455 12.830 4.775 13.130 ;
      RECT 4.455 16.050 4.775 16.350 ;
      RECT 4.480 20.470 4.800 20.770 ;
      RECT 4.510 13.130 4.720 13.965 ;
      RECT 4.510 16.350 4.720 17.185 ;
      RECT 4.530 4.380 4.850 4.680 ;
      RECT 4.535 20.770 4.745 21.185 ;
      RECT 4.585 4.680 4.795 5.095 ;
      RECT 4.655 28.595 4.865 28.885 ;
      RECT 4.675 6.440 4.885 6.730 ;
      RECT 4.680 28.130 4.840 28.595 ;
      RECT 4.680 28.885 4.840 28.930 ;
      RECT 4.700 6.420 4.860 6.440 ;
      RECT 4.700 6.730 4.860 7.170 ;
      RECT 4.705 22.195 4.915 22.485 ;
      RECT 4.705 24.995 4.915 25.285 ;
      RECT 4.725 31.630 4.935 31.920 ;
      RECT 4.725 34.300 4.935 34.590 ;
      RECT 4.730 22.485 4.890 23.690 ;
      RECT 4.730 25.285 4.890 26.410 ;
      RECT 4.750 30.730 4.910 31.630 ;
      RECT 4.750 31.920 4.910 31.980 ;
      RECT 4.750 33.400 4.910 34.300 ;
      RECT 4.750 34.590 4.910 34.650 ;
      RECT 4.825 11.905 5.035 12.195 ;
      RECT 4.825 15.125 5.035 15.415 ;
      RECT 4.850 11.450 5.010 11.905 ;
      RECT 4.850 12.195 5.010 12.650 ;
      RECT 4.850 14.670 5.010 15.125 ;
      RECT 4.850 15.415 5.010 15.870 ;
      RECT 4.875 19.435 5.085 19.725 ;
      RECT 4.900 19.290 5.060 19.435 ;
      RECT 4.900 19.725 5.060 20.290 ;
      RECT 4.905 26.890 5.225 27.190 ;
      RECT 4.915 8.565 5.125 8.855 ;
      RECT 4.940 8.370 5.100 8.565 ;
      RECT 4.940 8.855 5.100 9.470 ;
      RECT 4.960 27.190 5.170 27.605 ;
      RECT 4.975 3.605 5.185 3.895 ;
      RECT 5.000 3.300 5.160 3.605 ;
      RECT 5.000 3.895 5.160 4.200 ;
      RECT 5.215 25.415 5.425 25.705 ;
      RECT 5.240 25.705 5.400 26.410 ;
      RECT 5.255 30.790 5.465 31.080 ;
      RECT 5.255 32.460 5.465 32.875 ;
      RECT 5.255 33.460 5.465 33.750 ;
      RECT 5.255 35.130 5.465 35.545 ;
      RECT 5.280 30.730 5.440 30.790 ;
      RECT 5.280 31.080 5.440 31.980 ;
      RECT 5.280 33.400 5.440 33.460 ;
      RECT 5.280 33.750 5.440 34.650 ;
      RECT 5.425 11.485 5.635 11.775 ;
      RECT 5.425 14.705 5.635 14.995 ;
      RECT 5.450 11.450 5.610 11.485 ;
      RECT 5.450 11.775 5.610 12.650 ;
      RECT 5.450 14.670 5.610 14.705 ;
      RECT 5.450 14.995 5.610 15.870 ;
      RECT 5.685 12.830 6.005 13.130 ;
      RECT 5.685 16.050 6.005 16.350 ;
      RECT 5.785 31.630 5.995 31.920 ;
      RECT 5.785 34.300 5.995 34.590 ;
      RECT 5.810 30.730 5.970 31.630 ;
      RECT 5.810 31.920 5.970 31.980 ;
      RECT 5.810 33.400 5.970 34.300 ;
      RECT 5.810 34.590 5.970 34.650 ;
      RECT 5.815 25.955 6.025 26.245 ;
      RECT 5.840 25.910 6.000 25.955 ;
      RECT 5.840 26.245 6.000 26.660 ;
      RECT 6.015 26.890 6.845 27.190 ;
      RECT 6.055 11.485 6.265 11.775 ;
      RECT 6.055 14.705 6.265 14.995 ;
      RECT 6.080 11.450 6.240 11.485 ;
      RECT 6.080 11.775 6.240 12.650 ;
      RECT 6.080 14.670 6.240 14.705 ;
      RECT 6.080 14.995 6.240 15.870 ;
      RECT 6.315 30.790 6.525 31.080 ;
      RECT 6.315 33.460 6.525 33.750 ;
      RECT 6.325 24.995 6.535 25.285 ;
      RECT 6.325 27.190 6.535 27.605 ;
      RECT 6.340 30.730 6.500 30.790 ;
      RECT 6.340 31.080 6.500 31.980 ;
      RECT 6.340 33.400 6.500 33.460 ;
      RECT 6.340 33.750 6.500 34.650 ;
      RECT 6.350 25.285 6.510 26.660 ;
      RECT 6.835 25.955 7.045 26.245 ;
      RECT 6.860 25.910 7.020 25.955 ;
      RECT 6.860 26.245 7.020 26.660 ;
      RECT 7.380 2.680 7.680 5.400 ;
      RECT 7.380 10.650 7.680 17.490 ;
      RECT 7.380 18.490 7.680 21.490 ;
      RECT 7.380 30.110 7.680 35.850 ;
    LAYER Metal2 ;
      RECT 0.175 3.650 5.225 3.850 ;
      RECT 0.175 6.905 4.145 7.105 ;
      RECT 0.175 9.030 4.655 9.230 ;
      RECT 0.175 11.950 5.075 12.150 ;
      RECT 0.175 15.170 5.075 15.370 ;
      RECT 0.175 19.480 5.125 19.680 ;
      RECT 0.775 2.430 7.065 2.630 ;
      RECT 0.775 10.400 7.065 10.600 ;
      RECT 0.775 18.240 7.065 18.440 ;
      RECT 0.775 29.860 7.065 30.060 ;
      RECT 0.915 26.000 7.085 26.200 ;
      RECT 1.015 4.430 3.455 4.630 ;
      RECT 1.015 13.300 3.530 13.500 ;
      RECT 1.015 16.940 4.760 17.140 ;
      RECT 1.425 26.420 2.735 26.620 ;
      RECT 1.435 23.300 3.845 23.500 ;
      RECT 1.435 30.835 6.565 31.035 ;
      RECT 1.435 33.505 6.565 33.705 ;
      RECT 1.680 26.940 3.825 27.140 ;
      RECT 1.695 11.530 6.305 11.730 ;
      RECT 1.695 14.750 6.305 14.950 ;
      RECT 1.965 31.255 3.825 31.455 ;
      RECT 1.965 33.925 4.465 34.125 ;
      RECT 2.010 12.880 5.990 13.080 ;
      RECT 2.010 16.100 5.990 16.300 ;
      RECT 2.275 22.240 4.955 22.440 ;
      RECT 2.275 28.640 4.905 28.840 ;
      RECT 2.495 32.210 4.465 32.410 ;
      RECT 2.495 34.880 3.825 35.080 ;
      RECT 2.695 4.850 4.835 5.050 ;
      RECT 2.695 13.720 4.760 13.920 ;
      RECT 2.695 16.520 3.530 16.720 ;
      RECT 2.835 8.610 5.165 8.810 ;
      RECT 3.045 22.880 4.445 23.080 ;
      RECT 3.075 6.485 7.825 6.685 ;
      RECT 3.085 28.220 4.885 28.420 ;
      RECT 3.200 23.920 3.925 24.120 ;
      RECT 3.215 20.520 4.465 20.720 ;
      RECT 3.330 12.370 4.050 12.570 ;
      RECT 3.330 19.900 4.050 20.100 ;
      RECT 3.535 14.220 4.445 14.420 ;
      RECT 3.535 20.940 4.785 21.140 ;
      RECT 3.535 25.460 5.465 25.660 ;
      RECT 3.535 32.630 5.505 32.830 ;
      RECT 3.535 34.345 6.035 34.545 ;
      RECT 3.555 15.590 4.465 15.790 ;
      RECT 3.555 27.360 7.825 27.560 ;
      RECT 3.795 29.160 4.520 29.360 ;
      RECT 3.855 7.400 4.885 7.600 ;
      RECT 3.855 9.700 7.825 9.900 ;
      RECT 3.950 11.000 4.670 11.200 ;
      RECT 3.950 18.840 4.670 19.040 ;
      RECT 4.075 24.340 4.800 24.540 ;
      RECT 4.175 25.040 6.575 25.240 ;
      RECT 4.175 31.675 6.035 31.875 ;
      RECT 4.175 35.300 5.505 35.500 ;
    LAYER Metal3 ;
      RECT 0.220 3.605 0.420 7.150 ;
      RECT 0.220 8.985 0.420 19.725 ;
      RECT 0.640 0.200 0.840 36.895 ;
      RECT 3.160 0.045 3.360 36.740 ;
      RECT 3.580 12.325 3.780 35.125 ;
      RECT 4.220 10.955 4.420 35.545 ;
      RECT 4.640 0.200 4.840 36.895 ;
      RECT 7.160 0.045 7.360 36.740 ;
      RECT 7.580 1.645 7.780 27.605 ;
  END
END pk_sense_amp

END LIBRARY
