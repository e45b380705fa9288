VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN chain 0 0 ;
  SIZE 13.800 BY 9.460 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 3.450 1.050 3.650 ;
    END
  END a
  PIN t0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.450 2.445 3.650 ;
    END
  END t0
  PIN t1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.755 3.450 5.745 3.650 ;
    END
  END t1
  PIN t2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 8.055 3.450 9.045 3.650 ;
    END
  END t2
  PIN t3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 11.355 3.450 12.345 3.650 ;
    END
  END t3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.820 13.700 9.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 9.220 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 13.250 4.625 ;
      LAYER Metal3 ;
      RECT 0.250 3.450 13.550 4.625 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 13.250 4.195 ;
  END
END chain

END LIBRARY
