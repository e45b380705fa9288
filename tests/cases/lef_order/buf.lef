VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_half
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buf_half 0 0 ;
  SIZE 2.250 BY 5.460 ;
  SYMMETRY X Y ;
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.200 2.250 2.000 2.450 ;
    END
  END y
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 1.750 1.050 1.950 ;
    END
  END a
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 2.150 0.430 ;
    END
  END vss
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 4.220 2.150 5.220 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
  END
END buf_half

MACRO buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN buf 0 0 ;
  SIZE 2.250 BY 5.460 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 1.750 1.050 1.950 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.200 2.250 2.000 2.450 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 4.220 2.150 5.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 2.150 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
  END
END buf

END LIBRARY
