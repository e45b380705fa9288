VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 65.110 BY 34.920 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 12.450 21.410 50.280 21.610 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.900 19.910 3.700 20.110 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 6.200 19.910 7.000 20.110 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 57.840 19.910 58.640 20.110 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 63.960 17.160 64.960 34.920 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 19.760 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.750 1.780 62.360 32.930 ;
      LAYER Metal2 ;
      RECT 3.200 1.620 61.910 33.090 ;
      LAYER Metal3 ;
      RECT 3.155 1.620 61.955 33.090 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 65.110 34.770 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 64.960 34.920 ;
  END
END delay_path

END LIBRARY
