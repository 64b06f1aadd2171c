VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_sense_amp
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_sense_amp 0 0 ;
  SIZE 8.000 BY 36.820 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 17.365 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 16.945 ;
    END
  END BLB
  PIN DOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.480 31.785 1.680 36.820 ;
    END
  END DOUT
  PIN DOUTB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.320 31.245 2.520 36.820 ;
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
        RECT 0.000 36.440 8.000 36.820 ;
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
        RECT 5.060 0.000 5.260 36.820 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 36.820 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 36.820 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 36.820 ;
    END
  END X_DOUTB
  OBS
    LAYER Metal1 ;
      RECT 0.320 2.380 7.680 2.680 ;
      RECT 0.320 2.680 0.620 5.400 ;
      RECT 0.320 5.400 7.680 5.700 ;
      RECT 0.320 10.530 7.680 10.830 ;
      RECT 0.320 10.830 0.620 17.670 ;
      RECT 0.320 17.670 7.680 17.970 ;
      RECT 0.320 18.370 7.680 18.670 ;
      RECT 0.320 18.670 0.620 21.670 ;
      RECT 0.320 21.670 7.680 21.970 ;
      RECT 0.320 24.500 7.680 24.800 ;
      RECT 0.320 24.800 0.620 30.540 ;
      RECT 0.320 30.540 7.680 30.840 ;
      RECT 1.475 25.480 1.685 25.770 ;
      RECT 1.475 28.150 1.685 28.440 ;
      RECT 1.500 25.420 1.660 25.480 ;
      RECT 1.500 25.770 1.660 26.670 ;
      RECT 1.500 28.090 1.660 28.150 ;
      RECT 1.500 28.440 1.660 29.340 ;
      RECT 1.685 26.850 3.595 27.150 ;
      RECT 1.685 29.520 3.595 29.820 ;
      RECT 1.735 11.665 1.945 11.955 ;
      RECT 1.735 14.885 1.945 15.175 ;
      RECT 1.760 11.630 1.920 11.665 ;
      RECT 1.760 11.955 1.920 12.830 ;
      RECT 1.760 14.850 1.920 14.885 ;
      RECT 1.760 15.175 1.920 16.050 ;
      RECT 1.995 13.010 2.315 13.310 ;
      RECT 1.995 16.230 2.315 16.530 ;
      RECT 2.005 25.900 2.215 26.190 ;
      RECT 2.005 28.570 2.215 28.860 ;
      RECT 2.015 23.310 2.225 23.600 ;
      RECT 2.030 25.420 2.190 25.900 ;
      RECT 2.030 26.190 2.190 26.670 ;
      RECT 2.030 28.090 2.190 28.570 ;
      RECT 2.030 28.860 2.190 29.340 ;
      RECT 2.040 22.870 2.200 23.310 ;
      RECT 2.040 23.600 2.200 23.620 ;
      RECT 2.065 32.205 2.275 32.495 ;
      RECT 2.090 31.740 2.250 32.205 ;
      RECT 2.090 32.495 2.250 32.540 ;
      RECT 2.215 23.800 3.045 24.100 ;
      RECT 2.265 32.720 3.605 33.020 ;
      RECT 2.365 11.665 2.575 11.955 ;
      RECT 2.365 14.885 2.575 15.175 ;
      RECT 2.390 11.630 2.550 11.665 ;
      RECT 2.390 11.955 2.550 12.830 ;
      RECT 2.390 14.850 2.550 14.885 ;
      RECT 2.390 15.175 2.550 16.050 ;
      RECT 2.525 22.890 2.735 23.180 ;
      RECT 2.535 25.480 2.745 25.770 ;
      RECT 2.535 28.150 2.745 28.440 ;
      RECT 2.550 22.870 2.710 22.890 ;
      RECT 2.550 23.180 2.710 23.620 ;
      RECT 2.560 25.420 2.720 25.480 ;
      RECT 2.560 25.770 2.720 26.670 ;
      RECT 2.560 28.090 2.720 28.150 ;
      RECT 2.560 28.440 2.720 29.340 ;
      RECT 2.575 31.785 2.785 32.075 ;
      RECT 2.575 34.805 2.785 35.095 ;
      RECT 2.600 31.740 2.760 31.785 ;
      RECT 2.600 32.075 2.760 32.540 ;
      RECT 2.600 34.340 2.760 34.805 ;
      RECT 2.600 35.095 2.760 35.140 ;
      RECT 2.775 35.320 3.605 35.620 ;
      RECT 2.815 3.605 3.025 3.895 ;
      RECT 2.840 3.300 3.000 3.605 ;
      RECT 2.840 3.895 3.000 4.200 ;
      RECT 2.875 8.055 3.085 8.345 ;
      RECT 2.875 8.745 3.085 9.035 ;
      RECT 2.900 8.345 3.060 8.745 ;
      RECT 2.900 9.035 3.060 9.650 ;
      RECT 2.915 19.615 3.125 19.905 ;
      RECT 2.940 19.470 3.100 19.615 ;
      RECT 2.940 19.905 3.100 20.470 ;
      RECT 2.965 12.085 3.175 12.375 ;
      RECT 2.965 15.305 3.175 15.595 ;
      RECT 2.990 11.630 3.150 12.085 ;
      RECT 2.990 12.375 3.150 12.830 ;
      RECT 2.990 14.850 3.150 15.305 ;
      RECT 2.990 15.595 3.150 16.050 ;
      RECT 3.035 23.310 3.245 23.600 ;
      RECT 3.060 22.870 3.220 23.310 ;
      RECT 3.060 23.600 3.220 23.620 ;
      RECT 3.065 25.900 3.275 26.190 ;
      RECT 3.065 28.570 3.275 28.860 ;
      RECT 3.075 9.830 4.925 10.130 ;
      RECT 3.085 32.205 3.295 32.495 ;
      RECT 3.085 34.385 3.295 34.675 ;
      RECT 3.090 25.420 3.250 25.900 ;
      RECT 3.090 26.190 3.250 26.670 ;
      RECT 3.090 28.090 3.250 28.570 ;
      RECT 3.090 28.860 3.250 29.340 ;
      RECT 3.110 31.740 3.270 32.205 ;
      RECT 3.110 32.495 3.270 32.540 ;
      RECT 3.110 34.340 3.270 34.385 ;
      RECT 3.110 34.675 3.270 35.140 ;
      RECT 3.115 6.440 3.325 6.730 ;
      RECT 3.140 6.420 3.300 6.440 ;
      RECT 3.140 6.730 3.300 7.170 ;
      RECT 3.150 4.380 3.470 4.680 ;
      RECT 3.200 20.650 3.520 20.950 ;
      RECT 3.225 13.010 3.545 13.310 ;
      RECT 3.225 16.230 3.545 16.530 ;
      RECT 3.280 13.310 3.490 13.725 ;
      RECT 3.280 16.530 3.490 16.945 ;
      RECT 3.385 9.165 3.595 9.455 ;
      RECT 3.410 8.550 3.570 9.165 ;
      RECT 3.410 9.455 3.570 9.650 ;
      RECT 3.450 7.350 4.550 7.650 ;
      RECT 3.595 3.605 3.805 3.895 ;
      RECT 3.595 12.505 3.805 12.795 ;
      RECT 3.595 15.725 3.805 16.015 ;
      RECT 3.595 20.035 3.805 20.325 ;
      RECT 3.595 25.480 3.805 25.770 ;
      RECT 3.595 28.150 3.805 28.440 ;
      RECT 3.595 31.785 3.805 32.075 ;
      RECT 3.595 34.805 3.805 35.095 ;
      RECT 3.620 3.300 3.780 3.605 ;
      RECT 3.620 3.895 3.780 4.200 ;
      RECT 3.620 11.630 3.780 12.505 ;
      RECT 3.620 12.795 3.780 12.830 ;
      RECT 3.620 14.850 3.780 15.725 ;
      RECT 3.620 16.015 3.780 16.050 ;
      RECT 3.620 19.470 3.780 20.035 ;
      RECT 3.620 20.325 3.780 20.470 ;
      RECT 3.620 25.420 3.780 25.480 ;
      RECT 3.620 25.770 3.780 26.670 ;
      RECT 3.620 28.090 3.780 28.150 ;
      RECT 3.620 28.440 3.780 29.340 ;
      RECT 3.620 31.740 3.780 31.785 ;
      RECT 3.620 32.075 3.780 32.540 ;
      RECT 3.620 34.340 3.780 34.805 ;
      RECT 3.620 35.095 3.780 35.140 ;
      RECT 3.635 22.375 3.845 22.665 ;
      RECT 3.660 22.665 3.820 23.370 ;
      RECT 3.835 23.800 4.155 24.100 ;
      RECT 3.895 6.860 4.105 7.150 ;
      RECT 3.895 8.055 4.105 8.345 ;
      RECT 3.895 8.745 4.105 9.035 ;
      RECT 3.920 6.420 4.080 6.860 ;
      RECT 3.920 7.150 4.080 7.170 ;
      RECT 3.920 8.345 4.080 8.745 ;
      RECT 3.920 9.035 4.080 9.650 ;
      RECT 4.145 22.890 4.355 23.180 ;
      RECT 4.170 22.860 4.330 22.890 ;
      RECT 4.170 23.180 4.330 23.370 ;
      RECT 4.195 3.605 4.405 3.895 ;
      RECT 4.195 11.135 4.405 11.425 ;
      RECT 4.195 14.355 4.405 14.645 ;
      RECT 4.195 18.975 4.405 19.265 ;
      RECT 4.195 25.480 4.405 25.770 ;
      RECT 4.195 28.150 4.405 28.440 ;
      RECT 4.195 32.205 4.405 32.495 ;
      RECT 4.195 34.805 4.405 35.095 ;
      RECT 4.220 3.300 4.380 3.605 ;
      RECT 4.220 3.895 4.380 4.200 ;
      RECT 4.220 11.425 4.380 12.830 ;
      RECT 4.220 14.645 4.380 16.050 ;
      RECT 4.220 19.265 4.380 20.470 ;
      RECT 4.220 25.420 4.380 25.480 ;
      RECT 4.220 25.770 4.380 26.670 ;
      RECT 4.220 28.090 4.380 28.150 ;
      RECT 4.220 28.440 4.380 29.340 ;
      RECT 4.220 31.740 4.380 32.205 ;
      RECT 4.220 32.495 4.380 32.540 ;
      RECT 4.220 34.340 4.380 34.805 ;
      RECT 4.220 35.095 4.380 35.140 ;
      RECT 4.395 32.720 5.735 33.020 ;
      RECT 4.395 35.320 5.225 35.620 ;
      RECT 4.405 9.165 4.615 9.455 ;
      RECT 4.405 26.850 6.315 27.150 ;
      RECT 4.405 29.520 6.315 29.820 ;
      RECT 4.430 8.550 4.590 9.165 ;
      RECT 4.430 9.455 4.590 9.650 ;
      RECT 4.455 13.010 4.775 13.310 ;
      RECT 4.455 16.230 4.775 16.530 ;
      RECT 4.480 20.650 4.800 20.950 ;
      RECT 4.510 13.310 4.720 14.145 ;
      RECT 4.510 16.530 4.720 17.365 ;
      RECT 4.530 4.380 4.850 4.680 ;
      RECT 4.535 20.950 4.745 21.365 ;
      RECT 4.585 4.680 4.795 5.095 ;
      RECT 4.675 6.440 4.885 6.730 ;
      RECT 4.700 6.420 4.860 6.440 ;
      RECT 4.700 6.730 4.860 7.170 ;
      RECT 4.705 31.245 4.915 31.535 ;
      RECT 4.705 33.845 4.915 34.135 ;
      RECT 4.705 35.620 4.915 36.035 ;
      RECT 4.725 26.320 4.935 26.610 ;
      RECT 4.725 28.990 4.935 29.280 ;
      RECT 4.730 31.535 4.890 32.540 ;
      RECT 4.730 34.135 4.890 35.140 ;
      RECT 4.745 23.310 4.955 23.600 ;
      RECT 4.750 25.420 4.910 26.320 ;
      RECT 4.750 26.610 4.910 26.670 ;
      RECT 4.750 28.090 4.910 28.990 ;
      RECT 4.750 29.280 4.910 29.340 ;
      RECT 4.770 22.870 4.930 23.310 ;
      RECT 4.770 23.600 4.930 23.620 ;
      RECT 4.825 12.085 5.035 12.375 ;
      RECT 4.825 15.305 5.035 15.595 ;
      RECT 4.850 11.630 5.010 12.085 ;
      RECT 4.850 12.375 5.010 12.830 ;
      RECT 4.850 14.850 5.010 15.305 ;
      RECT 4.850 15.595 5.010 16.050 ;
      RECT 4.875 19.615 5.085 19.905 ;
      RECT 4.900 19.470 5.060 19.615 ;
      RECT 4.900 19.905 5.060 20.470 ;
      RECT 4.915 8.055 5.125 8.345 ;
      RECT 4.915 8.745 5.125 9.035 ;
      RECT 4.940 8.345 5.100 8.745 ;
      RECT 4.940 9.035 5.100 9.650 ;
      RECT 4.945 23.800 5.775 24.100 ;
      RECT 4.960 33.020 5.170 33.435 ;
      RECT 4.975 3.605 5.185 3.895 ;
      RECT 5.000 3.300 5.160 3.605 ;
      RECT 5.000 3.895 5.160 4.200 ;
      RECT 5.215 32.205 5.425 32.495 ;
      RECT 5.215 34.805 5.425 35.095 ;
      RECT 5.240 31.740 5.400 32.205 ;
      RECT 5.240 32.495 5.400 32.540 ;
      RECT 5.240 34.340 5.400 34.805 ;
      RECT 5.240 35.095 5.400 35.140 ;
      RECT 5.255 22.375 5.465 22.665 ;
      RECT 5.255 25.480 5.465 25.770 ;
      RECT 5.255 27.150 5.465 27.565 ;
      RECT 5.255 28.150 5.465 28.440 ;
      RECT 5.255 29.820 5.465 30.235 ;
      RECT 5.280 22.665 5.440 23.620 ;
      RECT 5.280 25.420 5.440 25.480 ;
      RECT 5.280 25.770 5.440 26.670 ;
      RECT 5.280 28.090 5.440 28.150 ;
      RECT 5.280 28.440 5.440 29.340 ;
      RECT 5.425 11.665 5.635 11.955 ;
      RECT 5.425 14.885 5.635 15.175 ;
      RECT 5.450 11.630 5.610 11.665 ;
      RECT 5.450 11.955 5.610 12.830 ;
      RECT 5.450 14.850 5.610 14.885 ;
      RECT 5.450 15.175 5.610 16.050 ;
      RECT 5.685 13.010 6.005 13.310 ;
      RECT 5.685 16.230 6.005 16.530 ;
      RECT 5.725 31.245 5.935 31.535 ;
      RECT 5.750 31.535 5.910 32.540 ;
      RECT 5.765 23.310 5.975 23.600 ;
      RECT 5.785 26.320 5.995 26.610 ;
      RECT 5.785 28.990 5.995 29.280 ;
      RECT 5.790 22.870 5.950 23.310 ;
      RECT 5.790 23.600 5.950 23.620 ;
      RECT 5.810 25.420 5.970 26.320 ;
      RECT 5.810 26.610 5.970 26.670 ;
      RECT 5.810 28.090 5.970 28.990 ;
      RECT 5.810 29.280 5.970 29.340 ;
      RECT 6.055 11.665 6.265 11.955 ;
      RECT 6.055 14.885 6.265 15.175 ;
      RECT 6.080 11.630 6.240 11.665 ;
      RECT 6.080 11.955 6.240 12.830 ;
      RECT 6.080 14.850 6.240 14.885 ;
      RECT 6.080 15.175 6.240 16.050 ;
      RECT 6.315 25.480 6.525 25.770 ;
      RECT 6.315 28.150 6.525 28.440 ;
      RECT 6.340 25.420 6.500 25.480 ;
      RECT 6.340 25.770 6.500 26.670 ;
      RECT 6.340 28.090 6.500 28.150 ;
      RECT 6.340 28.440 6.500 29.340 ;
      RECT 7.380 2.680 7.680 5.400 ;
      RECT 7.380 10.830 7.680 17.670 ;
      RECT 7.380 18.670 7.680 21.670 ;
      RECT 7.380 24.800 7.680 30.540 ;
    LAYER Metal2 ;
      RECT 0.175 3.650 5.225 3.850 ;
      RECT 0.175 6.905 4.145 7.105 ;
      RECT 0.175 9.210 4.655 9.410 ;
      RECT 0.175 12.130 5.075 12.330 ;
      RECT 0.175 15.350 5.075 15.550 ;
      RECT 0.175 19.660 5.125 19.860 ;
      RECT 0.220 9.165 0.420 9.210 ;
      RECT 0.220 9.410 0.420 9.865 ;
      RECT 0.220 12.085 0.420 12.130 ;
      RECT 0.220 12.330 0.420 12.785 ;
      RECT 0.220 15.305 0.420 15.350 ;
      RECT 0.220 15.550 0.420 16.005 ;
      RECT 0.220 19.205 0.420 19.660 ;
      RECT 0.220 19.860 0.420 19.905 ;
      RECT 0.775 2.430 7.405 2.630 ;
      RECT 0.775 10.580 7.405 10.780 ;
      RECT 0.775 18.420 7.405 18.620 ;
      RECT 0.775 24.550 7.065 24.750 ;
      RECT 1.015 4.430 3.455 4.630 ;
      RECT 1.015 13.480 3.530 13.680 ;
      RECT 1.015 17.120 4.760 17.320 ;
      RECT 1.435 25.525 6.565 25.725 ;
      RECT 1.435 28.195 6.565 28.395 ;
      RECT 1.435 31.830 3.845 32.030 ;
      RECT 1.435 34.430 3.335 34.630 ;
      RECT 1.695 11.710 7.405 11.910 ;
      RECT 1.695 14.930 7.405 15.130 ;
      RECT 1.965 25.945 3.825 26.145 ;
      RECT 1.965 28.615 4.465 28.815 ;
      RECT 1.975 23.355 6.015 23.555 ;
      RECT 2.010 13.060 7.405 13.260 ;
      RECT 2.010 16.280 7.405 16.480 ;
      RECT 2.025 32.250 5.465 32.450 ;
      RECT 2.275 31.290 5.975 31.490 ;
      RECT 2.275 33.890 4.955 34.090 ;
      RECT 2.485 22.935 4.395 23.135 ;
      RECT 2.485 23.850 7.825 24.050 ;
      RECT 2.495 26.900 4.465 27.100 ;
      RECT 2.495 29.570 3.825 29.770 ;
      RECT 2.535 34.850 7.405 35.050 ;
      RECT 2.695 4.850 4.835 5.050 ;
      RECT 2.695 13.900 4.760 14.100 ;
      RECT 2.695 16.700 3.530 16.900 ;
      RECT 2.790 32.770 3.825 32.970 ;
      RECT 2.835 8.100 7.405 8.300 ;
      RECT 2.835 8.790 7.405 8.990 ;
      RECT 3.045 35.370 3.825 35.570 ;
      RECT 3.075 6.485 7.825 6.685 ;
      RECT 3.160 2.385 3.360 2.430 ;
      RECT 3.160 2.630 3.360 3.085 ;
      RECT 3.160 7.645 3.360 8.100 ;
      RECT 3.160 8.300 3.360 8.345 ;
      RECT 3.160 10.535 3.360 10.580 ;
      RECT 3.160 10.780 3.360 11.235 ;
      RECT 3.160 18.375 3.360 18.420 ;
      RECT 3.160 18.620 3.360 19.075 ;
      RECT 3.215 20.700 4.465 20.900 ;
      RECT 3.330 12.550 4.050 12.750 ;
      RECT 3.330 20.080 4.050 20.280 ;
      RECT 3.535 14.400 4.445 14.600 ;
      RECT 3.535 21.120 4.785 21.320 ;
      RECT 3.535 27.320 5.505 27.520 ;
      RECT 3.535 29.035 6.035 29.235 ;
      RECT 3.555 15.770 4.465 15.970 ;
      RECT 3.580 2.385 3.780 2.430 ;
      RECT 3.580 2.630 3.780 3.085 ;
      RECT 3.595 22.420 5.505 22.620 ;
      RECT 3.855 7.400 4.885 7.600 ;
      RECT 3.855 9.880 7.825 10.080 ;
      RECT 3.950 11.180 4.670 11.380 ;
      RECT 3.950 19.020 4.670 19.220 ;
      RECT 4.175 26.365 6.035 26.565 ;
      RECT 4.175 29.990 5.505 30.190 ;
      RECT 4.175 33.190 5.210 33.390 ;
      RECT 4.175 35.790 4.955 35.990 ;
      RECT 4.220 2.385 4.420 2.430 ;
      RECT 4.220 2.630 4.420 3.085 ;
      RECT 4.640 6.945 4.840 7.400 ;
      RECT 4.640 7.600 4.840 7.645 ;
      RECT 4.640 22.900 4.840 23.355 ;
      RECT 4.640 23.555 4.840 23.600 ;
      RECT 4.640 25.070 4.840 25.525 ;
      RECT 4.640 25.725 4.840 25.770 ;
      RECT 4.640 32.205 4.840 32.250 ;
      RECT 4.640 32.450 4.840 32.905 ;
      RECT 7.160 2.385 7.360 2.430 ;
      RECT 7.160 2.630 7.360 3.085 ;
      RECT 7.160 7.645 7.360 8.100 ;
      RECT 7.160 8.300 7.360 8.345 ;
      RECT 7.160 8.745 7.360 8.790 ;
      RECT 7.160 8.990 7.360 9.445 ;
      RECT 7.160 10.535 7.360 10.580 ;
      RECT 7.160 10.780 7.360 11.235 ;
      RECT 7.160 11.665 7.360 11.710 ;
      RECT 7.160 11.910 7.360 12.365 ;
      RECT 7.160 13.015 7.360 13.060 ;
      RECT 7.160 13.260 7.360 13.715 ;
      RECT 7.160 14.885 7.360 14.930 ;
      RECT 7.160 15.130 7.360 15.585 ;
      RECT 7.160 16.235 7.360 16.280 ;
      RECT 7.160 16.480 7.360 16.935 ;
      RECT 7.160 18.375 7.360 18.420 ;
      RECT 7.160 18.620 7.360 19.075 ;
      RECT 7.160 34.805 7.360 34.850 ;
      RECT 7.160 35.050 7.360 35.505 ;
      RECT 7.580 6.440 7.780 6.485 ;
      RECT 7.580 6.685 7.780 7.140 ;
      RECT 7.580 9.425 7.780 9.880 ;
      RECT 7.580 10.080 7.780 10.125 ;
      RECT 7.580 23.395 7.780 23.850 ;
      RECT 7.580 24.050 7.780 24.095 ;
    LAYER Metal3 ;
      RECT 0.220 3.605 0.420 7.150 ;
      RECT 0.220 9.165 0.420 19.905 ;
      RECT 0.640 0.200 0.840 36.775 ;
      RECT 3.160 0.045 3.360 36.620 ;
      RECT 3.580 0.045 3.780 10.835 ;
      RECT 3.580 11.135 3.780 36.035 ;
      RECT 4.220 0.045 4.420 10.835 ;
      RECT 4.220 11.135 4.420 36.035 ;
      RECT 4.640 0.200 4.840 36.775 ;
      RECT 7.160 0.045 7.360 36.620 ;
      RECT 7.580 1.645 7.780 24.095 ;
  END
END pk_sense_amp

END LIBRARY
