VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO restore
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN restore 0 0 ;
  SIZE 22.200 BY 8.960 ;
  SYMMETRY X Y ;
  PIN dlb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.825 4.950 20.235 5.150 ;
    END
  END dlb
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.450 11.595 3.650 ;
    END
  END clkb
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.950 21.185 4.150 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.320 22.100 8.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 22.100 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 22.100 8.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.490 21.650 6.540 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 21.695 6.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 21.650 6.110 ;
  END
END restore

END LIBRARY
