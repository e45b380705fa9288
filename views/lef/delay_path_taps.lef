VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path_taps 0 0 ;
  SIZE 47.065 BY 21.390 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 17.160 0.290 17.450 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 19.410 0.290 19.700 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 17.660 0.290 17.950 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 18.910 0.290 19.200 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 45.565 6.680 46.565 21.180 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.645 0.180 1.645 14.680 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.145 0.180 47.065 21.180 ;
      LAYER Metal2 ;
      RECT 0.765 0.000 45.170 21.360 ;
      LAYER Metal3 ;
      RECT 0.000 0.000 44.615 21.360 ;
      LAYER Metal4 ;
      RECT 1.065 0.000 44.615 21.360 ;
      LAYER Metal5 ;
      RECT 0.645 0.180 46.565 21.180 ;
  END
END delay_path_taps

END LIBRARY
