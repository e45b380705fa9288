VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_out 0 0 ;
  SIZE 9.180 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.170 3.025 6.010 3.225 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.955 4.525 8.305 4.725 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 9.180 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 9.180 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 9.180 7.000 ;
      LAYER Metal2 ;
      RECT 0.875 0.730 8.305 4.770 ;
  END
END inv_out

END LIBRARY
