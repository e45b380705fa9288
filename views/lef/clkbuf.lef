VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf 0 0 ;
  SIZE 10.890 BY 9.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.450 7.275 3.650 ;
    END
  END a
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.950 9.435 4.150 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.840 3.450 10.640 3.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 9.320 10.790 9.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 10.790 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 10.790 9.720 ;
      LAYER Metal2 ;
      RECT 0.550 2.490 10.340 5.540 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 10.640 5.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 10.340 5.110 ;
  END
END clkbuf

END LIBRARY
