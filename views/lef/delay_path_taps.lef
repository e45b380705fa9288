VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path_taps 0 0 ;
  SIZE 52.160 BY 49.200 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.880 38.150 20.815 38.350 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 14.635 26.650 15.435 26.850 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 15.145 27.150 15.945 27.350 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.380 39.150 19.180 39.350 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 51.010 9.200 52.010 49.200 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 38.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 49.510 47.450 ;
      LAYER Metal2 ;
      RECT 2.985 1.570 47.645 47.630 ;
      LAYER Metal3 ;
      RECT 3.030 1.570 38.810 47.630 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 52.160 49.050 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 52.010 49.200 ;
  END
END delay_path_taps

END LIBRARY
