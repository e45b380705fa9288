VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_min 0 0 ;
  SIZE 2.770 BY 5.160 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 1.750 1.315 1.950 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.490 2.250 2.290 2.450 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.920 2.670 4.920 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 2.670 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
      RECT 1.010 0.430 1.170 1.060 ;
      RECT 1.020 2.700 1.320 3.000 ;
      RECT 1.530 3.120 1.690 3.920 ;
      RECT 1.555 0.790 1.765 1.220 ;
      RECT 2.015 2.980 2.225 3.410 ;
      RECT 2.040 3.410 2.200 3.420 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 0.750 1.995 ;
      RECT 1.070 1.705 1.270 2.995 ;
      RECT 1.560 0.790 1.760 2.495 ;
      RECT 2.020 2.205 2.220 3.410 ;
  END
END inv_min

END LIBRARY
