VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN starved_stage 0 0 ;
  SIZE 4.410 BY 9.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 4.450 1.050 4.650 ;
    END
  END a
  PIN sp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.945 4.950 2.255 5.150 ;
    END
  END sp
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 4.450 2.955 4.650 ;
    END
  END s
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.360 4.450 4.160 4.650 ;
    END
  END yb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 9.320 4.310 9.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 4.310 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 4.310 9.720 ;
      LAYER Metal2 ;
      RECT 0.550 3.905 3.860 6.125 ;
      LAYER Metal3 ;
      RECT 0.250 4.450 4.160 6.125 ;
      LAYER Metal4 ;
      RECT 0.550 4.405 3.860 5.695 ;
  END
END starved_stage

END LIBRARY
