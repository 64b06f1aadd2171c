VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_sense_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_sense_amp 0 0 ;
  SIZE 8.000 BY 37.040 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 17.285 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 16.865 ;
    END
  END BLB
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.480 23.355 1.680 37.040 ;
    END
  END DOUT
  PIN DOUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.320 22.295 2.520 37.040 ;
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
        RECT 0.000 36.660 8.000 37.040 ;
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
        RECT 5.060 0.000 5.260 37.040 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 37.040 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 37.040 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 37.040 ;
    END
  END X_DOUTB
  OBS
    LAYER Metal1 ;
      RECT 0.320 2.380 7.680 2.680 ;
      RECT 0.320 2.680 0.620 5.600 ;
      RECT 0.320 5.600 7.680 5.900 ;
      RECT 0.320 10.450 7.680 10.750 ;
      RECT 0.320 10.750 0.620 17.590 ;
      RECT 0.320 17.590 7.680 17.890 ;
      RECT 0.320 18.290 7.680 18.590 ;
      RECT 0.320 18.590 0.620 21.590 ;
      RECT 0.320 21.590 7.680 21.890 ;
      RECT 0.320 29.910 7.680 30.210 ;
      RECT 0.320 30.210 0.620 35.950 ;
      RECT 0.320 35.950 7.680 36.250 ;
      RECT 0.955 26.055 1.165 26.345 ;
      RECT 0.980 26.010 1.140 26.055 ;
      RECT 0.980 26.345 1.140 26.810 ;
      RECT 1.155 26.990 2.495 27.290 ;
      RECT 1.465 26.475 1.675 26.765 ;
      RECT 1.475 30.890 1.685 31.180 ;
      RECT 1.475 33.560 1.685 33.850 ;
      RECT 1.490 26.010 1.650 26.475 ;
      RECT 1.490 26.765 1.650 26.810 ;
      RECT 1.500 30.830 1.660 30.890 ;
      RECT 1.500 31.180 1.660 32.080 ;
      RECT 1.500 33.500 1.660 33.560 ;
      RECT 1.500 33.850 1.660 34.750 ;
      RECT 1.685 32.260 3.595 32.560 ;
      RECT 1.685 34.930 3.595 35.230 ;
      RECT 1.735 11.585 1.945 11.875 ;
      RECT 1.735 14.805 1.945 15.095 ;
      RECT 1.760 11.550 1.920 11.585 ;
      RECT 1.760 11.875 1.920 12.750 ;
      RECT 1.760 14.770 1.920 14.805 ;
      RECT 1.760 15.095 1.920 15.970 ;
      RECT 1.975 26.055 2.185 26.345 ;
      RECT 1.995 12.930 2.315 13.230 ;
      RECT 1.995 16.150 2.315 16.450 ;
      RECT 2.000 26.010 2.160 26.055 ;
      RECT 2.000 26.345 2.160 26.810 ;
      RECT 2.005 31.310 2.215 31.600 ;
      RECT 2.005 33.980 2.215 34.270 ;
      RECT 2.030 30.830 2.190 31.310 ;
      RECT 2.030 31.600 2.190 32.080 ;
      RECT 2.030 33.500 2.190 33.980 ;
      RECT 2.030 34.270 2.190 34.750 ;
      RECT 2.365 11.585 2.575 11.875 ;
      RECT 2.365 14.805 2.575 15.095 ;
      RECT 2.390 11.550 2.550 11.585 ;
      RECT 2.390 11.875 2.550 12.750 ;
      RECT 2.390 14.770 2.550 14.805 ;
      RECT 2.390 15.095 2.550 15.970 ;
      RECT 2.485 26.475 2.695 26.765 ;
      RECT 2.510 26.010 2.670 26.475 ;
      RECT 2.510 26.765 2.670 26.810 ;
      RECT 2.535 30.890 2.745 31.180 ;
      RECT 2.535 33.560 2.745 33.850 ;
      RECT 2.560 30.830 2.720 30.890 ;
      RECT 2.560 31.180 2.720 32.080 ;
      RECT 2.560 33.500 2.720 33.560 ;
      RECT 2.560 33.850 2.720 34.750 ;
      RECT 2.815 3.705 3.025 3.995 ;
      RECT 2.840 3.300 3.000 3.705 ;
      RECT 2.840 3.995 3.000 4.400 ;
      RECT 2.875 8.715 3.085 9.005 ;
      RECT 2.900 8.570 3.060 8.715 ;
      RECT 2.900 9.005 3.060 9.570 ;
      RECT 2.915 19.535 3.125 19.825 ;
      RECT 2.940 19.390 3.100 19.535 ;
      RECT 2.940 19.825 3.100 20.390 ;
      RECT 2.965 12.005 3.175 12.295 ;
      RECT 2.965 15.225 3.175 15.515 ;
      RECT 2.990 11.550 3.150 12.005 ;
      RECT 2.990 12.295 3.150 12.750 ;
      RECT 2.990 14.770 3.150 15.225 ;
      RECT 2.990 15.515 3.150 15.970 ;
      RECT 3.065 31.310 3.275 31.600 ;
      RECT 3.065 33.980 3.275 34.270 ;
      RECT 3.075 9.750 4.925 10.050 ;
      RECT 3.085 22.935 3.295 23.225 ;
      RECT 3.085 26.055 3.295 26.345 ;
      RECT 3.090 30.830 3.250 31.310 ;
      RECT 3.090 31.600 3.250 32.080 ;
      RECT 3.090 33.500 3.250 33.980 ;
      RECT 3.090 34.270 3.250 34.750 ;
      RECT 3.110 22.790 3.270 22.935 ;
      RECT 3.110 23.225 3.270 23.790 ;
      RECT 3.110 26.010 3.270 26.055 ;
      RECT 3.110 26.345 3.270 26.760 ;
      RECT 3.115 6.640 3.325 6.930 ;
      RECT 3.125 28.275 3.335 28.565 ;
      RECT 3.140 6.620 3.300 6.640 ;
      RECT 3.140 6.930 3.300 7.370 ;
      RECT 3.150 4.580 3.470 4.880 ;
      RECT 3.150 28.230 3.310 28.275 ;
      RECT 3.150 28.565 3.310 29.030 ;
      RECT 3.200 20.570 3.520 20.870 ;
      RECT 3.225 12.930 3.545 13.230 ;
      RECT 3.225 16.150 3.545 16.450 ;
      RECT 3.280 13.230 3.490 13.645 ;
      RECT 3.280 16.450 3.490 16.865 ;
      RECT 3.285 23.970 3.605 24.270 ;
      RECT 3.285 26.990 4.115 27.290 ;
      RECT 3.325 29.210 4.665 29.510 ;
      RECT 3.385 9.135 3.595 9.425 ;
      RECT 3.410 8.570 3.570 9.135 ;
      RECT 3.410 9.425 3.570 9.570 ;
      RECT 3.450 7.550 4.550 7.850 ;
      RECT 3.595 3.705 3.805 3.995 ;
      RECT 3.595 12.425 3.805 12.715 ;
      RECT 3.595 15.645 3.805 15.935 ;
      RECT 3.595 19.955 3.805 20.245 ;
      RECT 3.595 23.355 3.805 23.645 ;
      RECT 3.595 25.515 3.805 25.805 ;
      RECT 3.595 27.290 3.805 27.705 ;
      RECT 3.595 30.890 3.805 31.180 ;
      RECT 3.595 33.560 3.805 33.850 ;
      RECT 3.620 3.300 3.780 3.705 ;
      RECT 3.620 3.995 3.780 4.400 ;
      RECT 3.620 11.550 3.780 12.425 ;
      RECT 3.620 12.715 3.780 12.750 ;
      RECT 3.620 14.770 3.780 15.645 ;
      RECT 3.620 15.935 3.780 15.970 ;
      RECT 3.620 19.390 3.780 19.955 ;
      RECT 3.620 20.245 3.780 20.390 ;
      RECT 3.620 22.790 3.780 23.355 ;
      RECT 3.620 23.645 3.780 23.790 ;
      RECT 3.620 25.805 3.780 26.760 ;
      RECT 3.620 30.830 3.780 30.890 ;
      RECT 3.620 31.180 3.780 32.080 ;
      RECT 3.620 33.500 3.780 33.560 ;
      RECT 3.620 33.850 3.780 34.750 ;
      RECT 3.635 28.695 3.845 28.985 ;
      RECT 3.660 28.230 3.820 28.695 ;
      RECT 3.660 28.985 3.820 29.030 ;
      RECT 3.895 7.060 4.105 7.350 ;
      RECT 3.895 8.715 4.105 9.005 ;
      RECT 3.920 6.620 4.080 7.060 ;
      RECT 3.920 7.350 4.080 7.370 ;
      RECT 3.920 8.570 4.080 8.715 ;
      RECT 3.920 9.005 4.080 9.570 ;
      RECT 4.105 26.055 4.315 26.345 ;
      RECT 4.130 26.010 4.290 26.055 ;
      RECT 4.130 26.345 4.290 26.760 ;
      RECT 4.145 28.275 4.355 28.565 ;
      RECT 4.170 28.230 4.330 28.275 ;
      RECT 4.170 28.565 4.330 29.030 ;
      RECT 4.195 3.705 4.405 3.995 ;
      RECT 4.195 11.055 4.405 11.345 ;
      RECT 4.195 14.275 4.405 14.565 ;
      RECT 4.195 18.895 4.405 19.185 ;
      RECT 4.195 22.935 4.405 23.225 ;
      RECT 4.195 30.890 4.405 31.180 ;
      RECT 4.195 33.560 4.405 33.850 ;
      RECT 4.220 3.300 4.380 3.705 ;
      RECT 4.220 3.995 4.380 4.400 ;
      RECT 4.220 11.345 4.380 12.750 ;
      RECT 4.220 14.565 4.380 15.970 ;
      RECT 4.220 19.185 4.380 20.390 ;
      RECT 4.220 22.790 4.380 22.935 ;
      RECT 4.220 23.225 4.380 23.790 ;
      RECT 4.220 30.830 4.380 30.890 ;
      RECT 4.220 31.180 4.380 32.080 ;
      RECT 4.220 33.500 4.380 33.560 ;
      RECT 4.220 33.850 4.380 34.750 ;
      RECT 4.395 23.970 4.715 24.270 ;
      RECT 4.405 9.135 4.615 9.425 ;
      RECT 4.405 32.260 6.315 32.560 ;
      RECT 4.405 34.930 6.315 35.230 ;
      RECT 4.430 8.570 4.590 9.135 ;
      RECT 4.430 9.425 4.590 9.570 ;
      RECT 4.450 24.270 4.660 24.685 ;
      RECT 4.455 12.930 4.775 13.230 ;
      RECT 4.455 16.150 4.775 16.450 ;
      RECT 4.480 20.570 4.800 20.870 ;
      RECT 4.510 13.230 4.720 14.065 ;
      RECT 4.510 16.450 4.720 17.285 ;
      RECT 4.530 4.580 4.850 4.880 ;
      RECT 4.535 20.870 4.745 21.285 ;
      RECT 4.585 4.880 4.795 5.295 ;
      RECT 4.655 28.695 4.865 28.985 ;
      RECT 4.675 6.640 4.885 6.930 ;
      RECT 4.680 28.230 4.840 28.695 ;
      RECT 4.680 28.985 4.840 29.030 ;
      RECT 4.700 6.620 4.860 6.640 ;
      RECT 4.700 6.930 4.860 7.370 ;
      RECT 4.705 22.295 4.915 22.585 ;
      RECT 4.705 25.095 4.915 25.385 ;
      RECT 4.725 31.730 4.935 32.020 ;
      RECT 4.725 34.400 4.935 34.690 ;
      RECT 4.730 22.585 4.890 23.790 ;
      RECT 4.730 25.385 4.890 26.510 ;
      RECT 4.750 30.830 4.910 31.730 ;
      RECT 4.750 32.020 4.910 32.080 ;
      RECT 4.750 33.500 4.910 34.400 ;
      RECT 4.750 34.690 4.910 34.750 ;
      RECT 4.825 12.005 5.035 12.295 ;
      RECT 4.825 15.225 5.035 15.515 ;
      RECT 4.850 11.550 5.010 12.005 ;
      RECT 4.850 12.295 5.010 12.750 ;
      RECT 4.850 14.770 5.010 15.225 ;
      RECT 4.850 15.515 5.010 15.970 ;
      RECT 4.875 19.535 5.085 19.825 ;
      RECT 4.900 19.390 5.060 19.535 ;
      RECT 4.900 19.825 5.060 20.390 ;
      RECT 4.905 26.990 5.225 27.290 ;
      RECT 4.915 8.715 5.125 9.005 ;
      RECT 4.940 8.570 5.100 8.715 ;
      RECT 4.940 9.005 5.100 9.570 ;
      RECT 4.960 27.290 5.170 27.705 ;
      RECT 4.975 3.705 5.185 3.995 ;
      RECT 5.000 3.300 5.160 3.705 ;
      RECT 5.000 3.995 5.160 4.400 ;
      RECT 5.215 25.515 5.425 25.805 ;
      RECT 5.240 25.805 5.400 26.510 ;
      RECT 5.255 30.890 5.465 31.180 ;
      RECT 5.255 32.560 5.465 32.975 ;
      RECT 5.255 33.560 5.465 33.850 ;
      RECT 5.255 35.230 5.465 35.645 ;
      RECT 5.280 30.830 5.440 30.890 ;
      RECT 5.280 31.180 5.440 32.080 ;
      RECT 5.280 33.500 5.440 33.560 ;
      RECT 5.280 33.850 5.440 34.750 ;
      RECT 5.425 11.585 5.635 11.875 ;
      RECT 5.425 14.805 5.635 15.095 ;
      RECT 5.450 11.550 5.610 11.585 ;
      RECT 5.450 11.875 5.610 12.750 ;
      RECT 5.450 14.770 5.610 14.805 ;
      RECT 5.450 15.095 5.610 15.970 ;
      RECT 5.685 12.930 6.005 13.230 ;
      RECT 5.685 16.150 6.005 16.450 ;
      RECT 5.785 31.730 5.995 32.020 ;
      RECT 5.785 34.400 5.995 34.690 ;
      RECT 5.810 30.830 5.970 31.730 ;
      RECT 5.810 32.020 5.970 32.080 ;
      RECT 5.810 33.500 5.970 34.400 ;
      RECT 5.810 34.690 5.970 34.750 ;
      RECT 5.815 26.055 6.025 26.345 ;
      RECT 5.840 26.010 6.000 26.055 ;
      RECT 5.840 26.345 6.000 26.760 ;
      RECT 6.015 26.990 6.845 27.290 ;
      RECT 6.055 11.585 6.265 11.875 ;
      RECT 6.055 14.805 6.265 15.095 ;
      RECT 6.080 11.550 6.240 11.585 ;
      RECT 6.080 11.875 6.240 12.750 ;
      RECT 6.080 14.770 6.240 14.805 ;
      RECT 6.080 15.095 6.240 15.970 ;
      RECT 6.315 30.890 6.525 31.180 ;
      RECT 6.315 33.560 6.525 33.850 ;
      RECT 6.325 25.095 6.535 25.385 ;
      RECT 6.325 27.290 6.535 27.705 ;
      RECT 6.340 30.830 6.500 30.890 ;
      RECT 6.340 31.180 6.500 32.080 ;
      RECT 6.340 33.500 6.500 33.560 ;
      RECT 6.340 33.850 6.500 34.750 ;
      RECT 6.350 25.385 6.510 26.760 ;
      RECT 6.835 26.055 7.045 26.345 ;
      RECT 6.860 26.010 7.020 26.055 ;
      RECT 6.860 26.345 7.020 26.760 ;
      RECT 7.380 2.680 7.680 5.600 ;
      RECT 7.380 10.750 7.680 17.590 ;
      RECT 7.380 18.590 7.680 21.590 ;
      RECT 7.380 30.210 7.680 35.950 ;
    LAYER Metal2 ;
      RECT 0.175 3.750 5.225 3.950 ;
      RECT 0.175 7.105 4.145 7.305 ;
      RECT 0.175 9.180 4.655 9.380 ;
      RECT 0.175 12.050 5.075 12.250 ;
      RECT 0.175 15.270 5.075 15.470 ;
      RECT 0.175 19.580 5.125 19.780 ;
      RECT 0.775 2.430 7.065 2.630 ;
      RECT 0.775 10.500 7.065 10.700 ;
      RECT 0.775 18.340 7.065 18.540 ;
      RECT 0.775 29.960 7.065 30.160 ;
      RECT 0.915 26.100 7.085 26.300 ;
      RECT 1.015 4.630 3.455 4.830 ;
      RECT 1.015 13.400 3.530 13.600 ;
      RECT 1.015 17.040 4.760 17.240 ;
      RECT 1.425 26.520 2.735 26.720 ;
      RECT 1.435 23.400 3.845 23.600 ;
      RECT 1.435 30.935 6.565 31.135 ;
      RECT 1.435 33.605 6.565 33.805 ;
      RECT 1.680 27.040 3.825 27.240 ;
      RECT 1.695 11.630 6.305 11.830 ;
      RECT 1.695 14.850 6.305 15.050 ;
      RECT 1.965 31.355 3.825 31.555 ;
      RECT 1.965 34.025 4.465 34.225 ;
      RECT 2.010 12.980 5.990 13.180 ;
      RECT 2.010 16.200 5.990 16.400 ;
      RECT 2.275 22.340 4.955 22.540 ;
      RECT 2.275 28.740 4.905 28.940 ;
      RECT 2.495 32.310 4.465 32.510 ;
      RECT 2.495 34.980 3.825 35.180 ;
      RECT 2.695 5.050 4.835 5.250 ;
      RECT 2.695 13.820 4.760 14.020 ;
      RECT 2.695 16.620 3.530 16.820 ;
      RECT 2.835 8.760 5.165 8.960 ;
      RECT 3.045 22.980 4.445 23.180 ;
      RECT 3.075 6.685 7.825 6.885 ;
      RECT 3.085 28.320 4.885 28.520 ;
      RECT 3.200 24.020 3.925 24.220 ;
      RECT 3.215 20.620 4.465 20.820 ;
      RECT 3.330 12.470 4.050 12.670 ;
      RECT 3.330 20.000 4.050 20.200 ;
      RECT 3.535 14.320 4.445 14.520 ;
      RECT 3.535 21.040 4.785 21.240 ;
      RECT 3.535 25.560 5.465 25.760 ;
      RECT 3.535 32.730 5.505 32.930 ;
      RECT 3.535 34.445 6.035 34.645 ;
      RECT 3.555 15.690 4.465 15.890 ;
      RECT 3.555 27.460 7.825 27.660 ;
      RECT 3.795 29.260 4.520 29.460 ;
      RECT 3.855 7.600 4.885 7.800 ;
      RECT 3.855 9.800 7.825 10.000 ;
      RECT 3.950 11.100 4.670 11.300 ;
      RECT 3.950 18.940 4.670 19.140 ;
      RECT 4.075 24.440 4.800 24.640 ;
      RECT 4.175 25.140 6.575 25.340 ;
      RECT 4.175 31.775 6.035 31.975 ;
      RECT 4.175 35.400 5.505 35.600 ;
    LAYER Metal3 ;
      RECT 0.220 3.705 0.420 7.350 ;
      RECT 0.220 9.135 0.420 19.825 ;
      RECT 0.640 0.200 0.840 36.995 ;
      RECT 3.160 0.045 3.360 36.840 ;
      RECT 3.580 12.425 3.780 35.225 ;
      RECT 4.220 11.055 4.420 35.645 ;
      RECT 4.640 0.200 4.840 36.995 ;
      RECT 7.160 0.045 7.360 36.840 ;
      RECT 7.580 1.645 7.780 27.705 ;
  END
END pk_sense_amp

END LIBRARY
