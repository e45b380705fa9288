VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN starved_stage 0 0 ;
  SIZE 3.825 BY 7.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.665 3.480 0.865 4.270 ;
    END
  END a
  PIN sp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.365 4.775 1.675 4.975 ;
    END
  END sp
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.940 2.980 2.140 5.520 ;
    END
  END s
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 0.730 2.650 1.520 ;
    END
  END yb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 3.825 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 3.825 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 3.825 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 2.695 5.520 ;
  END
END starved_stage

END LIBRARY
