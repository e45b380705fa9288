VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_out 0 0 ;
  SIZE 9.240 BY 9.210 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.200 7.275 3.400 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.700 8.225 3.900 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.570 9.140 8.970 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 9.140 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 9.140 8.970 ;
      LAYER Metal2 ;
      RECT 0.550 2.240 8.180 5.290 ;
      LAYER Metal3 ;
      RECT 0.505 3.200 8.225 5.290 ;
      LAYER Metal4 ;
      RECT 0.550 3.155 8.180 4.860 ;
  END
END inv_out

END LIBRARY
