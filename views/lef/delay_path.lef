VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 44.830 BY 52.670 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 20.940 28.300 26.850 28.500 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.900 42.260 3.700 42.460 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.550 42.260 5.350 42.460 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 34.410 27.800 35.210 28.000 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 43.680 17.160 44.680 52.670 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 42.110 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.750 1.780 42.080 50.680 ;
      LAYER Metal2 ;
      RECT 3.200 1.620 41.630 50.840 ;
      LAYER Metal3 ;
      RECT 3.155 1.620 41.675 50.840 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 44.830 52.520 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 44.680 52.670 ;
  END
END delay_path

END LIBRARY
