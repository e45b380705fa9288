VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf 0 0 ;
  SIZE 6.060 BY 6.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.655 1.980 1.855 2.770 ;
    END
  END a
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.845 0.775 4.195 0.975 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.970 1.480 5.170 3.520 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 6.060 6.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 6.060 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 6.060 6.000 ;
      LAYER Metal2 ;
      RECT 0.845 0.730 5.215 3.520 ;
  END
END clkbuf

END LIBRARY
