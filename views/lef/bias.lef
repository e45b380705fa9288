VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
  SIZE 58.590 BY 6.235 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 41.180 1.755 41.380 2.545 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.665 58.590 6.025 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.025 58.590 0.385 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 58.590 6.025 ;
      LAYER Metal2 ;
      RECT 1.355 0.255 56.725 5.045 ;
  END
END bias

END LIBRARY
