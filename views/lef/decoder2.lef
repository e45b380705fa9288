VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder2 0 0 ;
  SIZE 4.530 BY 7.000 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.635 2.480 0.835 3.270 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.420 4.230 2.620 5.020 ;
    END
  END sel1
  PIN thb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.380 3.480 0.580 5.770 ;
    END
  END thb1
  PIN thb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.655 0.730 1.855 5.770 ;
    END
  END thb2
  PIN thb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.420 0.730 2.620 1.520 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 4.530 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 4.530 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 4.530 7.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 2.665 5.770 ;
  END
END decoder2

END LIBRARY
