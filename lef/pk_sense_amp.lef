VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_sense_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_sense_amp 0 0 ;
  SIZE 8.000 BY 43.080 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 13.175 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 12.755 ;
    END
  END BLB
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.480 19.445 1.680 43.080 ;
    END
  END DOUT
  PIN DOUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.320 19.025 2.520 43.080 ;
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
        RECT 0.000 42.700 8.000 43.080 ;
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
        RECT 5.060 0.000 5.260 43.080 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 43.080 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 43.080 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 43.080 ;
    END
  END X_DOUTB
  OBS
    LAYER Metal1 ;
      RECT 0.320 2.380 7.680 2.680 ;
      RECT 0.320 2.680 0.620 5.600 ;
      RECT 0.320 5.600 7.680 5.900 ;
      RECT 0.320 6.300 7.680 6.600 ;
      RECT 0.320 6.600 0.620 13.480 ;
      RECT 0.320 13.480 7.680 13.780 ;
      RECT 0.320 14.180 7.680 14.480 ;
      RECT 0.320 14.480 0.620 17.480 ;
      RECT 0.320 17.480 7.680 17.780 ;
      RECT 0.320 28.300 7.680 28.600 ;
      RECT 0.320 28.600 0.620 42.000 ;
      RECT 0.320 42.000 7.680 42.300 ;
      RECT 0.935 20.085 1.145 20.375 ;
      RECT 0.955 24.145 1.165 24.435 ;
      RECT 0.960 19.940 1.120 20.085 ;
      RECT 0.960 20.375 1.120 20.940 ;
      RECT 0.980 24.000 1.140 24.145 ;
      RECT 0.980 24.435 1.140 25.000 ;
      RECT 1.135 21.120 1.455 21.420 ;
      RECT 1.155 25.180 2.495 25.480 ;
      RECT 1.435 7.865 1.645 8.155 ;
      RECT 1.435 11.105 1.645 11.395 ;
      RECT 1.445 19.445 1.655 19.735 ;
      RECT 1.460 7.820 1.620 7.865 ;
      RECT 1.460 8.155 1.620 8.620 ;
      RECT 1.460 11.060 1.620 11.105 ;
      RECT 1.460 11.395 1.620 11.860 ;
      RECT 1.465 24.565 1.675 24.855 ;
      RECT 1.470 19.735 1.630 20.940 ;
      RECT 1.490 24.000 1.650 24.565 ;
      RECT 1.490 24.855 1.650 25.000 ;
      RECT 1.770 8.800 2.090 9.100 ;
      RECT 1.770 12.040 2.090 12.340 ;
      RECT 1.975 24.145 2.185 24.435 ;
      RECT 2.000 24.000 2.160 24.145 ;
      RECT 2.000 24.435 2.160 25.000 ;
      RECT 2.045 20.085 2.255 20.375 ;
      RECT 2.070 19.940 2.230 20.085 ;
      RECT 2.070 20.375 2.230 20.940 ;
      RECT 2.215 7.865 2.425 8.155 ;
      RECT 2.215 11.105 2.425 11.395 ;
      RECT 2.240 7.820 2.400 7.865 ;
      RECT 2.240 8.155 2.400 8.620 ;
      RECT 2.240 11.060 2.400 11.105 ;
      RECT 2.240 11.395 2.400 11.860 ;
      RECT 2.245 21.120 3.585 21.420 ;
      RECT 2.485 24.565 2.695 24.855 ;
      RECT 2.510 24.000 2.670 24.565 ;
      RECT 2.510 24.855 2.670 25.000 ;
      RECT 2.535 29.545 2.745 29.835 ;
      RECT 2.535 32.145 2.745 32.435 ;
      RECT 2.535 34.745 2.745 35.035 ;
      RECT 2.535 37.345 2.745 37.635 ;
      RECT 2.535 39.945 2.745 40.235 ;
      RECT 2.555 18.185 2.765 18.475 ;
      RECT 2.560 29.400 2.720 29.545 ;
      RECT 2.560 29.835 2.720 30.400 ;
      RECT 2.560 32.000 2.720 32.145 ;
      RECT 2.560 32.435 2.720 33.000 ;
      RECT 2.560 34.600 2.720 34.745 ;
      RECT 2.560 35.035 2.720 35.600 ;
      RECT 2.560 37.200 2.720 37.345 ;
      RECT 2.560 37.635 2.720 38.200 ;
      RECT 2.560 39.800 2.720 39.945 ;
      RECT 2.560 40.235 2.720 40.800 ;
      RECT 2.580 18.475 2.740 20.940 ;
      RECT 2.745 30.580 3.595 30.880 ;
      RECT 2.745 33.180 3.595 33.480 ;
      RECT 2.745 35.780 3.595 36.080 ;
      RECT 2.745 38.380 3.595 38.680 ;
      RECT 2.745 40.980 3.595 41.280 ;
      RECT 2.810 21.420 3.020 21.835 ;
      RECT 2.815 3.705 3.025 3.995 ;
      RECT 2.815 8.285 3.025 8.575 ;
      RECT 2.815 11.525 3.025 11.815 ;
      RECT 2.840 3.300 3.000 3.705 ;
      RECT 2.840 3.995 3.000 4.400 ;
      RECT 2.840 7.820 3.000 8.285 ;
      RECT 2.840 8.575 3.000 8.620 ;
      RECT 2.840 11.060 3.000 11.525 ;
      RECT 2.840 11.815 3.000 11.860 ;
      RECT 2.915 15.425 3.125 15.715 ;
      RECT 2.940 15.280 3.100 15.425 ;
      RECT 2.940 15.715 3.100 16.280 ;
      RECT 3.065 20.085 3.275 20.375 ;
      RECT 3.065 29.965 3.275 30.255 ;
      RECT 3.065 32.565 3.275 32.855 ;
      RECT 3.065 35.165 3.275 35.455 ;
      RECT 3.065 37.765 3.275 38.055 ;
      RECT 3.065 40.365 3.275 40.655 ;
      RECT 3.085 24.145 3.295 24.435 ;
      RECT 3.090 19.940 3.250 20.085 ;
      RECT 3.090 20.375 3.250 20.940 ;
      RECT 3.090 29.400 3.250 29.965 ;
      RECT 3.090 30.255 3.250 30.400 ;
      RECT 3.090 32.000 3.250 32.565 ;
      RECT 3.090 32.855 3.250 33.000 ;
      RECT 3.090 34.600 3.250 35.165 ;
      RECT 3.090 35.455 3.250 35.600 ;
      RECT 3.090 37.200 3.250 37.765 ;
      RECT 3.090 38.055 3.250 38.200 ;
      RECT 3.090 39.800 3.250 40.365 ;
      RECT 3.090 40.655 3.250 40.800 ;
      RECT 3.110 24.000 3.270 24.145 ;
      RECT 3.110 24.435 3.270 24.750 ;
      RECT 3.125 26.565 3.335 26.855 ;
      RECT 3.150 4.580 3.470 4.880 ;
      RECT 3.150 8.800 3.470 9.100 ;
      RECT 3.150 12.040 3.470 12.340 ;
      RECT 3.150 26.420 3.310 26.565 ;
      RECT 3.150 26.855 3.310 27.420 ;
      RECT 3.200 16.460 3.520 16.760 ;
      RECT 3.205 9.100 3.415 9.515 ;
      RECT 3.205 12.340 3.415 12.755 ;
      RECT 3.285 25.180 4.115 25.480 ;
      RECT 3.325 27.600 4.665 27.900 ;
      RECT 3.575 18.185 3.785 18.475 ;
      RECT 3.595 3.705 3.805 3.995 ;
      RECT 3.595 7.325 3.805 7.615 ;
      RECT 3.595 10.565 3.805 10.855 ;
      RECT 3.595 15.845 3.805 16.135 ;
      RECT 3.595 23.505 3.805 23.795 ;
      RECT 3.595 25.480 3.805 25.895 ;
      RECT 3.595 29.545 3.805 29.835 ;
      RECT 3.595 32.145 3.805 32.435 ;
      RECT 3.595 34.745 3.805 35.035 ;
      RECT 3.595 37.345 3.805 37.635 ;
      RECT 3.595 39.945 3.805 40.235 ;
      RECT 3.600 18.475 3.760 20.940 ;
      RECT 3.620 3.300 3.780 3.705 ;
      RECT 3.620 3.995 3.780 4.400 ;
      RECT 3.620 7.615 3.780 8.620 ;
      RECT 3.620 10.855 3.780 11.860 ;
      RECT 3.620 15.280 3.780 15.845 ;
      RECT 3.620 16.135 3.780 16.280 ;
      RECT 3.620 23.795 3.780 24.750 ;
      RECT 3.620 29.400 3.780 29.545 ;
      RECT 3.620 29.835 3.780 30.400 ;
      RECT 3.620 32.000 3.780 32.145 ;
      RECT 3.620 32.435 3.780 33.000 ;
      RECT 3.620 34.600 3.780 34.745 ;
      RECT 3.620 35.035 3.780 35.600 ;
      RECT 3.620 37.200 3.780 37.345 ;
      RECT 3.620 37.635 3.780 38.200 ;
      RECT 3.620 39.800 3.780 39.945 ;
      RECT 3.620 40.235 3.780 40.800 ;
      RECT 3.635 26.985 3.845 27.275 ;
      RECT 3.660 26.420 3.820 26.985 ;
      RECT 3.660 27.275 3.820 27.420 ;
      RECT 4.105 24.145 4.315 24.435 ;
      RECT 4.130 24.000 4.290 24.145 ;
      RECT 4.130 24.435 4.290 24.750 ;
      RECT 4.145 26.565 4.355 26.855 ;
      RECT 4.170 26.420 4.330 26.565 ;
      RECT 4.170 26.855 4.330 27.420 ;
      RECT 4.175 20.085 4.385 20.375 ;
      RECT 4.195 3.705 4.405 3.995 ;
      RECT 4.195 6.905 4.405 7.195 ;
      RECT 4.195 10.145 4.405 10.435 ;
      RECT 4.195 14.785 4.405 15.075 ;
      RECT 4.195 29.545 4.405 29.835 ;
      RECT 4.195 32.145 4.405 32.435 ;
      RECT 4.195 34.745 4.405 35.035 ;
      RECT 4.195 37.345 4.405 37.635 ;
      RECT 4.195 39.945 4.405 40.235 ;
      RECT 4.200 19.940 4.360 20.085 ;
      RECT 4.200 20.375 4.360 20.940 ;
      RECT 4.220 3.300 4.380 3.705 ;
      RECT 4.220 3.995 4.380 4.400 ;
      RECT 4.220 7.195 4.380 8.620 ;
      RECT 4.220 10.435 4.380 11.860 ;
      RECT 4.220 15.075 4.380 16.280 ;
      RECT 4.220 29.400 4.380 29.545 ;
      RECT 4.220 29.835 4.380 30.400 ;
      RECT 4.220 32.000 4.380 32.145 ;
      RECT 4.220 32.435 4.380 33.000 ;
      RECT 4.220 34.600 4.380 34.745 ;
      RECT 4.220 35.035 4.380 35.600 ;
      RECT 4.220 37.200 4.380 37.345 ;
      RECT 4.220 37.635 4.380 38.200 ;
      RECT 4.220 39.800 4.380 39.945 ;
      RECT 4.220 40.235 4.380 40.800 ;
      RECT 4.375 21.120 4.695 21.420 ;
      RECT 4.405 30.580 5.255 30.880 ;
      RECT 4.405 33.180 5.255 33.480 ;
      RECT 4.405 35.780 5.255 36.080 ;
      RECT 4.405 38.380 5.255 38.680 ;
      RECT 4.405 40.980 5.255 41.280 ;
      RECT 4.430 21.420 4.640 22.255 ;
      RECT 4.480 16.460 4.800 16.760 ;
      RECT 4.530 4.580 4.850 4.880 ;
      RECT 4.530 8.800 4.850 9.100 ;
      RECT 4.530 12.040 4.850 12.340 ;
      RECT 4.535 16.760 4.745 17.175 ;
      RECT 4.585 4.880 4.795 5.295 ;
      RECT 4.585 9.100 4.795 9.935 ;
      RECT 4.585 12.340 4.795 13.175 ;
      RECT 4.655 26.985 4.865 27.275 ;
      RECT 4.680 26.420 4.840 26.985 ;
      RECT 4.680 27.275 4.840 27.420 ;
      RECT 4.685 19.025 4.895 19.315 ;
      RECT 4.705 23.085 4.915 23.375 ;
      RECT 4.710 19.315 4.870 20.940 ;
      RECT 4.725 28.905 4.935 29.195 ;
      RECT 4.725 30.880 4.935 31.295 ;
      RECT 4.725 31.505 4.935 31.795 ;
      RECT 4.725 33.480 4.935 33.895 ;
      RECT 4.725 34.105 4.935 34.395 ;
      RECT 4.725 36.080 4.935 36.495 ;
      RECT 4.725 36.705 4.935 36.995 ;
      RECT 4.725 38.680 4.935 39.095 ;
      RECT 4.725 39.305 4.935 39.595 ;
      RECT 4.725 41.280 4.935 41.695 ;
      RECT 4.730 23.375 4.890 24.500 ;
      RECT 4.750 29.195 4.910 30.400 ;
      RECT 4.750 31.795 4.910 33.000 ;
      RECT 4.750 34.395 4.910 35.600 ;
      RECT 4.750 36.995 4.910 38.200 ;
      RECT 4.750 39.595 4.910 40.800 ;
      RECT 4.875 15.425 5.085 15.715 ;
      RECT 4.900 15.280 5.060 15.425 ;
      RECT 4.900 15.715 5.060 16.280 ;
      RECT 4.905 25.180 5.225 25.480 ;
      RECT 4.960 25.480 5.170 25.895 ;
      RECT 4.975 3.705 5.185 3.995 ;
      RECT 4.975 8.285 5.185 8.575 ;
      RECT 4.975 11.525 5.185 11.815 ;
      RECT 5.000 3.300 5.160 3.705 ;
      RECT 5.000 3.995 5.160 4.400 ;
      RECT 5.000 7.820 5.160 8.285 ;
      RECT 5.000 8.575 5.160 8.620 ;
      RECT 5.000 11.060 5.160 11.525 ;
      RECT 5.000 11.815 5.160 11.860 ;
      RECT 5.215 23.505 5.425 23.795 ;
      RECT 5.240 23.795 5.400 24.500 ;
      RECT 5.255 29.545 5.465 29.835 ;
      RECT 5.255 32.145 5.465 32.435 ;
      RECT 5.255 34.745 5.465 35.035 ;
      RECT 5.255 37.345 5.465 37.635 ;
      RECT 5.255 39.945 5.465 40.235 ;
      RECT 5.280 29.400 5.440 29.545 ;
      RECT 5.280 29.835 5.440 30.400 ;
      RECT 5.280 32.000 5.440 32.145 ;
      RECT 5.280 32.435 5.440 33.000 ;
      RECT 5.280 34.600 5.440 34.745 ;
      RECT 5.280 35.035 5.440 35.600 ;
      RECT 5.280 37.200 5.440 37.345 ;
      RECT 5.280 37.635 5.440 38.200 ;
      RECT 5.280 39.800 5.440 39.945 ;
      RECT 5.280 40.235 5.440 40.800 ;
      RECT 5.285 20.505 5.495 20.795 ;
      RECT 5.310 19.940 5.470 20.505 ;
      RECT 5.575 7.865 5.785 8.155 ;
      RECT 5.575 11.105 5.785 11.395 ;
      RECT 5.600 7.820 5.760 7.865 ;
      RECT 5.600 8.155 5.760 8.620 ;
      RECT 5.600 11.060 5.760 11.105 ;
      RECT 5.600 11.395 5.760 11.860 ;
      RECT 5.620 21.120 6.720 21.420 ;
      RECT 5.815 24.145 6.025 24.435 ;
      RECT 5.840 24.000 6.000 24.145 ;
      RECT 5.840 24.435 6.000 24.750 ;
      RECT 5.910 8.800 6.230 9.100 ;
      RECT 5.910 12.040 6.230 12.340 ;
      RECT 6.015 25.180 6.845 25.480 ;
      RECT 6.065 18.605 6.275 18.895 ;
      RECT 6.065 21.420 6.275 22.675 ;
      RECT 6.090 18.895 6.250 20.690 ;
      RECT 6.325 23.085 6.535 23.375 ;
      RECT 6.325 25.480 6.535 25.895 ;
      RECT 6.350 23.375 6.510 24.750 ;
      RECT 6.355 7.865 6.565 8.155 ;
      RECT 6.355 11.105 6.565 11.395 ;
      RECT 6.380 7.820 6.540 7.865 ;
      RECT 6.380 8.155 6.540 8.620 ;
      RECT 6.380 11.060 6.540 11.105 ;
      RECT 6.380 11.395 6.540 11.860 ;
      RECT 6.835 24.145 7.045 24.435 ;
      RECT 6.845 20.505 7.055 20.795 ;
      RECT 6.860 24.000 7.020 24.145 ;
      RECT 6.860 24.435 7.020 24.750 ;
      RECT 6.870 19.940 7.030 20.505 ;
      RECT 7.380 2.680 7.680 5.600 ;
      RECT 7.380 6.600 7.680 13.480 ;
      RECT 7.380 14.480 7.680 17.480 ;
      RECT 7.380 28.600 7.680 42.000 ;
    LAYER Metal2 ;
      RECT 0.175 3.750 5.225 3.950 ;
      RECT 0.175 18.650 6.315 18.850 ;
      RECT 0.775 2.430 7.065 2.630 ;
      RECT 0.775 6.350 7.065 6.550 ;
      RECT 0.775 14.230 7.065 14.430 ;
      RECT 0.775 28.350 7.065 28.550 ;
      RECT 0.895 20.130 4.425 20.330 ;
      RECT 0.915 24.190 7.085 24.390 ;
      RECT 1.015 4.630 3.455 4.830 ;
      RECT 1.015 9.270 3.455 9.470 ;
      RECT 1.015 12.930 4.835 13.130 ;
      RECT 1.150 21.170 3.825 21.370 ;
      RECT 1.205 19.490 1.925 19.690 ;
      RECT 1.395 7.910 6.605 8.110 ;
      RECT 1.395 11.150 6.605 11.350 ;
      RECT 1.425 24.610 2.735 24.810 ;
      RECT 1.435 8.330 5.225 8.530 ;
      RECT 1.435 11.570 5.225 11.770 ;
      RECT 1.435 15.470 5.125 15.670 ;
      RECT 1.435 18.230 3.825 18.430 ;
      RECT 1.680 25.230 3.825 25.430 ;
      RECT 1.785 8.850 6.215 9.050 ;
      RECT 1.785 12.090 6.215 12.290 ;
      RECT 2.275 19.070 4.935 19.270 ;
      RECT 2.275 27.030 4.905 27.230 ;
      RECT 2.495 29.590 5.505 29.790 ;
      RECT 2.495 32.190 5.505 32.390 ;
      RECT 2.495 34.790 5.505 34.990 ;
      RECT 2.495 37.390 5.505 37.590 ;
      RECT 2.495 39.990 5.505 40.190 ;
      RECT 2.695 5.050 4.835 5.250 ;
      RECT 2.695 9.690 4.835 9.890 ;
      RECT 2.695 12.510 3.455 12.710 ;
      RECT 2.770 21.590 7.825 21.790 ;
      RECT 3.025 30.010 3.825 30.210 ;
      RECT 3.025 30.630 4.465 30.830 ;
      RECT 3.025 32.610 4.465 32.810 ;
      RECT 3.025 33.230 3.825 33.430 ;
      RECT 3.025 35.210 3.825 35.410 ;
      RECT 3.025 35.830 4.465 36.030 ;
      RECT 3.025 37.810 4.465 38.010 ;
      RECT 3.025 38.430 3.825 38.630 ;
      RECT 3.025 40.410 3.825 40.610 ;
      RECT 3.025 41.030 4.465 41.230 ;
      RECT 3.085 26.610 4.885 26.810 ;
      RECT 3.215 16.510 4.465 16.710 ;
      RECT 3.330 7.370 4.050 7.570 ;
      RECT 3.330 15.890 4.050 16.090 ;
      RECT 3.535 10.190 4.445 10.390 ;
      RECT 3.535 16.930 4.785 17.130 ;
      RECT 3.535 23.550 5.465 23.750 ;
      RECT 3.535 31.050 4.975 31.250 ;
      RECT 3.535 31.550 4.975 31.750 ;
      RECT 3.535 36.250 4.975 36.450 ;
      RECT 3.535 36.750 4.975 36.950 ;
      RECT 3.535 41.450 4.975 41.650 ;
      RECT 3.555 10.610 4.465 10.810 ;
      RECT 3.555 25.650 7.825 25.850 ;
      RECT 3.795 27.650 4.520 27.850 ;
      RECT 3.950 6.950 4.670 7.150 ;
      RECT 3.950 14.830 4.670 15.030 ;
      RECT 4.065 22.010 4.790 22.210 ;
      RECT 4.175 23.130 6.575 23.330 ;
      RECT 4.175 28.950 4.975 29.150 ;
      RECT 4.175 33.650 4.975 33.850 ;
      RECT 4.175 34.150 4.975 34.350 ;
      RECT 4.175 38.850 4.975 39.050 ;
      RECT 4.175 39.350 4.975 39.550 ;
      RECT 4.595 22.430 6.315 22.630 ;
      RECT 5.245 20.550 7.825 20.750 ;
    LAYER Metal3 ;
      RECT 0.220 3.705 0.420 18.895 ;
      RECT 0.640 0.200 0.840 43.035 ;
      RECT 1.480 8.285 1.680 18.475 ;
      RECT 2.320 8.285 2.520 18.475 ;
      RECT 3.160 0.045 3.360 42.880 ;
      RECT 3.580 7.325 3.780 41.695 ;
      RECT 4.220 6.905 4.420 41.275 ;
      RECT 4.640 0.200 4.840 43.035 ;
      RECT 7.160 0.045 7.360 42.880 ;
      RECT 7.580 1.645 7.780 25.895 ;
  END
END pk_sense_amp

END LIBRARY
