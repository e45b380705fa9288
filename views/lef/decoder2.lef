VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder2 0 0 ;
  SIZE 4.590 BY 7.000 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.665 2.480 0.865 3.270 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 4.230 2.650 5.020 ;
    END
  END sel1
  PIN thb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.410 3.480 0.610 5.770 ;
    END
  END thb1
  PIN thb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.685 0.730 1.885 5.770 ;
    END
  END thb2
  PIN thb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 0.730 2.650 1.520 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 4.590 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 4.590 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 4.590 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 2.695 5.770 ;
  END
END decoder2

END LIBRARY
