VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN chain 0 0 ;
  SIZE 9.120 BY 6.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.380 1.980 0.580 2.770 ;
    END
  END a
  PIN t0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.890 1.480 1.090 3.520 ;
    END
  END t0
  PIN t1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.185 1.480 3.385 2.770 ;
    END
  END t1
  PIN t2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.225 1.480 5.425 2.770 ;
    END
  END t2
  PIN t3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.265 1.480 7.465 2.770 ;
    END
  END t3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 9.120 6.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 9.120 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 9.120 6.000 ;
      LAYER Metal2 ;
      RECT 0.335 1.480 8.530 3.520 ;
  END
END chain

END LIBRARY
