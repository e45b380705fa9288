VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkin 0 0 ;
  SIZE 11.790 BY 10.460 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 4.450 1.050 4.650 ;
    END
  END a
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.430 4.950 4.230 5.150 ;
    END
  END rs
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 4.450 5.625 4.650 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.285 4.450 9.755 4.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 9.820 11.690 10.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 11.690 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 11.690 10.220 ;
      LAYER Metal2 ;
      RECT 0.550 3.905 10.730 6.625 ;
      LAYER Metal3 ;
      RECT 0.250 4.450 10.775 6.625 ;
      LAYER Metal4 ;
      RECT 0.550 4.405 9.710 6.195 ;
  END
END clkin

END LIBRARY
