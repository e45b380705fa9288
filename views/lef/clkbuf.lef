VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf 0 0 ;
  SIZE 6.120 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.685 2.980 1.885 3.770 ;
    END
  END a
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.875 4.275 4.225 4.475 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.000 2.480 5.200 4.520 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 6.120 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 6.120 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 6.120 7.000 ;
      LAYER Metal2 ;
      RECT 0.875 0.730 5.245 4.520 ;
  END
END clkbuf

END LIBRARY
