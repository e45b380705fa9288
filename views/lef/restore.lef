VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO restore
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN restore 0 0 ;
  SIZE 11.220 BY 7.000 ;
  SYMMETRY X Y ;
  PIN dlb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.805 2.980 8.005 3.770 ;
    END
  END dlb
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.705 2.980 2.905 3.770 ;
    END
  END clkb
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.875 0.775 7.285 0.975 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 11.220 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 11.220 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 11.220 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 10.855 5.020 ;
  END
END restore

END LIBRARY
