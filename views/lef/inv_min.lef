VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_min 0 0 ;
  SIZE 2.550 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.920 2.980 1.120 3.770 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.430 0.730 1.630 1.520 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 2.550 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 2.550 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 2.550 7.000 ;
      LAYER Metal2 ;
      RECT 0.875 0.730 1.675 3.770 ;
  END
END inv_min

END LIBRARY
