VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkin 0 0 ;
  SIZE 18.810 BY 6.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.655 1.980 1.855 2.770 ;
    END
  END a
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.225 2.730 5.425 3.520 ;
    END
  END rs
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.710 2.775 10.060 2.975 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.455 1.275 11.845 1.475 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 18.810 6.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 18.810 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 18.810 6.000 ;
      LAYER Metal2 ;
      RECT 0.845 0.730 18.475 4.520 ;
  END
END clkin

END LIBRARY
