VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path_taps 0 0 ;
  SIZE 44.830 BY 60.770 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 3.050 47.760 23.760 47.960 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 17.700 31.800 18.500 32.000 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 19.350 28.800 20.150 29.000 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 31.320 47.760 32.120 47.960 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 43.680 17.160 44.680 60.770 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 47.610 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.750 1.780 42.080 58.780 ;
      LAYER Metal2 ;
      RECT 3.200 1.620 41.630 58.440 ;
      LAYER Metal3 ;
      RECT 2.600 1.620 41.675 58.440 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 44.830 60.620 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 44.680 60.770 ;
  END
END delay_path_taps

END LIBRARY
