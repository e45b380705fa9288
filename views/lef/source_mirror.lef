VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 29.580 BY 7.000 ;
  SYMMETRY X Y ;
  PIN d
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 12.605 5.275 27.685 5.475 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 3.730 2.650 4.520 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.075 5.775 26.665 5.975 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 29.580 7.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.000 3.725 29.580 7.000 ;
      LAYER Metal2 ;
      RECT 1.895 3.730 27.685 6.020 ;
  END
END source_mirror

END LIBRARY
