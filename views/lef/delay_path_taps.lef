VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path_taps 0 0 ;
  SIZE 63.890 BY 44.700 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.880 34.150 20.815 34.350 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.715 22.650 19.515 22.850 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 19.225 24.150 20.025 24.350 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.380 35.150 19.180 35.350 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 62.740 8.200 63.740 44.700 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 34.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 61.240 42.950 ;
      LAYER Metal2 ;
      RECT 2.985 1.570 59.375 43.130 ;
      LAYER Metal3 ;
      RECT 3.030 1.570 50.560 43.130 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 63.890 44.550 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 63.740 44.700 ;
  END
END delay_path_taps

END LIBRARY
