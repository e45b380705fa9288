VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path_taps
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path_taps 0 0 ;
  SIZE 63.890 BY 45.565 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 2.880 34.805 19.795 35.005 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.715 24.095 19.515 24.295 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 19.225 24.595 20.025 24.795 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.380 35.805 19.180 36.005 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 62.740 8.435 63.740 45.565 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 0.150 0.000 1.150 34.655 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 2.650 1.750 61.240 43.605 ;
      LAYER Metal2 ;
      RECT 2.985 1.595 59.375 43.785 ;
      LAYER Metal3 ;
      RECT 3.030 1.595 50.810 43.785 ;
      LAYER Metal4 ;
      RECT 0.000 0.150 63.890 45.415 ;
      LAYER Metal5 ;
      RECT 0.150 0.000 63.740 45.565 ;
  END
END delay_path_taps

END LIBRARY
