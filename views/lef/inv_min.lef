VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_min 0 0 ;
  SIZE 2.310 BY 4.560 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 1.750 1.050 1.950 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.230 2.250 2.030 2.450 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.920 2.210 4.320 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 2.210 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
      RECT 0.500 2.700 0.800 3.000 ;
      RECT 0.985 0.790 1.195 1.220 ;
      RECT 0.985 2.980 1.195 3.410 ;
      RECT 1.010 0.430 1.170 0.790 ;
      RECT 1.010 3.410 1.170 3.920 ;
      RECT 1.495 2.980 1.705 3.410 ;
      RECT 1.520 3.410 1.680 3.420 ;
      RECT 1.555 0.790 1.765 1.220 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 0.750 1.995 ;
      RECT 0.550 2.705 0.750 3.425 ;
      RECT 1.500 3.120 1.700 3.840 ;
      RECT 1.560 0.790 1.760 2.495 ;
      LAYER Metal3 ;
      RECT 0.550 2.705 0.750 3.425 ;
      RECT 1.500 3.120 1.700 3.840 ;
      LAYER Metal4 ;
      RECT 0.550 1.705 0.750 2.995 ;
      RECT 1.500 2.205 1.700 3.410 ;
  END
END inv_min

END LIBRARY
