VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO restore
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN restore 0 0 ;
  SIZE 11.160 BY 7.000 ;
  SYMMETRY X Y ;
  PIN dlb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.775 2.980 7.975 3.770 ;
    END
  END dlb
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.675 2.980 2.875 3.770 ;
    END
  END clkb
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.845 0.775 7.255 0.975 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 11.160 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 11.160 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 11.160 7.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 10.825 5.020 ;
  END
END restore

END LIBRARY
