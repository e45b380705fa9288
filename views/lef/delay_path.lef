VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 63.890 BY 28.000 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 8.920 11.950 35.605 12.150 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.985 10.950 3.785 11.150 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.770 11.950 5.570 12.150 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 33.170 10.950 33.970 11.150 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 62.740 8.200 63.740 28.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 10.800 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 61.240 24.025 ;
      LAYER Metal2 ;
      RECT 2.985 1.570 59.375 24.020 ;
      LAYER Metal3 ;
      RECT 3.285 1.570 50.560 23.735 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 63.890 27.850 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 63.740 28.000 ;
  END
END delay_path

END LIBRARY
