VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 63.890 BY 28.235 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 8.920 12.185 34.585 12.385 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.985 11.185 3.785 11.385 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.770 12.185 5.570 12.385 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 33.170 11.185 33.970 11.385 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 62.740 8.435 63.740 28.235 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 11.035 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 61.240 23.760 ;
      LAYER Metal2 ;
      RECT 2.985 1.595 59.375 22.005 ;
      LAYER Metal3 ;
      RECT 3.285 1.595 50.810 20.845 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 63.890 28.085 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 63.740 28.235 ;
  END
END delay_path

END LIBRARY
