VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN xpair_p 0 0 ;
  SIZE 3.510 BY 6.210 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.100 2.275 2.920 2.475 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.610 3.525 3.175 3.725 ;
    END
  END b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 3.510 6.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.000 1.475 3.510 6.000 ;
      LAYER Metal2 ;
      RECT 0.335 2.230 3.175 4.520 ;
  END
END xpair_p

END LIBRARY
