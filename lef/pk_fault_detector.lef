VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_fault_detector
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_fault_detector 0 0 ;
  SIZE 8.000 BY 113.580 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 113.580 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 113.580 ;
    END
  END BLB
  PIN ISVALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.900 102.885 2.100 113.580 ;
    END
  END ISVALID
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
        RECT 0.000 113.200 8.000 113.580 ;
    END
  END VDD
  PIN VPRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.800 8.000 1.180 ;
    END
  END VPRE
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
        RECT 5.060 0.000 5.260 113.580 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 113.580 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 113.580 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 113.580 ;
    END
  END X_DOUTB
  PIN X_ISVALID
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.900 0.000 6.100 113.580 ;
    END
  END X_ISVALID
  OBS
    LAYER Metal1 ;
      RECT 0.300 47.280 7.700 47.580 ;
      RECT 0.300 108.100 7.700 108.400 ;
      RECT 0.320 7.720 7.680 8.020 ;
      RECT 0.320 8.020 0.620 14.460 ;
      RECT 0.320 14.460 7.680 14.760 ;
      RECT 0.320 18.300 7.680 18.600 ;
      RECT 0.320 18.600 0.620 26.720 ;
      RECT 0.320 26.720 7.680 27.020 ;
      RECT 0.320 27.420 7.680 27.720 ;
      RECT 0.320 27.720 0.620 31.560 ;
      RECT 0.320 31.560 7.680 31.860 ;
      RECT 0.320 73.000 7.680 73.300 ;
      RECT 0.320 73.300 0.620 77.140 ;
      RECT 0.320 77.140 7.680 77.440 ;
      RECT 0.320 77.840 7.680 78.140 ;
      RECT 0.320 78.140 0.620 86.260 ;
      RECT 0.320 86.260 7.680 86.560 ;
      RECT 0.320 90.100 7.680 90.400 ;
      RECT 0.320 90.400 0.620 96.840 ;
      RECT 0.320 96.840 7.680 97.140 ;
      RECT 0.355 33.015 0.565 33.305 ;
      RECT 0.355 36.435 0.565 36.725 ;
      RECT 0.355 60.295 0.565 60.585 ;
      RECT 0.380 32.580 0.540 33.015 ;
      RECT 0.380 33.305 0.540 34.580 ;
      RECT 0.380 36.000 0.540 36.435 ;
      RECT 0.380 36.725 0.540 38.000 ;
      RECT 0.380 59.860 0.540 60.295 ;
      RECT 0.380 60.585 0.540 61.860 ;
      RECT 0.425 40.905 0.635 41.195 ;
      RECT 0.425 63.715 0.635 64.005 ;
      RECT 0.450 39.840 0.610 40.905 ;
      RECT 0.450 41.195 0.610 41.840 ;
      RECT 0.450 63.280 0.610 63.715 ;
      RECT 0.450 64.005 0.610 65.280 ;
      RECT 0.455 49.365 0.665 49.655 ;
      RECT 0.455 55.805 0.665 56.095 ;
      RECT 0.480 48.800 0.640 49.365 ;
      RECT 0.480 49.655 0.640 49.800 ;
      RECT 0.480 55.240 0.640 55.805 ;
      RECT 0.480 56.095 0.640 56.240 ;
      RECT 0.605 67.135 0.815 67.425 ;
      RECT 0.630 66.700 0.790 67.135 ;
      RECT 0.630 67.425 0.790 68.700 ;
      RECT 0.655 49.980 2.505 50.280 ;
      RECT 0.655 56.420 2.505 56.720 ;
      RECT 0.795 43.695 1.005 43.985 ;
      RECT 0.820 43.260 0.980 43.695 ;
      RECT 0.820 43.985 0.980 45.260 ;
      RECT 0.965 48.945 1.175 49.235 ;
      RECT 0.965 55.385 1.175 55.675 ;
      RECT 0.990 48.800 1.150 48.945 ;
      RECT 0.990 49.235 1.150 49.800 ;
      RECT 0.990 55.240 1.150 55.385 ;
      RECT 0.990 55.675 1.150 56.240 ;
      RECT 1.235 29.085 1.445 29.375 ;
      RECT 1.235 74.665 1.445 74.955 ;
      RECT 1.255 51.435 1.465 51.725 ;
      RECT 1.260 28.940 1.420 29.085 ;
      RECT 1.260 29.375 1.420 29.940 ;
      RECT 1.260 74.520 1.420 74.665 ;
      RECT 1.260 74.955 1.420 75.520 ;
      RECT 1.280 51.400 1.440 51.435 ;
      RECT 1.280 51.725 1.440 52.400 ;
      RECT 1.415 17.025 1.625 17.315 ;
      RECT 1.415 88.825 1.625 89.115 ;
      RECT 1.415 104.145 1.625 104.435 ;
      RECT 1.415 109.545 1.625 109.835 ;
      RECT 1.440 16.910 1.600 17.025 ;
      RECT 1.440 17.315 1.600 17.420 ;
      RECT 1.440 88.710 1.600 88.825 ;
      RECT 1.440 89.115 1.600 89.220 ;
      RECT 1.440 104.435 1.600 105.240 ;
      RECT 1.440 109.835 1.600 110.640 ;
      RECT 1.455 52.780 3.305 53.080 ;
      RECT 1.475 49.365 1.685 49.655 ;
      RECT 1.475 55.805 1.685 56.095 ;
      RECT 1.500 48.800 1.660 49.365 ;
      RECT 1.500 49.655 1.660 49.800 ;
      RECT 1.500 55.240 1.660 55.805 ;
      RECT 1.500 56.095 1.660 56.240 ;
      RECT 1.615 17.600 1.935 17.900 ;
      RECT 1.615 89.400 1.935 89.700 ;
      RECT 1.615 105.420 1.935 105.720 ;
      RECT 1.615 110.820 1.935 111.120 ;
      RECT 1.620 30.120 1.940 30.420 ;
      RECT 1.620 75.700 1.940 76.000 ;
      RECT 1.635 20.385 1.845 20.675 ;
      RECT 1.635 24.245 1.845 24.535 ;
      RECT 1.635 79.925 1.845 80.215 ;
      RECT 1.635 83.785 1.845 84.075 ;
      RECT 1.660 20.240 1.820 20.385 ;
      RECT 1.660 20.675 1.820 21.240 ;
      RECT 1.660 24.100 1.820 24.245 ;
      RECT 1.660 24.535 1.820 25.100 ;
      RECT 1.660 79.780 1.820 79.925 ;
      RECT 1.660 80.215 1.820 80.780 ;
      RECT 1.660 83.640 1.820 83.785 ;
      RECT 1.660 84.075 1.820 84.640 ;
      RECT 1.765 51.855 1.975 52.145 ;
      RECT 1.790 51.400 1.950 51.855 ;
      RECT 1.790 52.145 1.950 52.400 ;
      RECT 1.905 70.975 2.115 71.265 ;
      RECT 1.920 21.420 2.240 21.720 ;
      RECT 1.920 25.280 2.240 25.580 ;
      RECT 1.920 80.960 2.240 81.260 ;
      RECT 1.920 84.820 2.240 85.120 ;
      RECT 1.925 16.425 2.135 16.715 ;
      RECT 1.925 88.225 2.135 88.515 ;
      RECT 1.925 103.725 2.135 104.015 ;
      RECT 1.925 110.195 2.135 110.485 ;
      RECT 1.930 70.120 2.090 70.975 ;
      RECT 1.930 71.265 2.090 72.120 ;
      RECT 1.935 8.965 2.145 9.255 ;
      RECT 1.935 11.985 2.145 12.275 ;
      RECT 1.935 91.345 2.145 91.635 ;
      RECT 1.935 94.365 2.145 94.655 ;
      RECT 1.950 16.715 2.110 17.420 ;
      RECT 1.950 88.515 2.110 89.220 ;
      RECT 1.950 104.015 2.110 105.240 ;
      RECT 1.950 110.040 2.110 110.195 ;
      RECT 1.950 110.485 2.110 110.640 ;
      RECT 1.960 8.820 2.120 8.965 ;
      RECT 1.960 9.255 2.120 9.820 ;
      RECT 1.960 11.840 2.120 11.985 ;
      RECT 1.960 12.275 2.120 12.840 ;
      RECT 1.960 91.200 2.120 91.345 ;
      RECT 1.960 91.635 2.120 92.200 ;
      RECT 1.960 94.220 2.120 94.365 ;
      RECT 1.960 94.655 2.120 95.220 ;
      RECT 1.985 48.945 2.195 49.235 ;
      RECT 1.985 55.385 2.195 55.675 ;
      RECT 2.010 48.800 2.170 48.945 ;
      RECT 2.010 49.235 2.170 49.800 ;
      RECT 2.010 55.240 2.170 55.385 ;
      RECT 2.010 55.675 2.170 56.240 ;
      RECT 2.115 29.085 2.325 29.375 ;
      RECT 2.115 74.665 2.325 74.955 ;
      RECT 2.140 28.940 2.300 29.085 ;
      RECT 2.140 29.375 2.300 29.940 ;
      RECT 2.140 74.520 2.300 74.665 ;
      RECT 2.140 74.955 2.300 75.520 ;
      RECT 2.145 10.000 2.465 10.300 ;
      RECT 2.145 13.020 2.465 13.320 ;
      RECT 2.145 92.380 2.465 92.680 ;
      RECT 2.145 95.400 2.465 95.700 ;
      RECT 2.275 51.435 2.485 51.725 ;
      RECT 2.290 34.760 2.610 35.060 ;
      RECT 2.290 38.180 2.610 38.480 ;
      RECT 2.290 62.040 2.610 62.340 ;
      RECT 2.300 51.400 2.460 51.435 ;
      RECT 2.300 51.725 2.460 52.400 ;
      RECT 2.315 20.385 2.525 20.675 ;
      RECT 2.315 24.245 2.525 24.535 ;
      RECT 2.315 79.925 2.525 80.215 ;
      RECT 2.315 83.785 2.525 84.075 ;
      RECT 2.340 20.240 2.500 20.385 ;
      RECT 2.340 20.675 2.500 21.240 ;
      RECT 2.340 24.100 2.500 24.245 ;
      RECT 2.340 24.535 2.500 25.100 ;
      RECT 2.340 79.780 2.500 79.925 ;
      RECT 2.340 80.215 2.500 80.780 ;
      RECT 2.340 83.640 2.500 83.785 ;
      RECT 2.340 84.075 2.500 84.640 ;
      RECT 2.360 42.020 2.680 42.320 ;
      RECT 2.360 65.460 2.680 65.760 ;
      RECT 2.465 8.965 2.675 9.255 ;
      RECT 2.465 11.985 2.675 12.275 ;
      RECT 2.465 91.345 2.675 91.635 ;
      RECT 2.465 94.365 2.675 94.655 ;
      RECT 2.490 8.820 2.650 8.965 ;
      RECT 2.490 9.255 2.650 9.820 ;
      RECT 2.490 11.840 2.650 11.985 ;
      RECT 2.490 12.275 2.650 12.840 ;
      RECT 2.490 91.200 2.650 91.345 ;
      RECT 2.490 91.635 2.650 92.200 ;
      RECT 2.490 94.220 2.650 94.365 ;
      RECT 2.490 94.655 2.650 95.220 ;
      RECT 2.495 49.365 2.705 49.655 ;
      RECT 2.495 55.805 2.705 56.095 ;
      RECT 2.520 48.800 2.680 49.365 ;
      RECT 2.520 49.655 2.680 49.800 ;
      RECT 2.520 55.240 2.680 55.805 ;
      RECT 2.520 56.095 2.680 56.240 ;
      RECT 2.525 17.025 2.735 17.315 ;
      RECT 2.525 88.825 2.735 89.115 ;
      RECT 2.525 104.795 2.735 105.085 ;
      RECT 2.525 109.545 2.735 109.835 ;
      RECT 2.540 68.880 2.860 69.180 ;
      RECT 2.550 16.910 2.710 17.025 ;
      RECT 2.550 17.315 2.710 17.420 ;
      RECT 2.550 88.710 2.710 88.825 ;
      RECT 2.550 89.115 2.710 89.220 ;
      RECT 2.550 104.640 2.710 104.795 ;
      RECT 2.550 105.085 2.710 105.240 ;
      RECT 2.550 109.835 2.710 110.640 ;
      RECT 2.715 29.505 2.925 29.795 ;
      RECT 2.715 73.605 2.925 73.895 ;
      RECT 2.725 17.600 3.045 17.900 ;
      RECT 2.725 89.400 3.045 89.700 ;
      RECT 2.725 105.420 3.045 105.720 ;
      RECT 2.725 110.820 3.045 111.120 ;
      RECT 2.730 45.440 3.050 45.740 ;
      RECT 2.740 28.940 2.900 29.505 ;
      RECT 2.740 29.795 2.900 29.940 ;
      RECT 2.740 73.895 2.900 75.520 ;
      RECT 2.780 105.720 2.990 106.135 ;
      RECT 2.780 111.120 2.990 111.535 ;
      RECT 2.785 51.855 2.995 52.145 ;
      RECT 2.810 51.400 2.970 51.855 ;
      RECT 2.810 52.145 2.970 52.400 ;
      RECT 2.875 57.805 3.085 58.095 ;
      RECT 2.900 57.660 3.060 57.805 ;
      RECT 2.900 58.095 3.060 58.660 ;
      RECT 2.915 20.805 3.125 21.095 ;
      RECT 2.915 24.665 3.125 24.955 ;
      RECT 2.915 80.345 3.125 80.635 ;
      RECT 2.915 84.205 3.125 84.495 ;
      RECT 2.940 20.240 3.100 20.805 ;
      RECT 2.940 21.095 3.100 21.240 ;
      RECT 2.940 24.100 3.100 24.665 ;
      RECT 2.940 24.955 3.100 25.100 ;
      RECT 2.940 79.780 3.100 80.345 ;
      RECT 2.940 80.635 3.100 80.780 ;
      RECT 2.940 83.640 3.100 84.205 ;
      RECT 2.940 84.495 3.100 84.640 ;
      RECT 3.035 15.585 3.245 15.875 ;
      RECT 3.035 87.385 3.245 87.675 ;
      RECT 3.035 104.145 3.245 104.435 ;
      RECT 3.035 110.195 3.245 110.485 ;
      RECT 3.060 15.875 3.220 17.420 ;
      RECT 3.060 87.675 3.220 89.220 ;
      RECT 3.060 104.435 3.220 105.240 ;
      RECT 3.060 110.040 3.220 110.195 ;
      RECT 3.060 110.485 3.220 110.640 ;
      RECT 3.065 8.965 3.275 9.255 ;
      RECT 3.065 11.985 3.275 12.275 ;
      RECT 3.065 91.345 3.275 91.635 ;
      RECT 3.065 94.365 3.275 94.655 ;
      RECT 3.075 58.840 4.925 59.140 ;
      RECT 3.085 3.455 3.295 3.745 ;
      RECT 3.085 6.125 3.295 6.415 ;
      RECT 3.085 98.465 3.295 98.755 ;
      RECT 3.085 101.135 3.295 101.425 ;
      RECT 3.090 8.820 3.250 8.965 ;
      RECT 3.090 9.255 3.250 9.820 ;
      RECT 3.090 11.840 3.250 11.985 ;
      RECT 3.090 12.275 3.250 12.840 ;
      RECT 3.090 91.200 3.250 91.345 ;
      RECT 3.090 91.635 3.250 92.200 ;
      RECT 3.090 94.220 3.250 94.365 ;
      RECT 3.090 94.655 3.250 95.220 ;
      RECT 3.095 48.945 3.305 49.235 ;
      RECT 3.095 55.385 3.305 55.675 ;
      RECT 3.100 30.120 3.420 30.420 ;
      RECT 3.100 75.700 3.420 76.000 ;
      RECT 3.110 3.300 3.270 3.455 ;
      RECT 3.110 3.745 3.270 3.900 ;
      RECT 3.110 5.910 3.270 6.125 ;
      RECT 3.110 6.415 3.270 6.420 ;
      RECT 3.110 98.250 3.270 98.465 ;
      RECT 3.110 98.755 3.270 98.760 ;
      RECT 3.110 100.980 3.270 101.135 ;
      RECT 3.110 101.425 3.270 101.580 ;
      RECT 3.120 48.800 3.280 48.945 ;
      RECT 3.120 49.235 3.280 49.800 ;
      RECT 3.120 55.240 3.280 55.385 ;
      RECT 3.120 55.675 3.280 56.240 ;
      RECT 3.155 30.420 3.365 30.835 ;
      RECT 3.155 76.000 3.365 76.415 ;
      RECT 3.200 21.420 3.520 21.720 ;
      RECT 3.200 25.280 3.520 25.580 ;
      RECT 3.200 80.960 3.520 81.260 ;
      RECT 3.200 84.820 3.520 85.120 ;
      RECT 3.255 21.720 3.465 22.135 ;
      RECT 3.255 25.580 3.465 25.995 ;
      RECT 3.255 81.260 3.465 81.675 ;
      RECT 3.255 85.120 3.465 85.535 ;
      RECT 3.275 10.000 3.595 10.300 ;
      RECT 3.275 13.020 3.595 13.320 ;
      RECT 3.275 92.380 3.595 92.680 ;
      RECT 3.275 95.400 3.595 95.700 ;
      RECT 3.285 4.080 3.605 4.380 ;
      RECT 3.285 6.600 3.605 6.900 ;
      RECT 3.285 98.940 3.605 99.240 ;
      RECT 3.285 101.760 3.605 102.060 ;
      RECT 3.295 51.435 3.505 51.725 ;
      RECT 3.320 51.400 3.480 51.435 ;
      RECT 3.320 51.725 3.480 52.400 ;
      RECT 3.330 10.300 3.540 10.715 ;
      RECT 3.330 13.320 3.540 13.735 ;
      RECT 3.330 92.680 3.540 93.095 ;
      RECT 3.330 95.700 3.540 96.115 ;
      RECT 3.385 58.225 3.595 58.515 ;
      RECT 3.410 57.660 3.570 58.225 ;
      RECT 3.410 58.515 3.570 58.660 ;
      RECT 3.430 49.980 6.090 50.280 ;
      RECT 3.430 56.420 6.090 56.720 ;
      RECT 3.595 2.805 3.805 3.095 ;
      RECT 3.595 5.625 3.805 5.915 ;
      RECT 3.595 9.385 3.805 9.675 ;
      RECT 3.595 12.405 3.805 12.695 ;
      RECT 3.595 19.745 3.805 20.035 ;
      RECT 3.595 23.605 3.805 23.895 ;
      RECT 3.595 28.445 3.805 28.735 ;
      RECT 3.595 75.085 3.805 75.375 ;
      RECT 3.595 79.285 3.805 79.575 ;
      RECT 3.595 83.145 3.805 83.435 ;
      RECT 3.595 91.765 3.805 92.055 ;
      RECT 3.595 94.785 3.805 95.075 ;
      RECT 3.595 97.965 3.805 98.255 ;
      RECT 3.595 100.485 3.805 100.775 ;
      RECT 3.620 3.095 3.780 3.900 ;
      RECT 3.620 5.915 3.780 6.420 ;
      RECT 3.620 8.820 3.780 9.385 ;
      RECT 3.620 9.675 3.780 9.820 ;
      RECT 3.620 11.840 3.780 12.405 ;
      RECT 3.620 12.695 3.780 12.840 ;
      RECT 3.620 20.035 3.780 21.240 ;
      RECT 3.620 23.895 3.780 25.100 ;
      RECT 3.620 28.735 3.780 29.940 ;
      RECT 3.620 74.520 3.780 75.085 ;
      RECT 3.620 75.375 3.780 75.520 ;
      RECT 3.620 79.575 3.780 80.780 ;
      RECT 3.620 83.435 3.780 84.640 ;
      RECT 3.620 91.200 3.780 91.765 ;
      RECT 3.620 92.055 3.780 92.200 ;
      RECT 3.620 94.220 3.780 94.785 ;
      RECT 3.620 95.075 3.780 95.220 ;
      RECT 3.620 98.255 3.780 98.760 ;
      RECT 3.620 100.775 3.780 101.580 ;
      RECT 3.635 16.005 3.845 16.295 ;
      RECT 3.635 87.805 3.845 88.095 ;
      RECT 3.635 103.305 3.845 103.595 ;
      RECT 3.635 110.195 3.845 110.485 ;
      RECT 3.660 16.295 3.820 17.420 ;
      RECT 3.660 88.095 3.820 89.220 ;
      RECT 3.660 103.595 3.820 105.240 ;
      RECT 3.660 110.040 3.820 110.195 ;
      RECT 3.660 110.485 3.820 110.640 ;
      RECT 3.835 17.600 4.155 17.900 ;
      RECT 3.835 89.400 4.155 89.700 ;
      RECT 3.835 105.420 4.155 105.720 ;
      RECT 3.835 110.820 4.155 111.120 ;
      RECT 3.840 72.300 4.160 72.600 ;
      RECT 3.875 48.945 4.085 49.235 ;
      RECT 3.875 55.385 4.085 55.675 ;
      RECT 3.890 105.720 4.100 106.555 ;
      RECT 3.890 111.120 4.100 111.955 ;
      RECT 3.895 51.435 4.105 51.725 ;
      RECT 3.895 57.805 4.105 58.095 ;
      RECT 3.900 48.800 4.060 48.945 ;
      RECT 3.900 49.235 4.060 49.800 ;
      RECT 3.900 55.240 4.060 55.385 ;
      RECT 3.900 55.675 4.060 56.240 ;
      RECT 3.920 51.400 4.080 51.435 ;
      RECT 3.920 51.725 4.080 52.400 ;
      RECT 3.920 57.660 4.080 57.805 ;
      RECT 3.920 58.095 4.080 58.660 ;
      RECT 4.095 52.780 5.435 53.080 ;
      RECT 4.145 16.425 4.355 16.715 ;
      RECT 4.145 88.225 4.355 88.515 ;
      RECT 4.145 103.725 4.355 104.015 ;
      RECT 4.145 109.125 4.355 109.415 ;
      RECT 4.170 16.715 4.330 17.420 ;
      RECT 4.170 88.515 4.330 89.220 ;
      RECT 4.170 104.015 4.330 105.240 ;
      RECT 4.170 109.415 4.330 110.640 ;
      RECT 4.195 2.385 4.405 2.675 ;
      RECT 4.195 5.205 4.405 5.495 ;
      RECT 4.195 8.325 4.405 8.615 ;
      RECT 4.195 11.345 4.405 11.635 ;
      RECT 4.195 19.325 4.405 19.615 ;
      RECT 4.195 23.185 4.405 23.475 ;
      RECT 4.195 28.025 4.405 28.315 ;
      RECT 4.195 74.025 4.405 74.315 ;
      RECT 4.195 78.865 4.405 79.155 ;
      RECT 4.195 82.725 4.405 83.015 ;
      RECT 4.195 90.705 4.405 90.995 ;
      RECT 4.195 93.725 4.405 94.015 ;
      RECT 4.195 97.545 4.405 97.835 ;
      RECT 4.195 100.065 4.405 100.355 ;
      RECT 4.220 2.675 4.380 3.900 ;
      RECT 4.220 5.495 4.380 6.420 ;
      RECT 4.220 8.615 4.380 9.820 ;
      RECT 4.220 11.635 4.380 12.840 ;
      RECT 4.220 19.615 4.380 21.240 ;
      RECT 4.220 23.475 4.380 25.100 ;
      RECT 4.220 28.315 4.380 29.940 ;
      RECT 4.220 74.315 4.380 75.520 ;
      RECT 4.220 79.155 4.380 80.780 ;
      RECT 4.220 83.015 4.380 84.640 ;
      RECT 4.220 90.995 4.380 92.200 ;
      RECT 4.220 94.015 4.380 95.220 ;
      RECT 4.220 97.835 4.380 98.760 ;
      RECT 4.220 100.355 4.380 101.580 ;
      RECT 4.335 33.015 4.545 33.305 ;
      RECT 4.335 36.435 4.545 36.725 ;
      RECT 4.335 60.295 4.545 60.585 ;
      RECT 4.360 32.580 4.520 33.015 ;
      RECT 4.360 33.305 4.520 34.580 ;
      RECT 4.360 36.000 4.520 36.435 ;
      RECT 4.360 36.725 4.520 38.000 ;
      RECT 4.360 59.860 4.520 60.295 ;
      RECT 4.360 60.585 4.520 61.860 ;
      RECT 4.395 4.080 4.715 4.380 ;
      RECT 4.395 6.600 4.715 6.900 ;
      RECT 4.395 98.940 4.715 99.240 ;
      RECT 4.395 101.760 4.715 102.060 ;
      RECT 4.405 10.000 4.725 10.300 ;
      RECT 4.405 13.020 4.725 13.320 ;
      RECT 4.405 40.905 4.615 41.195 ;
      RECT 4.405 52.275 4.615 52.565 ;
      RECT 4.405 58.225 4.615 58.515 ;
      RECT 4.405 63.715 4.615 64.005 ;
      RECT 4.405 92.380 4.725 92.680 ;
      RECT 4.405 95.400 4.725 95.700 ;
      RECT 4.430 39.840 4.590 40.905 ;
      RECT 4.430 41.195 4.590 41.840 ;
      RECT 4.430 51.400 4.590 52.275 ;
      RECT 4.430 57.660 4.590 58.225 ;
      RECT 4.430 58.515 4.590 58.660 ;
      RECT 4.430 63.280 4.590 63.715 ;
      RECT 4.430 64.005 4.590 65.280 ;
      RECT 4.450 4.380 4.660 4.795 ;
      RECT 4.450 6.900 4.660 7.315 ;
      RECT 4.450 99.240 4.660 99.655 ;
      RECT 4.450 102.060 4.660 102.475 ;
      RECT 4.460 10.300 4.670 11.135 ;
      RECT 4.460 13.320 4.670 14.155 ;
      RECT 4.460 92.680 4.670 93.515 ;
      RECT 4.460 95.700 4.670 96.535 ;
      RECT 4.480 21.420 4.800 21.720 ;
      RECT 4.480 25.280 4.800 25.580 ;
      RECT 4.480 80.960 4.800 81.260 ;
      RECT 4.480 84.820 4.800 85.120 ;
      RECT 4.535 21.720 4.745 22.555 ;
      RECT 4.535 25.580 4.745 26.415 ;
      RECT 4.535 81.260 4.745 82.095 ;
      RECT 4.535 85.120 4.745 85.955 ;
      RECT 4.580 30.120 4.900 30.420 ;
      RECT 4.580 75.700 4.900 76.000 ;
      RECT 4.585 67.135 4.795 67.425 ;
      RECT 4.610 66.700 4.770 67.135 ;
      RECT 4.610 67.425 4.770 68.700 ;
      RECT 4.635 30.420 4.845 31.255 ;
      RECT 4.635 76.000 4.845 76.835 ;
      RECT 4.655 48.945 4.865 49.235 ;
      RECT 4.655 50.280 4.865 50.695 ;
      RECT 4.655 55.385 4.865 55.675 ;
      RECT 4.655 56.720 4.865 57.135 ;
      RECT 4.660 53.080 4.870 53.495 ;
      RECT 4.680 48.800 4.840 48.945 ;
      RECT 4.680 49.235 4.840 49.800 ;
      RECT 4.680 55.240 4.840 55.385 ;
      RECT 4.680 55.675 4.840 56.240 ;
      RECT 4.705 3.455 4.915 3.745 ;
      RECT 4.705 6.125 4.915 6.415 ;
      RECT 4.705 98.465 4.915 98.755 ;
      RECT 4.705 101.135 4.915 101.425 ;
      RECT 4.725 8.965 4.935 9.255 ;
      RECT 4.725 11.985 4.935 12.275 ;
      RECT 4.725 91.345 4.935 91.635 ;
      RECT 4.725 94.365 4.935 94.655 ;
      RECT 4.730 3.300 4.890 3.455 ;
      RECT 4.730 3.745 4.890 3.900 ;
      RECT 4.730 5.910 4.890 6.125 ;
      RECT 4.730 6.415 4.890 6.420 ;
      RECT 4.730 98.250 4.890 98.465 ;
      RECT 4.730 98.755 4.890 98.760 ;
      RECT 4.730 100.980 4.890 101.135 ;
      RECT 4.730 101.425 4.890 101.580 ;
      RECT 4.745 15.165 4.955 15.455 ;
      RECT 4.745 86.965 4.955 87.255 ;
      RECT 4.745 104.795 4.955 105.085 ;
      RECT 4.745 110.195 4.955 110.485 ;
      RECT 4.750 8.820 4.910 8.965 ;
      RECT 4.750 9.255 4.910 9.820 ;
      RECT 4.750 11.840 4.910 11.985 ;
      RECT 4.750 12.275 4.910 12.840 ;
      RECT 4.750 91.200 4.910 91.345 ;
      RECT 4.750 91.635 4.910 92.200 ;
      RECT 4.750 94.220 4.910 94.365 ;
      RECT 4.750 94.655 4.910 95.220 ;
      RECT 4.770 15.455 4.930 17.420 ;
      RECT 4.770 87.255 4.930 89.220 ;
      RECT 4.770 104.640 4.930 104.795 ;
      RECT 4.770 105.085 4.930 105.240 ;
      RECT 4.770 110.040 4.930 110.195 ;
      RECT 4.770 110.485 4.930 110.640 ;
      RECT 4.775 43.695 4.985 43.985 ;
      RECT 4.800 43.260 4.960 43.695 ;
      RECT 4.800 43.985 4.960 45.260 ;
      RECT 4.875 18.905 5.085 19.195 ;
      RECT 4.875 22.765 5.085 23.055 ;
      RECT 4.875 78.445 5.085 78.735 ;
      RECT 4.875 82.305 5.085 82.595 ;
      RECT 4.900 19.195 5.060 21.240 ;
      RECT 4.900 23.055 5.060 25.100 ;
      RECT 4.900 78.735 5.060 80.780 ;
      RECT 4.900 82.595 5.060 84.640 ;
      RECT 4.915 51.435 5.125 51.725 ;
      RECT 4.915 57.805 5.125 58.095 ;
      RECT 4.935 33.435 5.145 33.725 ;
      RECT 4.935 36.855 5.145 37.145 ;
      RECT 4.935 60.715 5.145 61.005 ;
      RECT 4.940 51.400 5.100 51.435 ;
      RECT 4.940 51.725 5.100 52.400 ;
      RECT 4.940 57.660 5.100 57.805 ;
      RECT 4.940 58.095 5.100 58.660 ;
      RECT 4.945 17.600 5.265 17.900 ;
      RECT 4.945 89.400 5.265 89.700 ;
      RECT 4.945 105.420 5.265 105.720 ;
      RECT 4.945 110.820 5.265 111.120 ;
      RECT 4.960 32.580 5.120 33.435 ;
      RECT 4.960 36.000 5.120 36.855 ;
      RECT 4.960 59.860 5.120 60.715 ;
      RECT 5.000 105.720 5.210 106.975 ;
      RECT 5.000 111.120 5.210 112.375 ;
      RECT 5.005 40.485 5.215 40.775 ;
      RECT 5.005 64.135 5.215 64.425 ;
      RECT 5.030 39.840 5.190 40.485 ;
      RECT 5.030 63.280 5.190 64.135 ;
      RECT 5.075 29.505 5.285 29.795 ;
      RECT 5.075 73.605 5.285 73.895 ;
      RECT 5.100 28.940 5.260 29.505 ;
      RECT 5.100 29.795 5.260 29.940 ;
      RECT 5.100 73.895 5.260 75.520 ;
      RECT 5.185 67.135 5.395 67.425 ;
      RECT 5.210 66.700 5.370 67.135 ;
      RECT 5.210 67.425 5.370 67.700 ;
      RECT 5.255 17.025 5.465 17.315 ;
      RECT 5.255 88.825 5.465 89.115 ;
      RECT 5.255 103.305 5.465 103.595 ;
      RECT 5.255 109.125 5.465 109.415 ;
      RECT 5.280 16.910 5.440 17.025 ;
      RECT 5.280 17.315 5.440 17.420 ;
      RECT 5.280 88.710 5.440 88.825 ;
      RECT 5.280 89.115 5.440 89.220 ;
      RECT 5.280 103.595 5.440 105.240 ;
      RECT 5.280 109.415 5.440 110.640 ;
      RECT 5.320 34.760 5.640 35.060 ;
      RECT 5.320 38.180 5.640 38.480 ;
      RECT 5.320 62.040 5.640 62.340 ;
      RECT 5.325 8.965 5.535 9.255 ;
      RECT 5.325 11.985 5.535 12.275 ;
      RECT 5.325 91.345 5.535 91.635 ;
      RECT 5.325 94.365 5.535 94.655 ;
      RECT 5.350 8.820 5.510 8.965 ;
      RECT 5.350 9.255 5.510 9.820 ;
      RECT 5.350 11.840 5.510 11.985 ;
      RECT 5.350 12.275 5.510 12.840 ;
      RECT 5.350 91.200 5.510 91.345 ;
      RECT 5.350 91.635 5.510 92.200 ;
      RECT 5.350 94.220 5.510 94.365 ;
      RECT 5.350 94.655 5.510 95.220 ;
      RECT 5.375 38.480 5.585 38.895 ;
      RECT 5.375 43.695 5.585 43.985 ;
      RECT 5.385 68.880 5.705 69.180 ;
      RECT 5.390 42.020 5.710 42.320 ;
      RECT 5.390 65.460 5.710 65.760 ;
      RECT 5.400 43.260 5.560 43.695 ;
      RECT 5.400 43.985 5.560 44.260 ;
      RECT 5.425 52.275 5.635 52.565 ;
      RECT 5.435 48.945 5.645 49.235 ;
      RECT 5.435 55.385 5.645 55.675 ;
      RECT 5.440 69.180 5.650 69.595 ;
      RECT 5.445 42.320 5.655 42.735 ;
      RECT 5.445 65.760 5.655 66.175 ;
      RECT 5.450 51.400 5.610 52.275 ;
      RECT 5.460 48.800 5.620 48.945 ;
      RECT 5.460 49.235 5.620 49.800 ;
      RECT 5.460 55.240 5.620 55.385 ;
      RECT 5.460 55.675 5.620 56.240 ;
      RECT 5.475 20.385 5.685 20.675 ;
      RECT 5.475 24.245 5.685 24.535 ;
      RECT 5.475 79.925 5.685 80.215 ;
      RECT 5.475 83.785 5.685 84.075 ;
      RECT 5.500 20.240 5.660 20.385 ;
      RECT 5.500 20.675 5.660 21.240 ;
      RECT 5.500 24.100 5.660 24.245 ;
      RECT 5.500 24.535 5.660 25.100 ;
      RECT 5.500 79.780 5.660 79.925 ;
      RECT 5.500 80.215 5.660 80.780 ;
      RECT 5.500 83.640 5.660 83.785 ;
      RECT 5.500 84.075 5.660 84.640 ;
      RECT 5.535 10.000 5.855 10.300 ;
      RECT 5.535 13.020 5.855 13.320 ;
      RECT 5.535 92.380 5.855 92.680 ;
      RECT 5.535 95.400 5.855 95.700 ;
      RECT 5.575 45.440 5.895 45.740 ;
      RECT 5.630 45.740 5.840 46.155 ;
      RECT 5.675 29.085 5.885 29.375 ;
      RECT 5.675 74.665 5.885 74.955 ;
      RECT 5.695 67.975 5.905 68.265 ;
      RECT 5.700 28.940 5.860 29.085 ;
      RECT 5.700 29.375 5.860 29.940 ;
      RECT 5.700 74.520 5.860 74.665 ;
      RECT 5.700 74.955 5.860 75.520 ;
      RECT 5.720 66.700 5.880 67.975 ;
      RECT 5.760 21.420 6.080 21.720 ;
      RECT 5.760 25.280 6.080 25.580 ;
      RECT 5.760 80.960 6.080 81.260 ;
      RECT 5.760 84.820 6.080 85.120 ;
      RECT 5.815 33.435 6.025 33.725 ;
      RECT 5.815 36.855 6.025 37.145 ;
      RECT 5.815 60.715 6.025 61.005 ;
      RECT 5.840 32.580 6.000 33.435 ;
      RECT 5.840 36.000 6.000 36.855 ;
      RECT 5.840 59.860 6.000 60.715 ;
      RECT 5.855 8.965 6.065 9.255 ;
      RECT 5.855 11.985 6.065 12.275 ;
      RECT 5.855 16.005 6.065 16.295 ;
      RECT 5.855 87.805 6.065 88.095 ;
      RECT 5.855 91.345 6.065 91.635 ;
      RECT 5.855 94.365 6.065 94.655 ;
      RECT 5.855 104.795 6.065 105.085 ;
      RECT 5.855 109.545 6.065 109.835 ;
      RECT 5.880 8.820 6.040 8.965 ;
      RECT 5.880 9.255 6.040 9.820 ;
      RECT 5.880 11.840 6.040 11.985 ;
      RECT 5.880 12.275 6.040 12.840 ;
      RECT 5.880 16.295 6.040 17.420 ;
      RECT 5.880 88.095 6.040 89.220 ;
      RECT 5.880 91.200 6.040 91.345 ;
      RECT 5.880 91.635 6.040 92.200 ;
      RECT 5.880 94.220 6.040 94.365 ;
      RECT 5.880 94.655 6.040 95.220 ;
      RECT 5.880 104.575 6.040 104.795 ;
      RECT 5.880 109.835 6.040 110.640 ;
      RECT 5.885 40.485 6.095 40.775 ;
      RECT 5.885 44.115 6.095 44.405 ;
      RECT 5.885 64.135 6.095 64.425 ;
      RECT 5.885 70.975 6.095 71.265 ;
      RECT 5.910 39.840 6.070 40.485 ;
      RECT 5.910 43.260 6.070 44.115 ;
      RECT 5.910 63.280 6.070 64.135 ;
      RECT 5.910 70.120 6.070 70.975 ;
      RECT 5.910 71.265 6.070 72.120 ;
      RECT 6.025 51.435 6.235 51.725 ;
      RECT 6.050 51.400 6.210 51.435 ;
      RECT 6.050 51.725 6.210 52.600 ;
      RECT 6.055 17.600 6.375 17.900 ;
      RECT 6.055 89.400 6.375 89.700 ;
      RECT 6.055 105.420 6.375 105.720 ;
      RECT 6.055 110.820 6.375 111.120 ;
      RECT 6.060 30.120 6.380 30.420 ;
      RECT 6.060 75.700 6.380 76.000 ;
      RECT 6.110 105.720 6.320 107.395 ;
      RECT 6.110 111.120 6.320 112.795 ;
      RECT 6.155 20.385 6.365 20.675 ;
      RECT 6.155 24.245 6.365 24.535 ;
      RECT 6.155 79.925 6.365 80.215 ;
      RECT 6.155 83.785 6.365 84.075 ;
      RECT 6.180 20.240 6.340 20.385 ;
      RECT 6.180 20.675 6.340 21.240 ;
      RECT 6.180 24.100 6.340 24.245 ;
      RECT 6.180 24.535 6.340 25.100 ;
      RECT 6.180 79.780 6.340 79.925 ;
      RECT 6.180 80.215 6.340 80.780 ;
      RECT 6.180 83.640 6.340 83.785 ;
      RECT 6.180 84.075 6.340 84.640 ;
      RECT 6.215 48.945 6.425 49.235 ;
      RECT 6.215 55.385 6.425 55.675 ;
      RECT 6.225 52.780 6.545 53.080 ;
      RECT 6.240 48.800 6.400 48.945 ;
      RECT 6.240 49.235 6.400 49.800 ;
      RECT 6.240 55.240 6.400 55.385 ;
      RECT 6.240 55.675 6.400 56.240 ;
      RECT 6.280 53.080 6.490 53.915 ;
      RECT 6.295 67.555 6.505 67.845 ;
      RECT 6.320 66.700 6.480 67.555 ;
      RECT 6.365 17.025 6.575 17.315 ;
      RECT 6.365 88.825 6.575 89.115 ;
      RECT 6.365 102.885 6.575 103.175 ;
      RECT 6.365 108.705 6.575 108.995 ;
      RECT 6.390 16.910 6.550 17.025 ;
      RECT 6.390 17.315 6.550 17.420 ;
      RECT 6.390 88.710 6.550 88.825 ;
      RECT 6.390 89.115 6.550 89.220 ;
      RECT 6.390 103.175 6.550 104.940 ;
      RECT 6.390 108.995 6.550 110.640 ;
      RECT 6.415 33.015 6.625 33.305 ;
      RECT 6.415 36.435 6.625 36.725 ;
      RECT 6.415 60.295 6.625 60.585 ;
      RECT 6.440 32.580 6.600 33.015 ;
      RECT 6.440 33.305 6.600 33.580 ;
      RECT 6.440 36.000 6.600 36.435 ;
      RECT 6.440 36.725 6.600 37.000 ;
      RECT 6.440 59.860 6.600 60.295 ;
      RECT 6.440 60.585 6.600 60.860 ;
      RECT 6.485 40.485 6.695 40.775 ;
      RECT 6.485 43.695 6.695 43.985 ;
      RECT 6.485 64.555 6.695 64.845 ;
      RECT 6.510 39.840 6.670 40.485 ;
      RECT 6.510 43.260 6.670 43.695 ;
      RECT 6.510 63.280 6.670 64.555 ;
      RECT 6.535 50.905 6.745 51.195 ;
      RECT 6.555 29.085 6.765 29.375 ;
      RECT 6.555 74.665 6.765 74.955 ;
      RECT 6.560 51.195 6.720 52.600 ;
      RECT 6.580 28.940 6.740 29.085 ;
      RECT 6.580 29.375 6.740 29.940 ;
      RECT 6.580 74.520 6.740 74.665 ;
      RECT 6.580 74.955 6.740 75.520 ;
      RECT 6.615 34.760 7.445 35.060 ;
      RECT 6.615 38.180 7.445 38.480 ;
      RECT 6.615 62.040 7.445 62.340 ;
      RECT 6.680 68.880 7.000 69.180 ;
      RECT 6.685 45.440 7.005 45.740 ;
      RECT 6.740 45.740 6.950 46.575 ;
      RECT 6.815 48.305 7.025 48.595 ;
      RECT 6.815 54.745 7.025 55.035 ;
      RECT 6.840 48.595 7.000 49.300 ;
      RECT 6.840 55.035 7.000 55.740 ;
      RECT 6.870 42.020 7.190 42.320 ;
      RECT 6.870 65.460 7.190 65.760 ;
      RECT 6.925 33.855 7.135 34.145 ;
      RECT 6.925 35.060 7.135 35.475 ;
      RECT 6.925 37.275 7.135 37.565 ;
      RECT 6.925 38.480 7.135 39.315 ;
      RECT 6.925 61.135 7.135 61.425 ;
      RECT 6.925 62.340 7.135 62.755 ;
      RECT 6.925 65.760 7.135 66.175 ;
      RECT 6.950 32.580 7.110 33.855 ;
      RECT 6.950 36.000 7.110 37.275 ;
      RECT 6.950 59.860 7.110 61.135 ;
      RECT 6.995 44.535 7.205 44.825 ;
      RECT 7.015 49.980 7.335 50.280 ;
      RECT 7.015 56.420 7.335 56.720 ;
      RECT 7.020 43.260 7.180 44.535 ;
      RECT 7.175 67.555 7.385 67.845 ;
      RECT 7.200 66.700 7.360 67.555 ;
      RECT 7.325 47.885 7.535 48.175 ;
      RECT 7.325 54.325 7.535 54.615 ;
      RECT 7.350 48.175 7.510 49.300 ;
      RECT 7.350 54.615 7.510 55.740 ;
      RECT 7.365 40.485 7.575 40.775 ;
      RECT 7.365 64.555 7.575 64.845 ;
      RECT 7.380 8.020 7.680 14.460 ;
      RECT 7.380 18.600 7.680 26.720 ;
      RECT 7.380 27.720 7.680 31.560 ;
      RECT 7.380 73.300 7.680 77.140 ;
      RECT 7.380 78.140 7.680 86.260 ;
      RECT 7.380 90.400 7.680 96.840 ;
      RECT 7.390 39.840 7.550 40.485 ;
      RECT 7.390 63.280 7.550 64.555 ;
      RECT 7.435 33.015 7.645 33.305 ;
      RECT 7.435 36.435 7.645 36.725 ;
      RECT 7.435 60.295 7.645 60.585 ;
      RECT 7.460 32.580 7.620 33.015 ;
      RECT 7.460 33.305 7.620 33.580 ;
      RECT 7.460 36.000 7.620 36.435 ;
      RECT 7.460 36.725 7.620 37.000 ;
      RECT 7.460 59.860 7.620 60.295 ;
      RECT 7.460 60.585 7.620 60.860 ;
    LAYER Metal2 ;
      RECT 0.175 2.850 3.845 3.050 ;
      RECT 0.175 5.670 3.845 5.870 ;
      RECT 0.175 15.630 3.285 15.830 ;
      RECT 0.175 20.850 3.165 21.050 ;
      RECT 0.175 22.810 5.125 23.010 ;
      RECT 0.175 28.490 3.845 28.690 ;
      RECT 0.175 31.010 4.885 31.210 ;
      RECT 0.175 34.810 5.625 35.010 ;
      RECT 0.175 38.230 2.595 38.430 ;
      RECT 0.175 42.070 7.175 42.270 ;
      RECT 0.175 45.490 3.035 45.690 ;
      RECT 0.175 48.990 6.465 49.190 ;
      RECT 0.175 54.370 7.575 54.570 ;
      RECT 0.175 58.890 4.145 59.090 ;
      RECT 0.175 61.180 7.175 61.380 ;
      RECT 0.175 69.350 5.690 69.550 ;
      RECT 0.175 73.650 5.325 73.850 ;
      RECT 0.175 75.130 3.845 75.330 ;
      RECT 0.175 80.390 3.165 80.590 ;
      RECT 0.175 82.350 5.125 82.550 ;
      RECT 0.175 87.430 3.285 87.630 ;
      RECT 0.175 105.470 1.920 105.670 ;
      RECT 0.175 110.870 1.920 111.070 ;
      RECT 0.315 33.060 7.685 33.260 ;
      RECT 0.315 36.480 7.685 36.680 ;
      RECT 0.315 60.340 7.685 60.540 ;
      RECT 0.385 40.950 7.405 41.150 ;
      RECT 0.385 63.760 7.405 63.960 ;
      RECT 0.415 49.410 2.745 49.610 ;
      RECT 0.415 55.850 2.745 56.050 ;
      RECT 0.455 47.330 7.405 47.530 ;
      RECT 0.455 108.150 6.745 108.350 ;
      RECT 0.565 67.180 7.405 67.380 ;
      RECT 0.595 6.170 4.955 6.370 ;
      RECT 0.595 7.770 7.065 7.970 ;
      RECT 0.595 9.010 6.105 9.210 ;
      RECT 0.595 10.050 5.840 10.250 ;
      RECT 0.595 12.030 6.105 12.230 ;
      RECT 0.595 13.070 5.840 13.270 ;
      RECT 0.595 17.070 6.615 17.270 ;
      RECT 0.595 48.350 7.405 48.550 ;
      RECT 0.595 51.480 6.275 51.680 ;
      RECT 0.595 54.790 7.405 54.990 ;
      RECT 0.595 57.850 5.165 58.050 ;
      RECT 0.595 88.870 6.615 89.070 ;
      RECT 0.595 90.150 7.065 90.350 ;
      RECT 0.595 91.390 6.105 91.590 ;
      RECT 0.595 92.430 5.840 92.630 ;
      RECT 0.595 94.410 6.105 94.610 ;
      RECT 0.595 95.450 5.840 95.650 ;
      RECT 0.595 98.510 4.955 98.710 ;
      RECT 0.595 109.590 6.105 109.790 ;
      RECT 0.755 43.740 7.405 43.940 ;
      RECT 0.775 18.350 7.405 18.550 ;
      RECT 0.775 27.470 7.405 27.670 ;
      RECT 0.775 73.050 7.405 73.250 ;
      RECT 0.775 77.890 7.405 78.090 ;
      RECT 0.925 55.430 6.465 55.630 ;
      RECT 1.015 30.590 3.405 30.790 ;
      RECT 1.015 38.650 5.625 38.850 ;
      RECT 1.015 42.490 5.695 42.690 ;
      RECT 1.195 29.130 7.405 29.330 ;
      RECT 1.195 74.710 7.405 74.910 ;
      RECT 1.375 104.190 3.285 104.390 ;
      RECT 1.435 50.030 7.320 50.230 ;
      RECT 1.435 56.470 7.320 56.670 ;
      RECT 1.595 20.430 7.405 20.630 ;
      RECT 1.595 24.290 7.405 24.490 ;
      RECT 1.595 79.970 7.405 80.170 ;
      RECT 1.595 83.830 7.405 84.030 ;
      RECT 1.630 17.650 6.360 17.850 ;
      RECT 1.630 89.450 6.360 89.650 ;
      RECT 1.635 30.170 7.405 30.370 ;
      RECT 1.635 75.750 7.405 75.950 ;
      RECT 1.725 51.900 4.465 52.100 ;
      RECT 1.855 102.930 6.615 103.130 ;
      RECT 1.855 108.750 6.615 108.950 ;
      RECT 1.865 71.020 7.405 71.220 ;
      RECT 1.885 16.470 4.395 16.670 ;
      RECT 1.885 88.270 4.395 88.470 ;
      RECT 1.885 103.770 4.465 103.970 ;
      RECT 1.885 110.240 4.995 110.440 ;
      RECT 1.935 21.470 7.405 21.670 ;
      RECT 1.935 25.330 7.405 25.530 ;
      RECT 1.935 81.010 7.405 81.210 ;
      RECT 1.935 84.870 7.405 85.070 ;
      RECT 2.235 52.830 7.825 53.030 ;
      RECT 2.305 62.090 5.625 62.290 ;
      RECT 2.375 65.510 4.465 65.710 ;
      RECT 2.485 104.840 6.105 105.040 ;
      RECT 2.555 68.930 6.985 69.130 ;
      RECT 2.675 29.550 7.825 29.750 ;
      RECT 2.690 76.170 3.410 76.370 ;
      RECT 2.695 65.930 7.175 66.130 ;
      RECT 2.740 105.890 4.885 106.090 ;
      RECT 2.740 111.290 4.885 111.490 ;
      RECT 2.875 24.710 7.825 24.910 ;
      RECT 2.875 84.250 7.825 84.450 ;
      RECT 3.045 3.500 7.405 3.700 ;
      RECT 3.045 101.180 4.955 101.380 ;
      RECT 3.160 25.750 3.880 25.950 ;
      RECT 3.160 85.290 3.880 85.490 ;
      RECT 3.195 13.490 3.920 13.690 ;
      RECT 3.195 95.870 3.920 96.070 ;
      RECT 3.215 21.890 4.465 22.090 ;
      RECT 3.215 81.430 4.465 81.630 ;
      RECT 3.290 10.470 4.465 10.670 ;
      RECT 3.290 92.850 4.465 93.050 ;
      RECT 3.300 4.130 4.465 4.330 ;
      RECT 3.300 6.650 4.465 6.850 ;
      RECT 3.300 98.990 4.465 99.190 ;
      RECT 3.300 101.810 4.465 102.010 ;
      RECT 3.330 9.430 4.050 9.630 ;
      RECT 3.330 19.790 4.050 19.990 ;
      RECT 3.330 79.330 4.050 79.530 ;
      RECT 3.330 91.810 4.050 92.010 ;
      RECT 3.345 58.270 4.655 58.470 ;
      RECT 3.535 4.550 4.700 4.750 ;
      RECT 3.535 7.070 4.700 7.270 ;
      RECT 3.535 10.890 4.710 11.090 ;
      RECT 3.535 11.390 4.445 11.590 ;
      RECT 3.535 22.310 4.785 22.510 ;
      RECT 3.535 23.230 4.445 23.430 ;
      RECT 3.535 39.070 7.175 39.270 ;
      RECT 3.535 53.250 4.910 53.450 ;
      RECT 3.535 60.760 6.065 60.960 ;
      RECT 3.535 64.180 6.135 64.380 ;
      RECT 3.535 68.020 5.945 68.220 ;
      RECT 3.535 81.850 4.785 82.050 ;
      RECT 3.535 82.770 4.445 82.970 ;
      RECT 3.535 93.270 4.710 93.470 ;
      RECT 3.535 93.770 4.445 93.970 ;
      RECT 3.535 99.410 4.700 99.610 ;
      RECT 3.535 102.230 4.700 102.430 ;
      RECT 3.555 12.450 4.465 12.650 ;
      RECT 3.555 23.650 4.465 23.850 ;
      RECT 3.555 83.190 4.465 83.390 ;
      RECT 3.555 94.830 4.465 95.030 ;
      RECT 3.555 98.010 7.405 98.210 ;
      RECT 3.555 100.530 7.405 100.730 ;
      RECT 3.595 16.050 6.105 16.250 ;
      RECT 3.595 87.850 6.105 88.050 ;
      RECT 3.595 103.350 5.505 103.550 ;
      RECT 3.800 72.350 4.520 72.550 ;
      RECT 3.850 106.310 7.825 106.510 ;
      RECT 3.850 111.710 7.825 111.910 ;
      RECT 3.950 8.370 4.670 8.570 ;
      RECT 3.950 19.370 4.670 19.570 ;
      RECT 3.950 78.910 4.670 79.110 ;
      RECT 3.950 90.750 4.670 90.950 ;
      RECT 4.080 13.910 4.805 14.110 ;
      RECT 4.080 96.290 4.805 96.490 ;
      RECT 4.105 109.170 5.505 109.370 ;
      RECT 4.120 26.170 4.840 26.370 ;
      RECT 4.120 85.710 4.840 85.910 ;
      RECT 4.155 2.430 7.825 2.630 ;
      RECT 4.155 5.250 7.825 5.450 ;
      RECT 4.155 28.070 7.825 28.270 ;
      RECT 4.155 74.070 7.825 74.270 ;
      RECT 4.155 97.590 4.885 97.790 ;
      RECT 4.155 100.110 4.885 100.310 ;
      RECT 4.170 76.590 4.890 76.790 ;
      RECT 4.175 33.480 6.065 33.680 ;
      RECT 4.175 36.900 6.065 37.100 ;
      RECT 4.175 44.160 6.135 44.360 ;
      RECT 4.175 107.150 6.360 107.350 ;
      RECT 4.175 112.550 6.360 112.750 ;
      RECT 4.365 52.320 7.405 52.520 ;
      RECT 4.595 35.230 7.175 35.430 ;
      RECT 4.595 40.530 7.615 40.730 ;
      RECT 4.595 44.580 7.245 44.780 ;
      RECT 4.595 50.950 6.785 51.150 ;
      RECT 4.595 62.510 7.175 62.710 ;
      RECT 4.595 64.600 7.615 64.800 ;
      RECT 4.595 67.600 7.425 67.800 ;
      RECT 4.615 50.450 7.405 50.650 ;
      RECT 4.615 56.890 7.405 57.090 ;
      RECT 4.705 15.210 7.825 15.410 ;
      RECT 4.705 87.010 7.825 87.210 ;
      RECT 4.835 18.950 7.825 19.150 ;
      RECT 4.835 78.490 7.825 78.690 ;
      RECT 4.960 106.730 7.405 106.930 ;
      RECT 4.960 112.130 7.405 112.330 ;
      RECT 5.590 45.910 7.825 46.110 ;
      RECT 6.240 53.670 7.405 53.870 ;
      RECT 6.690 46.330 7.415 46.530 ;
      RECT 6.785 37.320 7.505 37.520 ;
      RECT 6.885 33.900 7.825 34.100 ;
      RECT 7.195 47.930 7.915 48.130 ;
    LAYER Metal3 ;
      RECT 0.220 2.590 0.420 3.310 ;
      RECT 0.220 5.410 0.420 6.130 ;
      RECT 0.220 15.585 0.420 28.735 ;
      RECT 0.220 30.965 0.420 49.235 ;
      RECT 0.220 54.325 0.420 73.895 ;
      RECT 0.220 75.085 0.420 87.675 ;
      RECT 0.220 105.210 0.420 105.930 ;
      RECT 0.220 110.610 0.420 111.330 ;
      RECT 0.640 0.200 0.840 113.535 ;
      RECT 1.900 0.845 2.100 56.095 ;
      RECT 3.160 0.045 3.360 113.380 ;
      RECT 3.580 1.430 3.780 2.150 ;
      RECT 3.580 4.505 3.780 25.995 ;
      RECT 3.580 38.810 3.780 39.530 ;
      RECT 3.580 49.770 3.780 50.490 ;
      RECT 3.580 52.990 3.780 53.710 ;
      RECT 3.580 56.210 3.780 56.930 ;
      RECT 3.580 58.225 3.780 68.265 ;
      RECT 3.580 79.285 3.780 102.475 ;
      RECT 4.220 4.085 4.420 26.415 ;
      RECT 4.220 33.435 4.420 52.145 ;
      RECT 4.220 55.385 4.420 76.835 ;
      RECT 4.220 78.865 4.420 102.055 ;
      RECT 4.220 103.725 4.420 112.795 ;
      RECT 4.640 0.200 4.840 17.090 ;
      RECT 4.640 17.390 4.840 18.110 ;
      RECT 4.640 18.410 4.840 34.670 ;
      RECT 4.640 34.970 4.840 35.690 ;
      RECT 4.640 35.990 4.840 39.970 ;
      RECT 4.640 40.270 4.840 40.990 ;
      RECT 4.640 41.290 4.840 44.020 ;
      RECT 4.640 44.320 4.840 45.040 ;
      RECT 4.640 45.340 4.840 50.390 ;
      RECT 4.640 50.690 4.840 51.410 ;
      RECT 4.640 51.710 4.840 61.950 ;
      RECT 4.640 62.250 4.840 62.970 ;
      RECT 4.640 63.270 4.840 64.040 ;
      RECT 4.640 64.340 4.840 65.060 ;
      RECT 4.640 67.340 4.840 68.060 ;
      RECT 4.640 68.360 4.840 88.890 ;
      RECT 4.640 89.190 4.840 89.910 ;
      RECT 4.640 90.210 4.840 97.245 ;
      RECT 4.640 97.545 4.840 111.535 ;
      RECT 7.160 0.045 7.360 36.760 ;
      RECT 7.160 37.060 7.360 37.780 ;
      RECT 7.160 38.080 7.360 45.770 ;
      RECT 7.160 46.070 7.360 46.790 ;
      RECT 7.160 47.090 7.360 49.890 ;
      RECT 7.160 50.190 7.360 50.910 ;
      RECT 7.160 52.060 7.360 52.780 ;
      RECT 7.160 53.410 7.360 54.130 ;
      RECT 7.160 54.430 7.360 56.330 ;
      RECT 7.160 56.630 7.360 57.350 ;
      RECT 7.160 57.650 7.360 97.665 ;
      RECT 7.160 97.965 7.360 112.375 ;
      RECT 7.580 2.170 7.780 2.890 ;
      RECT 7.580 4.990 7.780 5.710 ;
      RECT 7.580 15.165 7.780 28.315 ;
      RECT 7.580 29.505 7.780 53.075 ;
      RECT 7.580 74.025 7.780 87.255 ;
      RECT 7.580 106.050 7.780 106.770 ;
      RECT 7.580 111.450 7.780 112.170 ;
    LAYER Metal4 ;
      RECT 0.220 2.805 0.420 111.115 ;
      RECT 3.535 1.690 4.100 1.890 ;
      RECT 3.535 39.070 4.100 39.270 ;
      RECT 3.535 50.030 4.100 50.230 ;
      RECT 3.535 53.250 4.100 53.450 ;
      RECT 3.535 56.470 4.100 56.670 ;
      RECT 3.900 1.645 4.100 1.690 ;
      RECT 3.900 1.890 4.100 17.650 ;
      RECT 3.900 17.650 4.885 17.850 ;
      RECT 3.900 17.850 4.100 39.070 ;
      RECT 3.900 39.270 4.100 50.030 ;
      RECT 3.900 50.230 4.100 53.250 ;
      RECT 3.900 53.450 4.100 56.470 ;
      RECT 3.900 56.670 4.100 89.450 ;
      RECT 3.900 89.450 4.885 89.650 ;
      RECT 3.900 89.650 4.100 89.695 ;
      RECT 4.640 35.185 4.840 67.845 ;
      RECT 7.160 37.275 7.360 57.135 ;
      RECT 7.580 2.385 7.780 111.955 ;
  END
END pk_fault_detector

END LIBRARY
