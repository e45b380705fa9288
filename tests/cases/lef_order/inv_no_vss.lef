VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_min
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_min 0 0 ;
  SIZE 2.250 BY 5.460 ;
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
      RECT 1.200 2.250 2.000 2.450 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 4.220 2.150 5.220 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
  END
END inv_min

END LIBRARY
