VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkin 0 0 ;
  SIZE 15.300 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.685 2.980 1.885 3.770 ;
    END
  END a
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.255 2.980 5.455 3.770 ;
    END
  END rs
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.935 4.025 6.010 4.225 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.485 0.775 9.835 0.975 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 15.300 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 15.300 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 15.300 7.000 ;
      LAYER Metal2 ;
      RECT 1.640 0.730 14.935 4.270 ;
  END
END clkin

END LIBRARY
