VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf 0 0 ;
  SIZE 6.570 BY 7.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.450 2.955 3.650 ;
    END
  END a
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.950 5.115 4.150 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 5.520 3.450 6.320 3.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.320 6.470 7.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 6.470 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 6.470 7.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.490 6.020 5.540 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 6.320 5.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 6.020 5.110 ;
  END
END clkbuf

END LIBRARY
