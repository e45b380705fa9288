VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN xpair_p 0 0 ;
  SIZE 7.200 BY 4.555 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 0.545 5.745 0.745 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 0.045 6.695 0.245 ;
    END
  END b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.915 7.100 4.315 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.995 7.100 4.315 ;
      LAYER Metal2 ;
      RECT 0.550 1.000 6.650 1.720 ;
      LAYER Metal3 ;
      RECT 0.505 0.045 6.695 1.720 ;
      LAYER Metal4 ;
      RECT 0.550 0.000 6.650 1.290 ;
  END
END xpair_p

END LIBRARY
