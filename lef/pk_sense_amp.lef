VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_sense_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_sense_amp 0 0 ;
  SIZE 8.000 BY 37.020 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 13.475 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 13.055 ;
    END
  END BLB
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.480 20.805 1.680 37.020 ;
    END
  END DOUT
  PIN DOUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.320 19.745 2.520 37.020 ;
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
        RECT 0.000 36.640 8.000 37.020 ;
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
        RECT 5.060 0.000 5.260 37.020 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 37.020 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 37.020 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 37.020 ;
    END
  END X_DOUTB
  OBS
    LAYER Metal1 ;
      RECT 0.320 2.380 7.680 2.680 ;
      RECT 0.320 2.680 0.620 5.500 ;
      RECT 0.320 5.500 7.680 5.800 ;
      RECT 0.320 6.200 7.680 6.500 ;
      RECT 0.320 6.500 0.620 13.780 ;
      RECT 0.320 13.780 7.680 14.080 ;
      RECT 0.320 14.480 7.680 14.780 ;
      RECT 0.320 14.780 0.620 17.780 ;
      RECT 0.320 17.780 7.680 18.080 ;
      RECT 0.320 30.040 7.680 30.340 ;
      RECT 0.320 30.340 0.620 35.940 ;
      RECT 0.320 35.940 7.680 36.240 ;
      RECT 0.655 20.385 0.865 20.675 ;
      RECT 0.680 20.165 0.840 20.385 ;
      RECT 0.855 21.420 1.175 21.720 ;
      RECT 0.905 24.865 1.115 25.155 ;
      RECT 0.930 24.720 1.090 24.865 ;
      RECT 0.930 25.155 1.090 25.720 ;
      RECT 1.105 25.900 1.935 26.200 ;
      RECT 1.165 20.805 1.375 21.095 ;
      RECT 1.190 20.240 1.350 20.805 ;
      RECT 1.275 31.285 1.485 31.575 ;
      RECT 1.275 33.885 1.485 34.175 ;
      RECT 1.300 31.140 1.460 31.285 ;
      RECT 1.300 31.575 1.460 32.140 ;
      RECT 1.300 33.740 1.460 33.885 ;
      RECT 1.300 34.175 1.460 34.740 ;
      RECT 1.415 23.805 1.625 24.095 ;
      RECT 1.435 3.655 1.645 3.945 ;
      RECT 1.435 7.865 1.645 8.155 ;
      RECT 1.435 11.305 1.645 11.595 ;
      RECT 1.440 24.095 1.600 25.720 ;
      RECT 1.460 3.300 1.620 3.655 ;
      RECT 1.460 3.945 1.620 4.300 ;
      RECT 1.460 7.720 1.620 7.865 ;
      RECT 1.460 8.155 1.620 8.720 ;
      RECT 1.460 11.160 1.620 11.305 ;
      RECT 1.460 11.595 1.620 12.160 ;
      RECT 1.510 32.320 3.570 32.620 ;
      RECT 1.510 34.920 3.570 35.220 ;
      RECT 1.635 15.725 1.845 16.015 ;
      RECT 1.660 15.580 1.820 15.725 ;
      RECT 1.660 16.015 1.820 16.580 ;
      RECT 1.765 20.385 1.975 20.675 ;
      RECT 1.770 4.480 2.090 4.780 ;
      RECT 1.770 8.900 2.090 9.200 ;
      RECT 1.770 12.340 2.090 12.640 ;
      RECT 1.790 20.240 1.950 20.385 ;
      RECT 1.790 20.675 1.950 21.240 ;
      RECT 1.855 31.705 2.065 31.995 ;
      RECT 1.855 34.305 2.065 34.595 ;
      RECT 1.880 31.140 2.040 31.705 ;
      RECT 1.880 31.995 2.040 32.140 ;
      RECT 1.880 33.740 2.040 34.305 ;
      RECT 1.880 34.595 2.040 34.740 ;
      RECT 1.920 16.760 2.240 17.060 ;
      RECT 1.925 24.865 2.135 25.155 ;
      RECT 1.950 24.720 2.110 24.865 ;
      RECT 1.950 25.155 2.110 25.720 ;
      RECT 1.965 21.420 3.815 21.720 ;
      RECT 2.215 3.655 2.425 3.945 ;
      RECT 2.215 7.865 2.425 8.155 ;
      RECT 2.215 11.305 2.425 11.595 ;
      RECT 2.240 3.300 2.400 3.655 ;
      RECT 2.240 3.945 2.400 4.300 ;
      RECT 2.240 7.720 2.400 7.865 ;
      RECT 2.240 8.155 2.400 8.720 ;
      RECT 2.240 11.160 2.400 11.305 ;
      RECT 2.240 11.595 2.400 12.160 ;
      RECT 2.275 18.485 2.485 18.775 ;
      RECT 2.300 18.775 2.460 21.240 ;
      RECT 2.315 16.145 2.525 16.435 ;
      RECT 2.340 15.580 2.500 16.145 ;
      RECT 2.340 16.435 2.500 16.580 ;
      RECT 2.435 31.285 2.645 31.575 ;
      RECT 2.435 33.885 2.645 34.175 ;
      RECT 2.460 31.140 2.620 31.285 ;
      RECT 2.460 31.575 2.620 32.140 ;
      RECT 2.460 33.740 2.620 33.885 ;
      RECT 2.460 34.175 2.620 34.740 ;
      RECT 2.525 24.865 2.735 25.155 ;
      RECT 2.550 24.710 2.710 24.865 ;
      RECT 2.550 25.155 2.710 25.220 ;
      RECT 2.725 25.900 3.045 26.200 ;
      RECT 2.780 26.200 2.990 26.615 ;
      RECT 2.785 20.385 2.995 20.675 ;
      RECT 2.785 21.720 2.995 22.135 ;
      RECT 2.810 20.240 2.970 20.385 ;
      RECT 2.810 20.675 2.970 21.240 ;
      RECT 2.815 3.655 3.025 3.945 ;
      RECT 2.815 8.285 3.025 8.575 ;
      RECT 2.815 11.725 3.025 12.015 ;
      RECT 2.825 27.885 3.035 28.175 ;
      RECT 2.840 3.300 3.000 3.655 ;
      RECT 2.840 3.945 3.000 4.300 ;
      RECT 2.840 7.720 3.000 8.285 ;
      RECT 2.840 8.575 3.000 8.720 ;
      RECT 2.840 11.160 3.000 11.725 ;
      RECT 2.840 12.015 3.000 12.160 ;
      RECT 2.850 27.740 3.010 27.885 ;
      RECT 2.850 28.175 3.010 28.740 ;
      RECT 2.915 15.725 3.125 16.015 ;
      RECT 2.940 15.580 3.100 15.725 ;
      RECT 2.940 16.015 3.100 16.580 ;
      RECT 3.015 31.705 3.225 31.995 ;
      RECT 3.015 34.305 3.225 34.595 ;
      RECT 3.025 28.920 3.345 29.220 ;
      RECT 3.035 25.285 3.245 25.575 ;
      RECT 3.040 31.140 3.200 31.705 ;
      RECT 3.040 31.995 3.200 32.140 ;
      RECT 3.040 33.740 3.200 34.305 ;
      RECT 3.040 34.595 3.200 34.740 ;
      RECT 3.060 24.720 3.220 25.285 ;
      RECT 3.150 4.480 3.470 4.780 ;
      RECT 3.150 8.900 3.470 9.200 ;
      RECT 3.150 12.340 3.470 12.640 ;
      RECT 3.200 16.760 3.520 17.060 ;
      RECT 3.205 4.780 3.415 5.195 ;
      RECT 3.205 9.200 3.415 9.615 ;
      RECT 3.205 12.640 3.415 13.055 ;
      RECT 3.255 17.060 3.465 17.475 ;
      RECT 3.295 18.485 3.505 18.775 ;
      RECT 3.320 18.775 3.480 21.240 ;
      RECT 3.335 28.305 3.545 28.595 ;
      RECT 3.360 27.740 3.520 28.305 ;
      RECT 3.360 28.595 3.520 28.740 ;
      RECT 3.595 3.655 3.805 3.945 ;
      RECT 3.595 7.225 3.805 7.515 ;
      RECT 3.595 10.665 3.805 10.955 ;
      RECT 3.595 15.085 3.805 15.375 ;
      RECT 3.595 31.285 3.805 31.575 ;
      RECT 3.595 33.885 3.805 34.175 ;
      RECT 3.620 3.300 3.780 3.655 ;
      RECT 3.620 3.945 3.780 4.300 ;
      RECT 3.620 7.515 3.780 8.720 ;
      RECT 3.620 10.955 3.780 12.160 ;
      RECT 3.620 15.375 3.780 16.580 ;
      RECT 3.620 31.140 3.780 31.285 ;
      RECT 3.620 31.575 3.780 32.140 ;
      RECT 3.620 33.740 3.780 33.885 ;
      RECT 3.620 34.175 3.780 34.740 ;
      RECT 3.635 24.225 3.845 24.515 ;
      RECT 3.660 24.515 3.820 25.220 ;
      RECT 3.805 20.385 4.015 20.675 ;
      RECT 3.830 20.240 3.990 20.385 ;
      RECT 3.830 20.675 3.990 21.240 ;
      RECT 3.835 25.900 4.155 26.200 ;
      RECT 3.890 26.200 4.100 26.615 ;
      RECT 3.935 27.885 4.145 28.175 ;
      RECT 3.960 27.740 4.120 27.885 ;
      RECT 3.960 28.175 4.120 28.740 ;
      RECT 4.135 28.920 4.965 29.220 ;
      RECT 4.145 25.285 4.355 25.575 ;
      RECT 4.170 24.720 4.330 25.285 ;
      RECT 4.195 3.655 4.405 3.945 ;
      RECT 4.195 6.805 4.405 7.095 ;
      RECT 4.195 10.245 4.405 10.535 ;
      RECT 4.195 15.085 4.405 15.375 ;
      RECT 4.195 31.285 4.405 31.575 ;
      RECT 4.195 33.885 4.405 34.175 ;
      RECT 4.220 3.300 4.380 3.655 ;
      RECT 4.220 3.945 4.380 4.300 ;
      RECT 4.220 7.095 4.380 8.720 ;
      RECT 4.220 10.535 4.380 12.160 ;
      RECT 4.220 15.375 4.380 16.580 ;
      RECT 4.220 31.140 4.380 31.285 ;
      RECT 4.220 31.575 4.380 32.140 ;
      RECT 4.220 33.740 4.380 33.885 ;
      RECT 4.220 34.175 4.380 34.740 ;
      RECT 4.405 20.385 4.615 20.675 ;
      RECT 4.430 20.165 4.590 20.385 ;
      RECT 4.430 32.320 6.490 32.620 ;
      RECT 4.430 34.920 6.490 35.220 ;
      RECT 4.445 27.245 4.655 27.535 ;
      RECT 4.445 29.220 4.655 29.635 ;
      RECT 4.470 27.535 4.630 28.740 ;
      RECT 4.480 16.760 4.800 17.060 ;
      RECT 4.530 4.480 4.850 4.780 ;
      RECT 4.530 8.900 4.850 9.200 ;
      RECT 4.530 12.340 4.850 12.640 ;
      RECT 4.535 17.060 4.745 17.475 ;
      RECT 4.585 4.780 4.795 5.195 ;
      RECT 4.585 9.200 4.795 10.035 ;
      RECT 4.585 12.640 4.795 13.475 ;
      RECT 4.605 21.420 4.925 21.720 ;
      RECT 4.660 21.720 4.870 22.555 ;
      RECT 4.745 24.865 4.955 25.155 ;
      RECT 4.770 24.710 4.930 24.865 ;
      RECT 4.770 25.155 4.930 25.220 ;
      RECT 4.775 30.645 4.985 30.935 ;
      RECT 4.775 33.245 4.985 33.535 ;
      RECT 4.800 30.935 4.960 32.140 ;
      RECT 4.800 33.535 4.960 34.740 ;
      RECT 4.875 15.725 5.085 16.015 ;
      RECT 4.900 15.580 5.060 15.725 ;
      RECT 4.900 16.015 5.060 16.580 ;
      RECT 4.915 19.745 5.125 20.035 ;
      RECT 4.940 20.035 5.100 20.540 ;
      RECT 4.945 25.900 5.265 26.200 ;
      RECT 4.955 27.885 5.165 28.175 ;
      RECT 4.975 3.655 5.185 3.945 ;
      RECT 4.975 8.285 5.185 8.575 ;
      RECT 4.975 11.725 5.185 12.015 ;
      RECT 4.980 27.740 5.140 27.885 ;
      RECT 4.980 28.175 5.140 28.740 ;
      RECT 5.000 3.300 5.160 3.655 ;
      RECT 5.000 3.945 5.160 4.300 ;
      RECT 5.000 7.720 5.160 8.285 ;
      RECT 5.000 8.575 5.160 8.720 ;
      RECT 5.000 11.160 5.160 11.725 ;
      RECT 5.000 12.015 5.160 12.160 ;
      RECT 5.000 26.200 5.210 26.615 ;
      RECT 5.255 24.225 5.465 24.515 ;
      RECT 5.280 24.515 5.440 25.220 ;
      RECT 5.355 31.285 5.565 31.575 ;
      RECT 5.355 32.620 5.565 33.035 ;
      RECT 5.355 33.885 5.565 34.175 ;
      RECT 5.355 35.220 5.565 35.635 ;
      RECT 5.380 31.140 5.540 31.285 ;
      RECT 5.380 31.575 5.540 32.140 ;
      RECT 5.380 33.740 5.540 33.885 ;
      RECT 5.380 34.175 5.540 34.740 ;
      RECT 5.475 16.145 5.685 16.435 ;
      RECT 5.500 15.580 5.660 16.145 ;
      RECT 5.500 16.435 5.660 16.580 ;
      RECT 5.515 20.385 5.725 20.675 ;
      RECT 5.540 20.230 5.700 20.385 ;
      RECT 5.540 20.675 5.700 20.740 ;
      RECT 5.575 3.655 5.785 3.945 ;
      RECT 5.575 7.865 5.785 8.155 ;
      RECT 5.575 11.305 5.785 11.595 ;
      RECT 5.600 3.300 5.760 3.655 ;
      RECT 5.600 3.945 5.760 4.300 ;
      RECT 5.600 7.720 5.760 7.865 ;
      RECT 5.600 8.155 5.760 8.720 ;
      RECT 5.600 11.160 5.760 11.305 ;
      RECT 5.600 11.595 5.760 12.160 ;
      RECT 5.715 21.420 6.035 21.720 ;
      RECT 5.760 16.760 6.080 17.060 ;
      RECT 5.770 21.720 5.980 22.135 ;
      RECT 5.855 24.865 6.065 25.155 ;
      RECT 5.880 24.720 6.040 24.865 ;
      RECT 5.880 25.155 6.040 25.720 ;
      RECT 5.910 4.480 6.230 4.780 ;
      RECT 5.910 8.900 6.230 9.200 ;
      RECT 5.910 12.340 6.230 12.640 ;
      RECT 5.935 30.645 6.145 30.935 ;
      RECT 5.935 33.245 6.145 33.535 ;
      RECT 5.960 30.935 6.120 32.140 ;
      RECT 5.960 33.535 6.120 34.740 ;
      RECT 6.025 19.325 6.235 19.615 ;
      RECT 6.050 19.615 6.210 20.740 ;
      RECT 6.055 25.900 6.885 26.200 ;
      RECT 6.155 15.725 6.365 16.015 ;
      RECT 6.180 15.580 6.340 15.725 ;
      RECT 6.180 16.015 6.340 16.580 ;
      RECT 6.355 3.655 6.565 3.945 ;
      RECT 6.355 7.865 6.565 8.155 ;
      RECT 6.355 11.305 6.565 11.595 ;
      RECT 6.365 23.385 6.575 23.675 ;
      RECT 6.365 26.200 6.575 27.035 ;
      RECT 6.380 3.300 6.540 3.655 ;
      RECT 6.380 3.945 6.540 4.300 ;
      RECT 6.380 7.720 6.540 7.865 ;
      RECT 6.380 8.155 6.540 8.720 ;
      RECT 6.380 11.160 6.540 11.305 ;
      RECT 6.380 11.595 6.540 12.160 ;
      RECT 6.390 23.675 6.550 25.720 ;
      RECT 6.515 31.285 6.725 31.575 ;
      RECT 6.515 33.885 6.725 34.175 ;
      RECT 6.540 31.140 6.700 31.285 ;
      RECT 6.540 31.575 6.700 32.140 ;
      RECT 6.540 33.740 6.700 33.885 ;
      RECT 6.540 34.175 6.700 34.740 ;
      RECT 6.625 20.385 6.835 20.675 ;
      RECT 6.650 20.240 6.810 20.385 ;
      RECT 6.650 20.675 6.810 21.240 ;
      RECT 6.825 21.420 7.145 21.720 ;
      RECT 6.875 24.865 7.085 25.155 ;
      RECT 6.880 21.720 7.090 22.975 ;
      RECT 6.900 24.720 7.060 24.865 ;
      RECT 6.900 25.155 7.060 25.720 ;
      RECT 7.135 18.905 7.345 19.195 ;
      RECT 7.160 19.195 7.320 21.240 ;
      RECT 7.380 2.680 7.680 5.500 ;
      RECT 7.380 6.500 7.680 13.780 ;
      RECT 7.380 14.780 7.680 17.780 ;
      RECT 7.380 30.340 7.680 35.940 ;
    LAYER Metal2 ;
      RECT 0.175 3.700 6.605 3.900 ;
      RECT 0.175 18.950 7.385 19.150 ;
      RECT 0.175 27.290 4.695 27.490 ;
      RECT 0.615 20.430 6.875 20.630 ;
      RECT 0.775 2.430 7.065 2.630 ;
      RECT 0.775 6.250 7.065 6.450 ;
      RECT 0.775 14.530 7.065 14.730 ;
      RECT 0.775 30.090 7.065 30.290 ;
      RECT 0.865 24.910 7.125 25.110 ;
      RECT 0.870 21.470 3.825 21.670 ;
      RECT 1.015 4.530 6.215 4.730 ;
      RECT 1.015 9.370 3.455 9.570 ;
      RECT 1.015 13.230 4.835 13.430 ;
      RECT 1.015 19.370 6.275 19.570 ;
      RECT 1.015 22.730 7.130 22.930 ;
      RECT 1.015 28.350 3.585 28.550 ;
      RECT 1.015 29.390 4.695 29.590 ;
      RECT 1.065 20.850 1.785 21.050 ;
      RECT 1.190 23.850 1.910 24.050 ;
      RECT 1.235 31.330 6.765 31.530 ;
      RECT 1.235 33.930 6.765 34.130 ;
      RECT 1.375 25.950 3.825 26.150 ;
      RECT 1.395 7.910 6.605 8.110 ;
      RECT 1.395 11.350 6.605 11.550 ;
      RECT 1.435 8.330 5.225 8.530 ;
      RECT 1.435 11.770 5.225 11.970 ;
      RECT 1.435 15.770 6.405 15.970 ;
      RECT 1.435 18.530 3.545 18.730 ;
      RECT 1.785 8.950 6.215 9.150 ;
      RECT 1.785 12.390 6.215 12.590 ;
      RECT 1.815 31.750 3.825 31.950 ;
      RECT 1.815 34.350 4.465 34.550 ;
      RECT 1.935 16.810 6.065 17.010 ;
      RECT 2.275 16.190 5.725 16.390 ;
      RECT 2.275 19.790 5.165 19.990 ;
      RECT 2.275 23.430 6.615 23.630 ;
      RECT 2.395 32.370 4.465 32.570 ;
      RECT 2.395 34.970 3.825 35.170 ;
      RECT 2.695 4.950 4.835 5.150 ;
      RECT 2.695 9.790 4.835 9.990 ;
      RECT 2.695 12.810 3.455 13.010 ;
      RECT 2.740 26.370 7.825 26.570 ;
      RECT 2.745 21.890 7.825 22.090 ;
      RECT 2.785 27.930 5.205 28.130 ;
      RECT 2.995 25.330 4.395 25.530 ;
      RECT 3.040 28.970 7.825 29.170 ;
      RECT 3.215 17.230 4.785 17.430 ;
      RECT 3.330 7.270 4.050 7.470 ;
      RECT 3.535 10.290 4.445 10.490 ;
      RECT 3.535 32.790 5.605 32.990 ;
      RECT 3.535 33.290 6.185 33.490 ;
      RECT 3.555 10.710 4.465 10.910 ;
      RECT 3.555 15.130 4.465 15.330 ;
      RECT 3.595 24.270 5.505 24.470 ;
      RECT 3.950 6.850 4.670 7.050 ;
      RECT 4.175 22.310 4.910 22.510 ;
      RECT 4.175 26.790 6.615 26.990 ;
      RECT 4.175 30.690 6.185 30.890 ;
      RECT 4.175 35.390 5.605 35.590 ;
    LAYER Metal3 ;
      RECT 0.220 3.655 0.420 27.535 ;
      RECT 0.640 0.200 0.840 36.975 ;
      RECT 1.060 19.325 1.260 29.635 ;
      RECT 1.480 8.285 1.680 18.775 ;
      RECT 2.320 8.285 2.520 18.775 ;
      RECT 2.740 19.325 2.940 29.635 ;
      RECT 3.160 0.045 3.360 36.820 ;
      RECT 3.580 7.225 3.780 35.215 ;
      RECT 4.220 6.805 4.420 35.635 ;
      RECT 4.640 0.200 4.840 36.975 ;
      RECT 7.160 0.045 7.360 36.820 ;
      RECT 7.580 1.645 7.780 29.215 ;
  END
END pk_sense_amp

END LIBRARY
