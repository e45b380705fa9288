VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_out 0 0 ;
  SIZE 5.820 BY 8.710 ;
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
      RECT 1.455 3.200 4.805 3.400 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.070 5.720 8.470 ;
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
      RECT 0.100 0.030 5.720 8.470 ;
      LAYER Metal2 ;
      RECT 0.550 2.655 4.760 4.375 ;
      LAYER Metal3 ;
      RECT 0.250 3.200 4.805 4.375 ;
      LAYER Metal4 ;
      RECT 0.550 3.155 4.760 3.945 ;
  END
END inv_out

END LIBRARY
