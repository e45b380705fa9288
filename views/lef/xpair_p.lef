VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN xpair_p 0 0 ;
  SIZE 4.590 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.365 3.775 1.930 3.975 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.385 4.775 4.225 4.975 ;
    END
  END b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 4.590 7.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.000 2.475 4.590 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 3.230 4.225 5.020 ;
  END
END xpair_p

END LIBRARY
