VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 47.210 BY 21.390 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 3.160 0.290 3.450 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 46.920 2.660 47.210 2.950 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 46.920 4.410 47.210 4.700 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 46.920 9.160 47.210 9.450 ;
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
      RECT 0.510 0.000 45.170 21.360 ;
      LAYER Metal3 ;
      RECT 0.000 0.000 47.210 21.360 ;
      LAYER Metal4 ;
      RECT 0.255 0.000 44.615 21.360 ;
      LAYER Metal5 ;
      RECT 0.645 0.180 46.565 21.180 ;
  END
END delay_path

END LIBRARY
