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
      RECT 0.100 0.030 2.210 4.320 ;
      LAYER Metal2 ;
      RECT 0.550 0.790 1.760 3.425 ;
      LAYER Metal3 ;
      RECT 0.250 1.750 2.030 3.425 ;
      LAYER Metal4 ;
      RECT 0.550 1.705 1.700 2.995 ;
  END
END inv_min

END LIBRARY
