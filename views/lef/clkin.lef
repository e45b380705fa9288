VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkin
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkin 0 0 ;
  SIZE 13.560 BY 10.460 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 4.450 2.955 4.650 ;
    END
  END a
  PIN run
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.145 4.950 11.595 5.150 ;
    END
  END run
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 4.950 7.275 5.150 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 5.775 5.450 10.385 5.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 9.820 13.460 10.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 13.460 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 13.460 10.220 ;
      LAYER Metal2 ;
      RECT 0.550 3.490 12.500 7.040 ;
      LAYER Metal3 ;
      RECT 0.505 4.450 12.545 7.040 ;
      LAYER Metal4 ;
      RECT 0.550 4.405 10.340 6.610 ;
  END
END clkin

END LIBRARY
