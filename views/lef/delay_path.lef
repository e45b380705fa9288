VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 54.220 BY 53.670 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 24.360 28.800 30.270 29.000 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.900 42.760 3.700 42.960 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.550 42.760 5.350 42.960 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 30.570 28.300 31.370 28.500 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 53.070 17.660 54.070 53.670 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 42.610 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.750 1.780 51.470 51.680 ;
      LAYER Metal2 ;
      RECT 3.200 1.620 51.020 51.840 ;
      LAYER Metal3 ;
      RECT 3.155 1.620 51.065 51.840 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 54.220 53.520 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 54.070 53.670 ;
  END
END delay_path

END LIBRARY
