VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO restore
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN restore 0 0 ;
  SIZE 13.080 BY 8.460 ;
  SYMMETRY X Y ;
  PIN dlb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.685 4.450 8.055 4.650 ;
    END
  END dlb
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 3.450 1.050 3.650 ;
    END
  END clkb
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.450 12.065 3.650 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.820 12.980 8.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 12.980 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 12.980 8.220 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 12.530 5.625 ;
      LAYER Metal3 ;
      RECT 0.250 3.450 12.575 5.625 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 12.530 5.195 ;
  END
END restore

END LIBRARY
