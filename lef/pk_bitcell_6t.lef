VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pk_bitcell_6t
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pk_bitcell_6t 0 0 ;
  SIZE 4.000 BY 2.340 ;
  SYMMETRY X Y ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.060 0.000 1.260 2.340 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.740 0.000 2.940 2.340 ;
    END
  END BLB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 2.180 4.000 2.340 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 4.000 0.160 ;
    END
  END VSS
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 0.385 4.000 0.585 ;
    END
  END WL
  OBS
    LAYER Metal1 ;
      RECT 0.200 0.160 0.460 0.990 ;
      RECT 0.225 1.220 0.535 1.520 ;
      RECT 0.330 1.750 0.590 2.180 ;
      RECT 0.760 0.780 0.920 1.460 ;
      RECT 0.760 1.460 1.050 1.645 ;
      RECT 0.760 1.645 1.075 1.660 ;
      RECT 0.865 1.660 1.075 1.935 ;
      RECT 0.890 1.935 1.050 1.960 ;
      RECT 0.965 0.380 1.395 0.590 ;
      RECT 1.130 0.805 1.570 1.015 ;
      RECT 1.920 0.160 2.080 1.010 ;
      RECT 1.920 1.700 2.080 2.180 ;
      RECT 2.430 0.805 2.870 1.015 ;
      RECT 2.605 0.380 3.035 0.590 ;
      RECT 2.950 1.460 3.265 1.515 ;
      RECT 2.950 1.515 3.240 1.660 ;
      RECT 2.950 1.660 3.110 1.960 ;
      RECT 3.055 1.225 3.265 1.460 ;
      RECT 3.080 0.780 3.240 1.225 ;
      RECT 3.410 1.750 3.670 2.180 ;
      RECT 3.465 1.220 3.775 1.520 ;
      RECT 3.540 0.160 3.800 0.990 ;
    LAYER Metal2 ;
      RECT 0.235 1.270 3.305 1.470 ;
      RECT 0.825 1.690 3.720 1.890 ;
      RECT 0.855 0.795 1.495 1.025 ;
      RECT 2.505 0.795 3.145 1.025 ;
      RECT 3.520 1.225 3.720 1.690 ;
  END
END pk_bitcell_6t

END LIBRARY
