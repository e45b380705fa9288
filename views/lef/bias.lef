VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
  SIZE 46.920 BY 7.000 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 29.480 1.980 29.680 2.770 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 46.920 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 46.920 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 46.920 7.000 ;
      LAYER Metal2 ;
      RECT 1.895 0.230 45.025 4.770 ;
  END
END bias

END LIBRARY
