VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_out 0 0 ;
  SIZE 5.820 BY 9.810 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 3.200 1.050 3.400 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.700 4.805 3.900 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.570 5.720 9.570 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 5.720 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 2.650 0.800 2.950 ;
      RECT 0.500 4.150 0.800 4.450 ;
      RECT 1.010 0.430 1.170 2.530 ;
      RECT 1.010 4.570 1.170 8.570 ;
      RECT 1.495 2.240 1.705 2.670 ;
      RECT 1.495 4.430 1.705 4.860 ;
      RECT 1.520 0.780 1.680 2.240 ;
      RECT 1.520 4.860 1.680 8.070 ;
      RECT 2.030 0.430 2.190 2.530 ;
      RECT 2.030 4.570 2.190 8.570 ;
      RECT 2.515 2.240 2.725 2.670 ;
      RECT 2.515 4.430 2.725 4.860 ;
      RECT 2.540 0.780 2.700 2.240 ;
      RECT 2.540 4.860 2.700 8.070 ;
      RECT 3.050 0.430 3.210 2.530 ;
      RECT 3.050 4.570 3.210 8.570 ;
      RECT 3.535 2.240 3.745 2.670 ;
      RECT 3.535 4.430 3.745 4.860 ;
      RECT 3.560 0.780 3.720 2.240 ;
      RECT 3.560 4.860 3.720 8.070 ;
      RECT 4.070 0.430 4.230 2.530 ;
      RECT 4.070 4.570 4.230 8.570 ;
      RECT 4.555 2.240 4.765 2.670 ;
      RECT 4.555 4.430 4.765 4.860 ;
      RECT 4.580 0.780 4.740 2.240 ;
      RECT 4.580 4.860 4.740 8.070 ;
      RECT 5.090 0.430 5.250 2.530 ;
      RECT 5.090 4.570 5.250 8.570 ;
      LAYER Metal2 ;
      RECT 0.550 2.655 0.750 4.445 ;
      RECT 1.500 2.240 1.700 4.860 ;
      RECT 2.520 2.240 2.720 4.860 ;
      RECT 3.540 2.240 3.740 4.860 ;
      RECT 4.560 2.240 4.760 4.860 ;
  END
END inv_out

END LIBRARY
