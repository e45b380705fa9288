VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 52.160 BY 31.000 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 8.410 12.950 35.605 13.150 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.985 11.950 3.785 12.150 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.770 12.950 5.570 13.150 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 33.170 11.950 33.970 12.150 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 51.010 9.200 52.010 31.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 11.800 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 49.510 26.025 ;
      LAYER Metal2 ;
      RECT 2.985 1.570 47.645 26.020 ;
      LAYER Metal3 ;
      RECT 3.285 1.570 40.555 25.735 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 52.160 30.850 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 52.010 31.000 ;
  END
END delay_path

END LIBRARY
