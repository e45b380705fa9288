VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_stack2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_stack2 0 0 ;
  SIZE 3.900 BY 7.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 2.450 2.445 2.650 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.200 3.950 2.000 4.150 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.320 3.800 7.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 3.800 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 3.800 7.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.905 3.350 5.125 ;
      LAYER Metal3 ;
      RECT 0.505 2.450 3.395 5.125 ;
      LAYER Metal4 ;
      RECT 0.550 2.405 3.350 4.695 ;
  END
END inv_stack2

END LIBRARY
