VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN chain 0 0 ;
  SIZE 9.180 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.410 3.480 0.610 4.270 ;
    END
  END a
  PIN t0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.920 2.980 1.120 4.520 ;
    END
  END t0
  PIN t1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 2.480 2.650 4.520 ;
    END
  END t1
  PIN t2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.490 2.480 4.690 4.520 ;
    END
  END t2
  PIN t3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.530 2.480 6.730 4.520 ;
    END
  END t3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 9.180 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 9.180 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 9.180 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 1.480 8.815 5.020 ;
  END
END chain

END LIBRARY
