VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_fault_detector
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_fault_detector 0 0 ;
  SIZE 8.000 BY 121.120 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 121.120 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 121.120 ;
    END
  END BLB
  PIN ISVALID
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.900 116.545 2.100 121.120 ;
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
        RECT 0.000 120.740 8.000 121.120 ;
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
        RECT 5.060 0.000 5.260 121.120 ;
    END
  END X_BL
  PIN X_BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.740 0.000 6.940 121.120 ;
    END
  END X_BLB
  PIN X_DOUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.480 0.000 5.680 121.120 ;
    END
  END X_DOUT
  PIN X_DOUTB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.320 0.000 6.520 121.120 ;
    END
  END X_DOUTB
  PIN X_ISVALID
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.900 0.000 6.100 121.120 ;
    END
  END X_ISVALID
  OBS
    LAYER Metal1 ;
      RECT 0.300 2.680 7.700 2.980 ;
      RECT 0.300 31.240 7.700 31.540 ;
      RECT 0.300 38.800 7.700 39.100 ;
      RECT 0.300 51.900 7.700 52.200 ;
      RECT 0.300 65.000 7.700 65.300 ;
      RECT 0.300 98.240 7.700 98.540 ;
      RECT 0.300 101.120 7.700 101.420 ;
      RECT 0.300 104.820 7.700 105.120 ;
      RECT 0.300 111.360 7.700 111.660 ;
      RECT 0.300 115.060 7.700 115.360 ;
      RECT 0.300 118.160 7.700 118.460 ;
      RECT 0.310 7.660 7.690 7.960 ;
      RECT 0.310 7.960 0.610 11.200 ;
      RECT 0.310 11.200 7.690 11.500 ;
      RECT 0.310 14.200 7.690 14.500 ;
      RECT 0.310 14.500 0.610 17.920 ;
      RECT 0.310 17.920 7.690 18.220 ;
      RECT 0.310 18.620 7.690 18.920 ;
      RECT 0.310 18.920 0.610 22.740 ;
      RECT 0.310 22.740 7.690 23.040 ;
      RECT 0.310 79.760 7.690 80.060 ;
      RECT 0.310 80.060 0.610 83.880 ;
      RECT 0.310 83.880 7.690 84.180 ;
      RECT 0.310 84.580 7.690 84.880 ;
      RECT 0.310 84.880 0.610 88.300 ;
      RECT 0.310 88.300 7.690 88.600 ;
      RECT 0.310 91.300 7.690 91.600 ;
      RECT 0.310 91.600 0.610 94.840 ;
      RECT 0.310 94.840 7.690 95.140 ;
      RECT 0.455 33.325 0.665 33.615 ;
      RECT 0.455 67.085 0.665 67.375 ;
      RECT 0.480 32.760 0.640 33.325 ;
      RECT 0.480 33.615 0.640 33.760 ;
      RECT 0.480 66.520 0.640 67.085 ;
      RECT 0.480 67.375 0.640 67.520 ;
      RECT 0.585 24.925 0.795 25.215 ;
      RECT 0.585 73.745 0.795 74.035 ;
      RECT 0.610 24.360 0.770 24.925 ;
      RECT 0.610 73.180 0.770 73.745 ;
      RECT 0.655 33.940 2.505 34.240 ;
      RECT 0.655 67.700 2.505 68.000 ;
      RECT 0.955 15.445 1.165 15.735 ;
      RECT 0.955 85.825 1.165 86.115 ;
      RECT 0.965 32.905 1.175 33.195 ;
      RECT 0.965 66.665 1.175 66.955 ;
      RECT 0.970 25.540 1.290 25.840 ;
      RECT 0.970 74.360 1.290 74.660 ;
      RECT 0.980 15.300 1.140 15.445 ;
      RECT 0.980 15.735 1.140 16.300 ;
      RECT 0.980 85.680 1.140 85.825 ;
      RECT 0.980 86.115 1.140 86.680 ;
      RECT 0.990 32.760 1.150 32.905 ;
      RECT 0.990 33.195 1.150 33.760 ;
      RECT 0.990 66.520 1.150 66.665 ;
      RECT 0.990 66.955 1.150 67.520 ;
      RECT 0.995 35.925 1.205 36.215 ;
      RECT 0.995 69.685 1.205 69.975 ;
      RECT 1.020 35.780 1.180 35.925 ;
      RECT 1.020 36.215 1.180 36.780 ;
      RECT 1.020 69.540 1.180 69.685 ;
      RECT 1.020 69.975 1.180 70.540 ;
      RECT 1.195 36.960 3.045 37.260 ;
      RECT 1.195 70.720 3.045 71.020 ;
      RECT 1.240 16.480 1.560 16.780 ;
      RECT 1.240 86.860 1.560 87.160 ;
      RECT 1.405 8.725 1.615 9.015 ;
      RECT 1.405 92.365 1.615 92.655 ;
      RECT 1.415 12.925 1.625 13.215 ;
      RECT 1.415 90.025 1.625 90.315 ;
      RECT 1.430 8.580 1.590 8.725 ;
      RECT 1.430 9.015 1.590 9.580 ;
      RECT 1.430 92.220 1.590 92.365 ;
      RECT 1.430 92.655 1.590 93.220 ;
      RECT 1.440 12.810 1.600 12.925 ;
      RECT 1.440 13.215 1.600 13.320 ;
      RECT 1.440 89.910 1.600 90.025 ;
      RECT 1.440 90.315 1.600 90.420 ;
      RECT 1.465 24.925 1.675 25.215 ;
      RECT 1.465 73.745 1.675 74.035 ;
      RECT 1.475 33.325 1.685 33.615 ;
      RECT 1.475 67.085 1.685 67.375 ;
      RECT 1.490 24.360 1.650 24.925 ;
      RECT 1.490 73.180 1.650 73.745 ;
      RECT 1.500 32.760 1.660 33.325 ;
      RECT 1.500 33.615 1.660 33.760 ;
      RECT 1.500 66.520 1.660 67.085 ;
      RECT 1.500 67.375 1.660 67.520 ;
      RECT 1.505 36.345 1.715 36.635 ;
      RECT 1.505 70.105 1.715 70.395 ;
      RECT 1.530 35.780 1.690 36.345 ;
      RECT 1.530 36.635 1.690 36.780 ;
      RECT 1.530 69.540 1.690 70.105 ;
      RECT 1.530 70.395 1.690 70.540 ;
      RECT 1.605 28.365 1.815 28.655 ;
      RECT 1.605 77.185 1.815 77.475 ;
      RECT 1.615 9.760 1.935 10.060 ;
      RECT 1.615 13.500 1.935 13.800 ;
      RECT 1.615 90.600 1.935 90.900 ;
      RECT 1.615 93.400 1.935 93.700 ;
      RECT 1.630 27.800 1.790 28.365 ;
      RECT 1.630 28.655 1.790 28.800 ;
      RECT 1.630 76.620 1.790 77.185 ;
      RECT 1.630 77.475 1.790 77.620 ;
      RECT 1.635 15.445 1.845 15.735 ;
      RECT 1.635 85.825 1.845 86.115 ;
      RECT 1.660 15.300 1.820 15.445 ;
      RECT 1.660 15.735 1.820 16.300 ;
      RECT 1.660 85.680 1.820 85.825 ;
      RECT 1.660 86.115 1.820 86.680 ;
      RECT 1.735 19.975 1.945 20.265 ;
      RECT 1.735 81.115 1.945 81.405 ;
      RECT 1.760 19.540 1.920 19.975 ;
      RECT 1.760 20.265 1.920 21.540 ;
      RECT 1.760 80.680 1.920 81.115 ;
      RECT 1.760 81.405 1.920 82.680 ;
      RECT 1.805 28.980 2.125 29.280 ;
      RECT 1.805 77.800 2.125 78.100 ;
      RECT 1.905 40.575 2.115 40.865 ;
      RECT 1.905 43.575 2.115 43.865 ;
      RECT 1.905 46.575 2.115 46.865 ;
      RECT 1.905 49.575 2.115 49.865 ;
      RECT 1.905 53.675 2.115 53.965 ;
      RECT 1.905 56.675 2.115 56.965 ;
      RECT 1.905 59.675 2.115 59.965 ;
      RECT 1.905 62.675 2.115 62.965 ;
      RECT 1.925 11.905 2.135 12.195 ;
      RECT 1.925 89.005 2.135 89.295 ;
      RECT 1.930 39.720 2.090 40.575 ;
      RECT 1.930 40.865 2.090 41.720 ;
      RECT 1.930 42.720 2.090 43.575 ;
      RECT 1.930 43.865 2.090 44.720 ;
      RECT 1.930 45.720 2.090 46.575 ;
      RECT 1.930 46.865 2.090 47.720 ;
      RECT 1.930 48.720 2.090 49.575 ;
      RECT 1.930 49.865 2.090 50.720 ;
      RECT 1.930 52.820 2.090 53.675 ;
      RECT 1.930 53.965 2.090 54.820 ;
      RECT 1.930 55.820 2.090 56.675 ;
      RECT 1.930 56.965 2.090 57.820 ;
      RECT 1.930 58.820 2.090 59.675 ;
      RECT 1.930 59.965 2.090 60.820 ;
      RECT 1.930 61.820 2.090 62.675 ;
      RECT 1.930 62.965 2.090 63.820 ;
      RECT 1.935 8.725 2.145 9.015 ;
      RECT 1.935 92.365 2.145 92.655 ;
      RECT 1.950 12.195 2.110 13.320 ;
      RECT 1.950 89.295 2.110 90.420 ;
      RECT 1.960 8.580 2.120 8.725 ;
      RECT 1.960 9.015 2.120 9.580 ;
      RECT 1.960 92.220 2.120 92.365 ;
      RECT 1.960 92.655 2.120 93.220 ;
      RECT 1.985 32.905 2.195 33.195 ;
      RECT 1.985 66.665 2.195 66.955 ;
      RECT 1.995 21.720 2.315 22.020 ;
      RECT 1.995 82.860 2.315 83.160 ;
      RECT 2.010 32.760 2.170 32.905 ;
      RECT 2.010 33.195 2.170 33.760 ;
      RECT 2.010 66.520 2.170 66.665 ;
      RECT 2.010 66.955 2.170 67.520 ;
      RECT 2.015 35.925 2.225 36.215 ;
      RECT 2.015 69.685 2.225 69.975 ;
      RECT 2.040 35.780 2.200 35.925 ;
      RECT 2.040 36.215 2.200 36.780 ;
      RECT 2.040 69.540 2.200 69.685 ;
      RECT 2.040 69.975 2.200 70.540 ;
      RECT 2.065 24.925 2.275 25.215 ;
      RECT 2.065 73.745 2.275 74.035 ;
      RECT 2.090 24.360 2.250 24.925 ;
      RECT 2.090 73.180 2.250 73.745 ;
      RECT 2.115 27.305 2.325 27.595 ;
      RECT 2.115 76.125 2.325 76.415 ;
      RECT 2.140 27.595 2.300 28.800 ;
      RECT 2.140 76.415 2.300 77.620 ;
      RECT 2.235 15.865 2.445 16.155 ;
      RECT 2.235 86.245 2.445 86.535 ;
      RECT 2.260 15.300 2.420 15.865 ;
      RECT 2.260 16.155 2.420 16.300 ;
      RECT 2.260 85.680 2.420 86.245 ;
      RECT 2.260 86.535 2.420 86.680 ;
      RECT 2.365 19.975 2.575 20.265 ;
      RECT 2.365 81.115 2.575 81.405 ;
      RECT 2.390 19.540 2.550 19.975 ;
      RECT 2.390 20.265 2.550 21.540 ;
      RECT 2.390 80.680 2.550 81.115 ;
      RECT 2.390 81.405 2.550 82.680 ;
      RECT 2.450 25.540 2.770 25.840 ;
      RECT 2.450 74.360 2.770 74.660 ;
      RECT 2.495 33.325 2.705 33.615 ;
      RECT 2.495 67.085 2.705 67.375 ;
      RECT 2.505 25.840 2.715 26.255 ;
      RECT 2.505 74.660 2.715 75.075 ;
      RECT 2.520 16.480 3.520 16.780 ;
      RECT 2.520 32.760 2.680 33.325 ;
      RECT 2.520 33.615 2.680 33.760 ;
      RECT 2.520 66.520 2.680 67.085 ;
      RECT 2.520 67.375 2.680 67.520 ;
      RECT 2.520 86.860 3.520 87.160 ;
      RECT 2.525 12.925 2.735 13.215 ;
      RECT 2.525 36.345 2.735 36.635 ;
      RECT 2.525 70.105 2.735 70.395 ;
      RECT 2.525 90.025 2.735 90.315 ;
      RECT 2.535 8.725 2.745 9.015 ;
      RECT 2.535 92.365 2.745 92.655 ;
      RECT 2.550 12.810 2.710 12.925 ;
      RECT 2.550 13.215 2.710 13.320 ;
      RECT 2.550 35.780 2.710 36.345 ;
      RECT 2.550 36.635 2.710 36.780 ;
      RECT 2.550 69.540 2.710 70.105 ;
      RECT 2.550 70.395 2.710 70.540 ;
      RECT 2.550 89.910 2.710 90.025 ;
      RECT 2.550 90.315 2.710 90.420 ;
      RECT 2.560 8.580 2.720 8.725 ;
      RECT 2.560 9.015 2.720 9.580 ;
      RECT 2.560 92.220 2.720 92.365 ;
      RECT 2.560 92.655 2.720 93.220 ;
      RECT 2.575 102.365 2.785 102.655 ;
      RECT 2.575 112.605 2.785 112.895 ;
      RECT 2.600 102.220 2.760 102.365 ;
      RECT 2.600 102.655 2.760 103.220 ;
      RECT 2.600 112.460 2.760 112.605 ;
      RECT 2.600 112.895 2.760 113.460 ;
      RECT 2.635 3.935 2.845 4.225 ;
      RECT 2.635 5.825 2.845 6.115 ;
      RECT 2.635 96.105 2.845 96.395 ;
      RECT 2.635 99.495 2.845 99.785 ;
      RECT 2.660 3.780 2.820 3.935 ;
      RECT 2.660 4.225 2.820 4.380 ;
      RECT 2.660 5.580 2.820 5.825 ;
      RECT 2.660 6.115 2.820 6.780 ;
      RECT 2.660 95.860 2.820 96.105 ;
      RECT 2.660 96.395 2.820 97.060 ;
      RECT 2.660 99.340 2.820 99.495 ;
      RECT 2.660 99.785 2.820 99.940 ;
      RECT 2.715 27.945 2.925 28.235 ;
      RECT 2.715 76.765 2.925 77.055 ;
      RECT 2.725 13.500 3.045 13.800 ;
      RECT 2.725 90.600 3.045 90.900 ;
      RECT 2.740 27.725 2.900 27.945 ;
      RECT 2.740 76.545 2.900 76.765 ;
      RECT 2.745 9.760 3.595 10.060 ;
      RECT 2.745 93.400 3.595 93.700 ;
      RECT 2.775 103.400 3.605 103.700 ;
      RECT 2.775 113.640 3.605 113.940 ;
      RECT 2.835 4.560 3.155 4.860 ;
      RECT 2.835 6.960 3.155 7.260 ;
      RECT 2.835 97.240 3.155 97.540 ;
      RECT 2.835 100.120 3.155 100.420 ;
      RECT 2.915 14.805 3.125 15.095 ;
      RECT 2.915 16.780 3.125 17.195 ;
      RECT 2.915 85.185 3.125 85.475 ;
      RECT 2.915 87.160 3.125 87.575 ;
      RECT 2.940 15.095 3.100 16.300 ;
      RECT 2.940 85.475 3.100 86.680 ;
      RECT 2.945 24.925 3.155 25.215 ;
      RECT 2.945 73.745 3.155 74.035 ;
      RECT 2.965 20.395 3.175 20.685 ;
      RECT 2.965 81.535 3.175 81.825 ;
      RECT 2.970 24.360 3.130 24.925 ;
      RECT 2.970 73.180 3.130 73.745 ;
      RECT 2.990 19.540 3.150 20.395 ;
      RECT 2.990 20.685 3.150 21.540 ;
      RECT 2.990 80.680 3.150 81.535 ;
      RECT 2.990 81.825 3.150 82.680 ;
      RECT 3.035 12.325 3.245 12.615 ;
      RECT 3.035 35.925 3.245 36.215 ;
      RECT 3.035 69.685 3.245 69.975 ;
      RECT 3.035 89.425 3.245 89.715 ;
      RECT 3.060 12.615 3.220 13.320 ;
      RECT 3.060 35.780 3.220 35.925 ;
      RECT 3.060 36.215 3.220 36.780 ;
      RECT 3.060 69.540 3.220 69.685 ;
      RECT 3.060 69.975 3.220 70.540 ;
      RECT 3.060 89.715 3.220 90.420 ;
      RECT 3.065 9.145 3.275 9.435 ;
      RECT 3.065 10.060 3.275 10.475 ;
      RECT 3.065 92.785 3.275 93.075 ;
      RECT 3.065 93.700 3.275 94.115 ;
      RECT 3.085 102.785 3.295 103.075 ;
      RECT 3.085 105.845 3.295 106.135 ;
      RECT 3.085 108.665 3.295 108.955 ;
      RECT 3.085 113.025 3.295 113.315 ;
      RECT 3.090 8.580 3.250 9.145 ;
      RECT 3.090 9.435 3.250 9.580 ;
      RECT 3.090 92.220 3.250 92.785 ;
      RECT 3.090 93.075 3.250 93.220 ;
      RECT 3.095 32.905 3.305 33.195 ;
      RECT 3.095 66.665 3.305 66.955 ;
      RECT 3.100 28.980 3.420 29.280 ;
      RECT 3.100 77.800 3.420 78.100 ;
      RECT 3.110 102.220 3.270 102.785 ;
      RECT 3.110 103.075 3.270 103.220 ;
      RECT 3.110 106.135 3.270 106.940 ;
      RECT 3.110 108.955 3.270 109.760 ;
      RECT 3.110 112.460 3.270 113.025 ;
      RECT 3.110 113.315 3.270 113.460 ;
      RECT 3.120 32.760 3.280 32.905 ;
      RECT 3.120 33.195 3.280 33.560 ;
      RECT 3.120 66.520 3.280 66.665 ;
      RECT 3.120 66.955 3.280 67.320 ;
      RECT 3.145 3.285 3.355 3.575 ;
      RECT 3.145 6.245 3.355 6.535 ;
      RECT 3.145 96.525 3.355 96.815 ;
      RECT 3.145 98.845 3.355 99.135 ;
      RECT 3.155 29.280 3.365 29.695 ;
      RECT 3.155 78.100 3.365 78.515 ;
      RECT 3.170 3.575 3.330 4.380 ;
      RECT 3.170 5.580 3.330 6.245 ;
      RECT 3.170 6.535 3.330 6.780 ;
      RECT 3.170 95.860 3.330 96.525 ;
      RECT 3.170 96.815 3.330 97.060 ;
      RECT 3.170 99.135 3.330 99.940 ;
      RECT 3.225 21.720 3.545 22.020 ;
      RECT 3.225 82.860 3.545 83.160 ;
      RECT 3.280 22.020 3.490 22.435 ;
      RECT 3.280 83.160 3.490 83.575 ;
      RECT 3.285 107.120 3.605 107.420 ;
      RECT 3.285 109.940 3.605 110.240 ;
      RECT 3.385 116.125 3.595 116.415 ;
      RECT 3.410 115.980 3.570 116.125 ;
      RECT 3.410 116.415 3.570 116.980 ;
      RECT 3.430 33.940 6.090 34.240 ;
      RECT 3.430 67.700 6.090 68.000 ;
      RECT 3.545 24.505 3.755 24.795 ;
      RECT 3.545 73.325 3.755 73.615 ;
      RECT 3.570 24.360 3.730 24.505 ;
      RECT 3.570 24.795 3.730 25.360 ;
      RECT 3.570 73.180 3.730 73.325 ;
      RECT 3.570 73.615 3.730 74.180 ;
      RECT 3.585 117.160 4.415 117.460 ;
      RECT 3.595 8.725 3.805 9.015 ;
      RECT 3.595 15.865 3.805 16.155 ;
      RECT 3.595 20.815 3.805 21.105 ;
      RECT 3.595 27.945 3.805 28.235 ;
      RECT 3.595 76.765 3.805 77.055 ;
      RECT 3.595 81.955 3.805 82.245 ;
      RECT 3.595 86.245 3.805 86.535 ;
      RECT 3.595 92.365 3.805 92.655 ;
      RECT 3.595 102.365 3.805 102.655 ;
      RECT 3.595 106.495 3.805 106.785 ;
      RECT 3.595 109.315 3.805 109.605 ;
      RECT 3.595 112.605 3.805 112.895 ;
      RECT 3.620 8.580 3.780 8.725 ;
      RECT 3.620 9.015 3.780 9.580 ;
      RECT 3.620 15.300 3.780 15.865 ;
      RECT 3.620 16.155 3.780 16.300 ;
      RECT 3.620 19.540 3.780 20.815 ;
      RECT 3.620 21.105 3.780 21.540 ;
      RECT 3.620 27.725 3.780 27.945 ;
      RECT 3.620 76.545 3.780 76.765 ;
      RECT 3.620 80.680 3.780 81.955 ;
      RECT 3.620 82.245 3.780 82.680 ;
      RECT 3.620 85.680 3.780 86.245 ;
      RECT 3.620 86.535 3.780 86.680 ;
      RECT 3.620 92.220 3.780 92.365 ;
      RECT 3.620 92.655 3.780 93.220 ;
      RECT 3.620 102.220 3.780 102.365 ;
      RECT 3.620 102.655 3.780 103.220 ;
      RECT 3.620 106.340 3.780 106.495 ;
      RECT 3.620 106.785 3.780 106.940 ;
      RECT 3.620 109.160 3.780 109.315 ;
      RECT 3.620 109.605 3.780 109.760 ;
      RECT 3.620 112.460 3.780 112.605 ;
      RECT 3.620 112.895 3.780 113.460 ;
      RECT 3.635 12.325 3.845 12.615 ;
      RECT 3.635 35.925 3.845 36.215 ;
      RECT 3.635 69.685 3.845 69.975 ;
      RECT 3.635 89.425 3.845 89.715 ;
      RECT 3.635 119.415 3.845 119.705 ;
      RECT 3.660 12.615 3.820 13.320 ;
      RECT 3.660 35.780 3.820 35.925 ;
      RECT 3.660 36.215 3.820 36.780 ;
      RECT 3.660 69.540 3.820 69.685 ;
      RECT 3.660 69.975 3.820 70.540 ;
      RECT 3.660 89.715 3.820 90.420 ;
      RECT 3.660 119.260 3.820 119.415 ;
      RECT 3.660 119.705 3.820 119.860 ;
      RECT 3.745 25.540 5.595 25.840 ;
      RECT 3.745 74.360 5.595 74.660 ;
      RECT 3.835 13.500 4.155 13.800 ;
      RECT 3.835 36.960 5.175 37.260 ;
      RECT 3.835 70.720 5.175 71.020 ;
      RECT 3.835 90.600 4.155 90.900 ;
      RECT 3.835 120.040 4.155 120.340 ;
      RECT 3.840 41.900 4.160 42.200 ;
      RECT 3.840 44.900 4.160 45.200 ;
      RECT 3.840 47.900 4.160 48.200 ;
      RECT 3.840 50.900 4.160 51.200 ;
      RECT 3.840 55.000 4.160 55.300 ;
      RECT 3.840 58.000 4.160 58.300 ;
      RECT 3.840 61.000 4.160 61.300 ;
      RECT 3.840 64.000 4.160 64.300 ;
      RECT 3.875 32.905 4.085 33.195 ;
      RECT 3.875 66.665 4.085 66.955 ;
      RECT 3.895 116.545 4.105 116.835 ;
      RECT 3.900 32.760 4.060 32.905 ;
      RECT 3.900 33.195 4.060 33.560 ;
      RECT 3.900 66.520 4.060 66.665 ;
      RECT 3.900 66.955 4.060 67.320 ;
      RECT 3.920 115.980 4.080 116.545 ;
      RECT 3.920 116.835 4.080 116.980 ;
      RECT 4.055 23.865 4.265 24.155 ;
      RECT 4.055 72.685 4.265 72.975 ;
      RECT 4.080 24.155 4.240 25.360 ;
      RECT 4.080 72.975 4.240 74.180 ;
      RECT 4.145 12.325 4.355 12.615 ;
      RECT 4.145 35.285 4.355 35.575 ;
      RECT 4.145 69.045 4.355 69.335 ;
      RECT 4.145 89.425 4.355 89.715 ;
      RECT 4.145 118.765 4.355 119.055 ;
      RECT 4.170 12.615 4.330 13.320 ;
      RECT 4.170 35.575 4.330 36.780 ;
      RECT 4.170 69.335 4.330 70.540 ;
      RECT 4.170 89.715 4.330 90.420 ;
      RECT 4.170 119.055 4.330 119.860 ;
      RECT 4.195 8.725 4.405 9.015 ;
      RECT 4.195 15.865 4.405 16.155 ;
      RECT 4.195 20.815 4.405 21.105 ;
      RECT 4.195 27.945 4.405 28.235 ;
      RECT 4.195 76.765 4.405 77.055 ;
      RECT 4.195 81.955 4.405 82.245 ;
      RECT 4.195 86.245 4.405 86.535 ;
      RECT 4.195 92.365 4.405 92.655 ;
      RECT 4.195 102.365 4.405 102.655 ;
      RECT 4.195 106.495 4.405 106.785 ;
      RECT 4.195 109.315 4.405 109.605 ;
      RECT 4.195 111.965 4.405 112.255 ;
      RECT 4.220 8.580 4.380 8.725 ;
      RECT 4.220 9.015 4.380 9.580 ;
      RECT 4.220 15.300 4.380 15.865 ;
      RECT 4.220 16.155 4.380 16.300 ;
      RECT 4.220 19.540 4.380 20.815 ;
      RECT 4.220 21.105 4.380 21.540 ;
      RECT 4.220 27.725 4.380 27.945 ;
      RECT 4.220 76.545 4.380 76.765 ;
      RECT 4.220 80.680 4.380 81.955 ;
      RECT 4.220 82.245 4.380 82.680 ;
      RECT 4.220 85.680 4.380 86.245 ;
      RECT 4.220 86.535 4.380 86.680 ;
      RECT 4.220 92.220 4.380 92.365 ;
      RECT 4.220 92.655 4.380 93.220 ;
      RECT 4.220 102.220 4.380 102.365 ;
      RECT 4.220 102.655 4.380 103.220 ;
      RECT 4.220 106.340 4.380 106.495 ;
      RECT 4.220 106.785 4.380 106.940 ;
      RECT 4.220 109.160 4.380 109.315 ;
      RECT 4.220 109.605 4.380 109.760 ;
      RECT 4.220 112.255 4.380 113.460 ;
      RECT 4.395 103.400 5.225 103.700 ;
      RECT 4.395 107.120 4.715 107.420 ;
      RECT 4.395 109.940 4.715 110.240 ;
      RECT 4.395 113.640 5.225 113.940 ;
      RECT 4.400 37.260 4.610 37.675 ;
      RECT 4.400 71.020 4.610 71.435 ;
      RECT 4.405 9.760 5.255 10.060 ;
      RECT 4.405 93.400 5.255 93.700 ;
      RECT 4.405 116.125 4.615 116.415 ;
      RECT 4.430 115.980 4.590 116.125 ;
      RECT 4.430 116.415 4.590 116.980 ;
      RECT 4.450 107.420 4.660 107.835 ;
      RECT 4.450 110.240 4.660 110.655 ;
      RECT 4.455 21.720 4.775 22.020 ;
      RECT 4.455 82.860 4.775 83.160 ;
      RECT 4.480 16.480 5.480 16.780 ;
      RECT 4.480 86.860 5.480 87.160 ;
      RECT 4.510 22.020 4.720 22.435 ;
      RECT 4.510 83.160 4.720 83.575 ;
      RECT 4.565 24.505 4.775 24.795 ;
      RECT 4.565 25.840 4.775 26.675 ;
      RECT 4.565 73.325 4.775 73.615 ;
      RECT 4.565 74.660 4.775 75.495 ;
      RECT 4.580 28.980 4.900 29.280 ;
      RECT 4.580 77.800 4.900 78.100 ;
      RECT 4.590 24.360 4.750 24.505 ;
      RECT 4.590 24.795 4.750 25.360 ;
      RECT 4.590 73.180 4.750 73.325 ;
      RECT 4.590 73.615 4.750 74.180 ;
      RECT 4.635 29.280 4.845 30.115 ;
      RECT 4.635 78.100 4.845 78.935 ;
      RECT 4.645 3.285 4.855 3.575 ;
      RECT 4.645 6.245 4.855 6.535 ;
      RECT 4.645 96.525 4.855 96.815 ;
      RECT 4.645 98.845 4.855 99.135 ;
      RECT 4.655 32.905 4.865 33.195 ;
      RECT 4.655 34.240 4.865 34.655 ;
      RECT 4.655 35.925 4.865 36.215 ;
      RECT 4.655 66.665 4.865 66.955 ;
      RECT 4.655 68.000 4.865 68.415 ;
      RECT 4.655 69.685 4.865 69.975 ;
      RECT 4.670 3.575 4.830 4.380 ;
      RECT 4.670 5.580 4.830 6.245 ;
      RECT 4.670 6.535 4.830 6.780 ;
      RECT 4.670 95.860 4.830 96.525 ;
      RECT 4.670 96.815 4.830 97.060 ;
      RECT 4.670 99.135 4.830 99.940 ;
      RECT 4.680 32.760 4.840 32.905 ;
      RECT 4.680 33.195 4.840 33.560 ;
      RECT 4.680 35.780 4.840 35.925 ;
      RECT 4.680 36.215 4.840 36.780 ;
      RECT 4.680 66.520 4.840 66.665 ;
      RECT 4.680 66.955 4.840 67.320 ;
      RECT 4.680 69.540 4.840 69.685 ;
      RECT 4.680 69.975 4.840 70.540 ;
      RECT 4.705 101.725 4.915 102.015 ;
      RECT 4.705 103.700 4.915 104.115 ;
      RECT 4.705 105.425 4.915 105.715 ;
      RECT 4.705 108.245 4.915 108.535 ;
      RECT 4.705 113.025 4.915 113.315 ;
      RECT 4.705 113.940 4.915 114.355 ;
      RECT 4.725 9.145 4.935 9.435 ;
      RECT 4.725 10.060 4.935 10.895 ;
      RECT 4.725 92.785 4.935 93.075 ;
      RECT 4.725 93.700 4.935 94.535 ;
      RECT 4.730 102.015 4.890 103.220 ;
      RECT 4.730 105.715 4.890 106.940 ;
      RECT 4.730 108.535 4.890 109.760 ;
      RECT 4.730 112.460 4.890 113.025 ;
      RECT 4.730 113.315 4.890 113.460 ;
      RECT 4.745 12.325 4.955 12.615 ;
      RECT 4.745 89.425 4.955 89.715 ;
      RECT 4.750 8.580 4.910 9.145 ;
      RECT 4.750 9.435 4.910 9.580 ;
      RECT 4.750 92.220 4.910 92.785 ;
      RECT 4.750 93.075 4.910 93.220 ;
      RECT 4.770 12.615 4.930 13.320 ;
      RECT 4.770 89.715 4.930 90.420 ;
      RECT 4.825 20.395 5.035 20.685 ;
      RECT 4.825 81.535 5.035 81.825 ;
      RECT 4.845 4.560 5.165 4.860 ;
      RECT 4.845 6.960 5.165 7.260 ;
      RECT 4.845 97.240 5.165 97.540 ;
      RECT 4.845 100.120 5.165 100.420 ;
      RECT 4.850 19.540 5.010 20.395 ;
      RECT 4.850 20.685 5.010 21.540 ;
      RECT 4.850 80.680 5.010 81.535 ;
      RECT 4.850 81.825 5.010 82.680 ;
      RECT 4.875 14.805 5.085 15.095 ;
      RECT 4.875 16.780 5.085 17.615 ;
      RECT 4.875 85.185 5.085 85.475 ;
      RECT 4.875 87.160 5.085 87.995 ;
      RECT 4.900 15.095 5.060 16.300 ;
      RECT 4.900 85.475 5.060 86.680 ;
      RECT 4.945 13.500 5.265 13.800 ;
      RECT 4.945 90.600 5.265 90.900 ;
      RECT 5.075 23.865 5.285 24.155 ;
      RECT 5.075 27.945 5.285 28.235 ;
      RECT 5.075 72.685 5.285 72.975 ;
      RECT 5.075 76.765 5.285 77.055 ;
      RECT 5.100 24.155 5.260 25.360 ;
      RECT 5.100 27.725 5.260 27.945 ;
      RECT 5.100 72.975 5.260 74.180 ;
      RECT 5.100 76.545 5.260 76.765 ;
      RECT 5.155 3.935 5.365 4.225 ;
      RECT 5.155 5.825 5.365 6.115 ;
      RECT 5.155 96.105 5.365 96.395 ;
      RECT 5.155 99.495 5.365 99.785 ;
      RECT 5.165 35.285 5.375 35.575 ;
      RECT 5.165 69.045 5.375 69.335 ;
      RECT 5.180 3.780 5.340 3.935 ;
      RECT 5.180 4.225 5.340 4.380 ;
      RECT 5.180 5.580 5.340 5.825 ;
      RECT 5.180 6.115 5.340 6.780 ;
      RECT 5.180 95.860 5.340 96.105 ;
      RECT 5.180 96.395 5.340 97.060 ;
      RECT 5.180 99.340 5.340 99.495 ;
      RECT 5.180 99.785 5.340 99.940 ;
      RECT 5.190 35.575 5.350 36.780 ;
      RECT 5.190 69.335 5.350 70.540 ;
      RECT 5.215 102.365 5.425 102.655 ;
      RECT 5.215 111.965 5.425 112.255 ;
      RECT 5.240 102.220 5.400 102.365 ;
      RECT 5.240 102.655 5.400 103.220 ;
      RECT 5.240 112.255 5.400 113.460 ;
      RECT 5.255 8.725 5.465 9.015 ;
      RECT 5.255 12.925 5.465 13.215 ;
      RECT 5.255 90.025 5.465 90.315 ;
      RECT 5.255 92.365 5.465 92.655 ;
      RECT 5.280 8.580 5.440 8.725 ;
      RECT 5.280 9.015 5.440 9.580 ;
      RECT 5.280 12.810 5.440 12.925 ;
      RECT 5.280 13.215 5.440 13.320 ;
      RECT 5.280 89.910 5.440 90.025 ;
      RECT 5.280 90.315 5.440 90.420 ;
      RECT 5.280 92.220 5.440 92.365 ;
      RECT 5.280 92.655 5.440 93.220 ;
      RECT 5.425 19.975 5.635 20.265 ;
      RECT 5.425 81.115 5.635 81.405 ;
      RECT 5.435 32.905 5.645 33.195 ;
      RECT 5.435 66.665 5.645 66.955 ;
      RECT 5.450 19.540 5.610 19.975 ;
      RECT 5.450 20.265 5.610 21.540 ;
      RECT 5.450 80.680 5.610 81.115 ;
      RECT 5.450 81.405 5.610 82.680 ;
      RECT 5.460 32.760 5.620 32.905 ;
      RECT 5.460 33.195 5.620 33.560 ;
      RECT 5.460 66.520 5.620 66.665 ;
      RECT 5.460 66.955 5.620 67.320 ;
      RECT 5.555 15.865 5.765 16.155 ;
      RECT 5.555 86.245 5.765 86.535 ;
      RECT 5.580 15.300 5.740 15.865 ;
      RECT 5.580 16.155 5.740 16.300 ;
      RECT 5.580 85.680 5.740 86.245 ;
      RECT 5.580 86.535 5.740 86.680 ;
      RECT 5.585 24.505 5.795 24.795 ;
      RECT 5.585 73.325 5.795 73.615 ;
      RECT 5.610 24.360 5.770 24.505 ;
      RECT 5.610 24.795 5.770 25.360 ;
      RECT 5.610 73.180 5.770 73.325 ;
      RECT 5.610 73.615 5.770 74.180 ;
      RECT 5.675 28.365 5.885 28.655 ;
      RECT 5.675 77.185 5.885 77.475 ;
      RECT 5.685 21.720 6.005 22.020 ;
      RECT 5.685 82.860 6.005 83.160 ;
      RECT 5.700 27.800 5.860 28.365 ;
      RECT 5.700 28.655 5.860 28.800 ;
      RECT 5.700 76.620 5.860 77.185 ;
      RECT 5.700 77.475 5.860 77.620 ;
      RECT 5.765 35.925 5.975 36.215 ;
      RECT 5.765 69.685 5.975 69.975 ;
      RECT 5.790 35.780 5.950 35.925 ;
      RECT 5.790 36.215 5.950 36.780 ;
      RECT 5.790 69.540 5.950 69.685 ;
      RECT 5.790 69.975 5.950 70.540 ;
      RECT 5.855 8.725 6.065 9.015 ;
      RECT 5.855 11.905 6.065 12.195 ;
      RECT 5.855 89.005 6.065 89.295 ;
      RECT 5.855 92.365 6.065 92.655 ;
      RECT 5.875 28.980 6.195 29.280 ;
      RECT 5.875 77.800 6.195 78.100 ;
      RECT 5.880 8.580 6.040 8.725 ;
      RECT 5.880 9.015 6.040 9.580 ;
      RECT 5.880 12.195 6.040 13.320 ;
      RECT 5.880 89.295 6.040 90.420 ;
      RECT 5.880 92.220 6.040 92.365 ;
      RECT 5.880 92.655 6.040 93.220 ;
      RECT 5.885 40.575 6.095 40.865 ;
      RECT 5.885 43.575 6.095 43.865 ;
      RECT 5.885 46.575 6.095 46.865 ;
      RECT 5.885 49.575 6.095 49.865 ;
      RECT 5.885 53.675 6.095 53.965 ;
      RECT 5.885 56.675 6.095 56.965 ;
      RECT 5.885 59.675 6.095 59.965 ;
      RECT 5.885 62.675 6.095 62.965 ;
      RECT 5.910 39.720 6.070 40.575 ;
      RECT 5.910 40.865 6.070 41.720 ;
      RECT 5.910 42.720 6.070 43.575 ;
      RECT 5.910 43.865 6.070 44.720 ;
      RECT 5.910 45.720 6.070 46.575 ;
      RECT 5.910 46.865 6.070 47.720 ;
      RECT 5.910 48.720 6.070 49.575 ;
      RECT 5.910 49.865 6.070 50.720 ;
      RECT 5.910 52.820 6.070 53.675 ;
      RECT 5.910 53.965 6.070 54.820 ;
      RECT 5.910 55.820 6.070 56.675 ;
      RECT 5.910 56.965 6.070 57.820 ;
      RECT 5.910 58.820 6.070 59.675 ;
      RECT 5.910 59.965 6.070 60.820 ;
      RECT 5.910 61.820 6.070 62.675 ;
      RECT 5.910 62.965 6.070 63.820 ;
      RECT 5.930 29.280 6.140 30.535 ;
      RECT 5.930 78.100 6.140 79.355 ;
      RECT 5.965 36.960 6.795 37.260 ;
      RECT 5.965 70.720 6.795 71.020 ;
      RECT 6.055 13.500 6.375 13.800 ;
      RECT 6.055 19.975 6.265 20.265 ;
      RECT 6.055 81.115 6.265 81.405 ;
      RECT 6.055 90.600 6.375 90.900 ;
      RECT 6.065 9.760 6.385 10.060 ;
      RECT 6.065 93.400 6.385 93.700 ;
      RECT 6.080 19.540 6.240 19.975 ;
      RECT 6.080 20.265 6.240 21.540 ;
      RECT 6.080 80.680 6.240 81.115 ;
      RECT 6.080 81.405 6.240 82.680 ;
      RECT 6.155 15.445 6.365 15.735 ;
      RECT 6.155 85.825 6.365 86.115 ;
      RECT 6.180 15.300 6.340 15.445 ;
      RECT 6.180 15.735 6.340 16.300 ;
      RECT 6.180 85.680 6.340 85.825 ;
      RECT 6.180 86.115 6.340 86.680 ;
      RECT 6.185 24.505 6.395 24.795 ;
      RECT 6.185 27.945 6.395 28.235 ;
      RECT 6.185 73.325 6.395 73.615 ;
      RECT 6.185 76.765 6.395 77.055 ;
      RECT 6.210 24.360 6.370 24.505 ;
      RECT 6.210 24.795 6.370 25.110 ;
      RECT 6.210 27.800 6.370 27.945 ;
      RECT 6.210 28.235 6.370 28.800 ;
      RECT 6.210 73.180 6.370 73.325 ;
      RECT 6.210 73.615 6.370 73.930 ;
      RECT 6.210 76.620 6.370 76.765 ;
      RECT 6.210 77.055 6.370 77.620 ;
      RECT 6.215 32.905 6.425 33.195 ;
      RECT 6.215 66.665 6.425 66.955 ;
      RECT 6.240 32.760 6.400 32.905 ;
      RECT 6.240 33.195 6.400 33.560 ;
      RECT 6.240 66.520 6.400 66.665 ;
      RECT 6.240 66.955 6.400 67.320 ;
      RECT 6.275 34.865 6.485 35.155 ;
      RECT 6.275 37.260 6.485 38.095 ;
      RECT 6.275 68.625 6.485 68.915 ;
      RECT 6.275 71.020 6.485 71.855 ;
      RECT 6.300 35.155 6.460 36.780 ;
      RECT 6.300 68.915 6.460 70.540 ;
      RECT 6.365 12.925 6.575 13.215 ;
      RECT 6.365 90.025 6.575 90.315 ;
      RECT 6.385 8.725 6.595 9.015 ;
      RECT 6.385 25.540 7.215 25.840 ;
      RECT 6.385 74.360 7.215 74.660 ;
      RECT 6.385 92.365 6.595 92.655 ;
      RECT 6.390 12.810 6.550 12.925 ;
      RECT 6.390 13.215 6.550 13.320 ;
      RECT 6.390 89.910 6.550 90.025 ;
      RECT 6.390 90.315 6.550 90.420 ;
      RECT 6.410 8.580 6.570 8.725 ;
      RECT 6.410 9.015 6.570 9.580 ;
      RECT 6.410 92.220 6.570 92.365 ;
      RECT 6.410 92.655 6.570 93.220 ;
      RECT 6.440 16.480 6.760 16.780 ;
      RECT 6.440 86.860 6.760 87.160 ;
      RECT 6.695 23.445 6.905 23.735 ;
      RECT 6.695 25.840 6.905 27.095 ;
      RECT 6.695 72.265 6.905 72.555 ;
      RECT 6.695 74.660 6.905 75.915 ;
      RECT 6.720 23.735 6.880 25.110 ;
      RECT 6.720 72.555 6.880 73.930 ;
      RECT 6.785 35.925 6.995 36.215 ;
      RECT 6.785 69.685 6.995 69.975 ;
      RECT 6.810 35.780 6.970 35.925 ;
      RECT 6.810 36.215 6.970 36.780 ;
      RECT 6.810 69.540 6.970 69.685 ;
      RECT 6.810 69.975 6.970 70.540 ;
      RECT 6.815 32.265 7.025 32.555 ;
      RECT 6.815 66.025 7.025 66.315 ;
      RECT 6.835 15.445 7.045 15.735 ;
      RECT 6.835 85.825 7.045 86.115 ;
      RECT 6.840 32.555 7.000 33.260 ;
      RECT 6.840 66.315 7.000 67.020 ;
      RECT 6.860 15.300 7.020 15.445 ;
      RECT 6.860 15.735 7.020 16.300 ;
      RECT 6.860 85.680 7.020 85.825 ;
      RECT 6.860 86.115 7.020 86.680 ;
      RECT 7.015 33.940 7.335 34.240 ;
      RECT 7.015 67.700 7.335 68.000 ;
      RECT 7.205 24.505 7.415 24.795 ;
      RECT 7.205 73.325 7.415 73.615 ;
      RECT 7.230 24.360 7.390 24.505 ;
      RECT 7.230 24.795 7.390 25.110 ;
      RECT 7.230 73.180 7.390 73.325 ;
      RECT 7.230 73.615 7.390 73.930 ;
      RECT 7.325 31.845 7.535 32.135 ;
      RECT 7.325 65.605 7.535 65.895 ;
      RECT 7.350 32.135 7.510 33.260 ;
      RECT 7.350 65.895 7.510 67.020 ;
      RECT 7.390 7.960 7.690 11.200 ;
      RECT 7.390 14.500 7.690 17.920 ;
      RECT 7.390 18.920 7.690 22.740 ;
      RECT 7.390 80.060 7.690 83.880 ;
      RECT 7.390 84.880 7.690 88.300 ;
      RECT 7.390 91.600 7.690 94.840 ;
    LAYER Metal2 ;
      RECT 0.175 3.330 3.395 3.530 ;
      RECT 0.175 6.290 3.395 6.490 ;
      RECT 0.175 11.950 2.175 12.150 ;
      RECT 0.175 15.910 3.845 16.110 ;
      RECT 0.175 20.860 3.845 21.060 ;
      RECT 0.175 26.430 4.815 26.630 ;
      RECT 0.175 27.990 6.435 28.190 ;
      RECT 0.175 34.910 6.525 35.110 ;
      RECT 0.175 68.670 6.525 68.870 ;
      RECT 0.175 75.250 4.815 75.450 ;
      RECT 0.175 76.810 6.435 77.010 ;
      RECT 0.175 82.000 3.845 82.200 ;
      RECT 0.175 86.290 3.845 86.490 ;
      RECT 0.175 89.050 2.175 89.250 ;
      RECT 0.175 96.570 3.395 96.770 ;
      RECT 0.175 98.890 3.395 99.090 ;
      RECT 0.175 103.450 3.335 103.650 ;
      RECT 0.175 107.170 3.590 107.370 ;
      RECT 0.175 110.410 4.700 110.610 ;
      RECT 0.175 114.110 4.955 114.310 ;
      RECT 0.415 33.370 2.745 33.570 ;
      RECT 0.415 67.130 2.745 67.330 ;
      RECT 0.455 2.730 7.405 2.930 ;
      RECT 0.455 31.290 7.405 31.490 ;
      RECT 0.455 38.850 7.405 39.050 ;
      RECT 0.455 51.950 7.405 52.150 ;
      RECT 0.455 65.050 6.745 65.250 ;
      RECT 0.455 98.290 7.405 98.490 ;
      RECT 0.455 101.170 7.405 101.370 ;
      RECT 0.455 104.870 6.745 105.070 ;
      RECT 0.455 111.410 6.745 111.610 ;
      RECT 0.455 115.110 6.745 115.310 ;
      RECT 0.455 118.210 7.405 118.410 ;
      RECT 0.545 24.970 7.825 25.170 ;
      RECT 0.545 73.790 7.825 73.990 ;
      RECT 0.595 5.870 5.405 6.070 ;
      RECT 0.595 7.710 7.055 7.910 ;
      RECT 0.595 8.770 6.635 8.970 ;
      RECT 0.595 9.810 6.370 10.010 ;
      RECT 0.595 12.970 6.615 13.170 ;
      RECT 0.595 32.310 7.405 32.510 ;
      RECT 0.595 35.970 7.035 36.170 ;
      RECT 0.595 66.070 7.065 66.270 ;
      RECT 0.595 69.730 7.035 69.930 ;
      RECT 0.595 90.070 6.615 90.270 ;
      RECT 0.595 91.350 7.055 91.550 ;
      RECT 0.595 92.410 6.635 92.610 ;
      RECT 0.595 93.450 6.370 93.650 ;
      RECT 0.595 96.150 5.405 96.350 ;
      RECT 0.595 105.890 3.335 106.090 ;
      RECT 0.595 108.710 3.335 108.910 ;
      RECT 0.595 116.170 4.885 116.370 ;
      RECT 0.765 14.250 7.405 14.450 ;
      RECT 0.765 18.670 7.405 18.870 ;
      RECT 0.765 79.810 7.055 80.010 ;
      RECT 0.765 84.630 7.405 84.830 ;
      RECT 0.915 15.490 7.405 15.690 ;
      RECT 0.915 85.870 7.405 86.070 ;
      RECT 0.925 32.950 6.465 33.150 ;
      RECT 0.925 66.710 6.465 66.910 ;
      RECT 0.985 25.590 4.465 25.790 ;
      RECT 0.985 74.410 4.465 74.610 ;
      RECT 1.015 22.190 3.530 22.390 ;
      RECT 1.015 26.010 2.755 26.210 ;
      RECT 1.015 29.450 3.405 29.650 ;
      RECT 1.255 16.530 7.405 16.730 ;
      RECT 1.255 86.910 7.405 87.110 ;
      RECT 1.435 33.990 7.320 34.190 ;
      RECT 1.435 67.750 7.320 67.950 ;
      RECT 1.465 36.390 7.825 36.590 ;
      RECT 1.465 70.150 7.825 70.350 ;
      RECT 1.565 28.410 7.405 28.610 ;
      RECT 1.565 77.230 7.405 77.430 ;
      RECT 1.630 13.550 6.360 13.750 ;
      RECT 1.630 90.650 6.360 90.850 ;
      RECT 1.695 20.020 7.405 20.220 ;
      RECT 1.695 81.160 7.405 81.360 ;
      RECT 1.820 29.030 3.825 29.230 ;
      RECT 1.820 77.850 3.825 78.050 ;
      RECT 1.855 116.590 4.145 116.790 ;
      RECT 1.855 118.810 4.395 119.010 ;
      RECT 1.865 40.620 7.405 40.820 ;
      RECT 1.865 43.620 7.405 43.820 ;
      RECT 1.865 46.620 7.405 46.820 ;
      RECT 1.865 49.620 7.405 49.820 ;
      RECT 1.865 53.720 7.405 53.920 ;
      RECT 1.865 56.720 7.405 56.920 ;
      RECT 1.865 59.720 7.405 59.920 ;
      RECT 1.865 62.720 7.405 62.920 ;
      RECT 1.975 37.010 3.825 37.210 ;
      RECT 1.975 70.770 3.825 70.970 ;
      RECT 2.010 21.770 7.405 21.970 ;
      RECT 2.010 82.910 7.405 83.110 ;
      RECT 2.075 27.350 7.825 27.550 ;
      RECT 2.075 76.170 7.825 76.370 ;
      RECT 2.365 74.830 3.085 75.030 ;
      RECT 2.535 102.410 5.465 102.610 ;
      RECT 2.535 112.650 7.405 112.850 ;
      RECT 2.595 3.980 7.405 4.180 ;
      RECT 2.595 99.540 7.405 99.740 ;
      RECT 2.690 78.270 3.410 78.470 ;
      RECT 2.695 83.330 3.530 83.530 ;
      RECT 2.850 4.610 3.825 4.810 ;
      RECT 2.850 7.010 3.825 7.210 ;
      RECT 2.850 97.290 3.825 97.490 ;
      RECT 2.850 100.170 3.825 100.370 ;
      RECT 2.875 14.850 3.825 15.050 ;
      RECT 2.875 16.950 4.465 17.150 ;
      RECT 2.875 85.230 3.825 85.430 ;
      RECT 2.875 87.330 4.465 87.530 ;
      RECT 2.925 20.440 5.075 20.640 ;
      RECT 2.925 81.580 5.075 81.780 ;
      RECT 2.995 12.370 3.885 12.570 ;
      RECT 2.995 89.470 3.885 89.670 ;
      RECT 3.025 9.190 3.825 9.390 ;
      RECT 3.025 10.230 4.465 10.430 ;
      RECT 3.025 92.830 3.825 93.030 ;
      RECT 3.025 93.870 4.465 94.070 ;
      RECT 3.045 102.830 7.405 103.030 ;
      RECT 3.045 113.070 4.955 113.270 ;
      RECT 3.045 113.690 7.825 113.890 ;
      RECT 3.115 24.550 7.455 24.750 ;
      RECT 3.115 73.370 7.455 73.570 ;
      RECT 3.115 119.460 7.405 119.660 ;
      RECT 3.300 109.990 7.825 110.190 ;
      RECT 3.535 10.650 4.975 10.850 ;
      RECT 3.535 17.370 5.125 17.570 ;
      RECT 3.535 23.910 5.325 24.110 ;
      RECT 3.535 31.890 7.575 32.090 ;
      RECT 3.535 65.650 7.575 65.850 ;
      RECT 3.535 72.730 5.325 72.930 ;
      RECT 3.535 87.750 5.125 87.950 ;
      RECT 3.535 94.290 4.975 94.490 ;
      RECT 3.535 106.540 4.445 106.740 ;
      RECT 3.535 109.360 4.445 109.560 ;
      RECT 3.795 120.090 4.520 120.290 ;
      RECT 3.800 41.950 4.520 42.150 ;
      RECT 3.800 44.950 4.520 45.150 ;
      RECT 3.800 47.950 4.520 48.150 ;
      RECT 3.800 50.950 4.520 51.150 ;
      RECT 3.800 55.050 4.520 55.250 ;
      RECT 3.800 58.050 4.520 58.250 ;
      RECT 3.800 61.050 4.520 61.250 ;
      RECT 3.800 64.050 4.520 64.250 ;
      RECT 3.800 117.210 4.520 117.410 ;
      RECT 4.105 12.370 4.995 12.570 ;
      RECT 4.105 22.190 4.830 22.390 ;
      RECT 4.105 35.330 7.405 35.530 ;
      RECT 4.105 69.090 7.405 69.290 ;
      RECT 4.105 83.330 4.830 83.530 ;
      RECT 4.105 89.470 4.995 89.670 ;
      RECT 4.155 15.910 7.825 16.110 ;
      RECT 4.155 20.860 7.825 21.060 ;
      RECT 4.155 82.000 7.825 82.200 ;
      RECT 4.155 86.290 7.825 86.490 ;
      RECT 4.155 112.010 5.465 112.210 ;
      RECT 4.170 29.870 4.890 30.070 ;
      RECT 4.170 78.690 4.890 78.890 ;
      RECT 4.175 4.610 5.150 4.810 ;
      RECT 4.175 7.010 5.150 7.210 ;
      RECT 4.175 9.190 4.975 9.390 ;
      RECT 4.175 14.850 5.125 15.050 ;
      RECT 4.175 85.230 5.125 85.430 ;
      RECT 4.175 92.830 4.975 93.030 ;
      RECT 4.175 97.290 5.150 97.490 ;
      RECT 4.175 100.170 5.150 100.370 ;
      RECT 4.175 105.470 4.955 105.670 ;
      RECT 4.175 108.290 4.955 108.490 ;
      RECT 4.260 37.430 4.985 37.630 ;
      RECT 4.260 71.190 4.985 71.390 ;
      RECT 4.410 107.590 7.825 107.790 ;
      RECT 4.415 101.770 5.135 101.970 ;
      RECT 4.595 26.850 6.945 27.050 ;
      RECT 4.595 75.670 6.945 75.870 ;
      RECT 4.605 3.330 7.825 3.530 ;
      RECT 4.605 6.290 7.825 6.490 ;
      RECT 4.605 96.570 7.825 96.770 ;
      RECT 4.605 98.890 7.825 99.090 ;
      RECT 4.615 34.410 7.405 34.610 ;
      RECT 4.615 68.170 7.405 68.370 ;
      RECT 4.665 103.870 7.825 104.070 ;
      RECT 5.815 11.950 7.825 12.150 ;
      RECT 5.815 89.050 7.825 89.250 ;
      RECT 5.890 30.290 7.405 30.490 ;
      RECT 5.890 79.110 7.405 79.310 ;
      RECT 6.235 37.850 7.405 38.050 ;
      RECT 6.235 71.610 7.405 71.810 ;
      RECT 6.655 23.490 7.405 23.690 ;
      RECT 6.655 72.310 7.405 72.510 ;
    LAYER Metal3 ;
      RECT 0.220 3.070 0.420 3.790 ;
      RECT 0.220 6.030 0.420 6.750 ;
      RECT 0.220 11.905 0.420 21.105 ;
      RECT 0.220 26.385 0.420 35.155 ;
      RECT 0.220 68.625 0.420 77.055 ;
      RECT 0.220 81.955 0.420 89.295 ;
      RECT 0.220 96.525 0.420 107.415 ;
      RECT 0.220 110.150 0.420 110.870 ;
      RECT 0.220 113.850 0.420 114.570 ;
      RECT 0.640 0.200 0.840 121.075 ;
      RECT 1.900 0.845 2.100 67.375 ;
      RECT 3.160 0.045 3.360 120.920 ;
      RECT 3.580 1.430 3.780 2.150 ;
      RECT 3.580 4.565 3.780 17.615 ;
      RECT 3.580 20.395 3.780 37.255 ;
      RECT 3.580 65.605 3.780 81.825 ;
      RECT 3.580 85.185 3.780 100.415 ;
      RECT 3.580 106.495 3.780 109.605 ;
      RECT 4.220 4.565 4.420 17.195 ;
      RECT 4.220 22.145 4.420 51.195 ;
      RECT 4.220 55.005 4.420 83.575 ;
      RECT 4.220 85.185 4.420 100.415 ;
      RECT 4.220 105.425 4.420 120.335 ;
      RECT 4.640 0.200 4.840 12.990 ;
      RECT 4.640 13.290 4.840 14.010 ;
      RECT 4.640 14.310 4.840 26.290 ;
      RECT 4.640 26.590 4.840 27.310 ;
      RECT 4.640 27.610 4.840 33.430 ;
      RECT 4.640 33.730 4.840 34.450 ;
      RECT 4.640 34.750 4.840 36.870 ;
      RECT 4.640 37.170 4.840 37.890 ;
      RECT 4.640 38.190 4.840 67.190 ;
      RECT 4.640 67.490 4.840 68.210 ;
      RECT 4.640 68.510 4.840 70.630 ;
      RECT 4.640 70.930 4.840 71.650 ;
      RECT 4.640 71.950 4.840 75.110 ;
      RECT 4.640 75.410 4.840 76.130 ;
      RECT 4.640 76.430 4.840 90.090 ;
      RECT 4.640 90.390 4.840 91.110 ;
      RECT 4.640 91.410 4.840 101.425 ;
      RECT 4.640 101.725 4.840 112.255 ;
      RECT 4.640 112.555 4.840 121.075 ;
      RECT 7.160 0.045 7.360 22.930 ;
      RECT 7.160 23.230 7.360 23.950 ;
      RECT 7.160 24.250 7.360 29.730 ;
      RECT 7.160 30.030 7.360 30.750 ;
      RECT 7.160 31.050 7.360 33.850 ;
      RECT 7.160 34.150 7.360 35.790 ;
      RECT 7.160 37.590 7.360 38.310 ;
      RECT 7.160 38.610 7.360 67.610 ;
      RECT 7.160 67.910 7.360 69.550 ;
      RECT 7.160 71.350 7.360 72.770 ;
      RECT 7.160 73.070 7.360 78.550 ;
      RECT 7.160 78.850 7.360 79.570 ;
      RECT 7.160 79.870 7.360 102.485 ;
      RECT 7.160 102.785 7.360 112.895 ;
      RECT 7.160 113.195 7.360 120.920 ;
      RECT 7.580 3.070 7.780 3.790 ;
      RECT 7.580 6.030 7.780 6.750 ;
      RECT 7.580 11.905 7.780 21.105 ;
      RECT 7.580 24.925 7.780 36.635 ;
      RECT 7.580 70.105 7.780 76.415 ;
      RECT 7.580 81.955 7.780 89.295 ;
      RECT 7.580 96.525 7.780 107.835 ;
      RECT 7.580 109.730 7.780 110.450 ;
      RECT 7.580 113.430 7.780 114.150 ;
    LAYER Metal4 ;
      RECT 0.220 3.285 0.420 114.355 ;
      RECT 3.115 13.550 4.885 13.750 ;
      RECT 3.115 90.650 4.885 90.850 ;
      RECT 3.535 1.690 4.100 1.890 ;
      RECT 3.900 1.645 4.100 1.690 ;
      RECT 3.900 1.890 4.100 13.550 ;
      RECT 3.900 13.750 4.100 26.850 ;
      RECT 3.900 26.850 4.885 27.050 ;
      RECT 3.900 27.050 4.100 33.990 ;
      RECT 3.900 33.990 4.885 34.190 ;
      RECT 3.900 34.190 4.100 37.430 ;
      RECT 3.900 37.430 4.885 37.630 ;
      RECT 3.900 37.630 4.100 67.750 ;
      RECT 3.900 67.750 4.885 67.950 ;
      RECT 3.900 67.950 4.100 71.190 ;
      RECT 3.900 71.190 4.885 71.390 ;
      RECT 3.900 71.390 4.100 75.670 ;
      RECT 3.900 75.670 4.885 75.870 ;
      RECT 3.900 75.870 4.100 90.650 ;
      RECT 3.900 90.850 4.100 90.895 ;
      RECT 7.160 23.445 7.360 38.095 ;
      RECT 7.160 68.125 7.360 79.355 ;
      RECT 7.580 3.285 7.780 113.935 ;
  END
END pk_fault_detector

END LIBRARY
