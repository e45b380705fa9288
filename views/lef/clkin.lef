VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkin 0 0 ;
  SIZE 15.210 BY 10.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 4.450 2.955 4.650 ;
    END
  END a
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.570 4.450 5.370 4.650 ;
    END
  END rs
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 4.950 8.925 5.150 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 7.425 5.950 12.035 6.150 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 10.320 15.110 10.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 15.110 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 15.110 10.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.490 14.150 7.540 ;
      LAYER Metal3 ;
      RECT 0.505 4.450 14.195 7.540 ;
      LAYER Metal4 ;
      RECT 0.550 4.405 11.990 7.110 ;
  END
END clkin

END LIBRARY
