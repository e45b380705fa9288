VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN starved_stage 0 0 ;
  SIZE 4.020 BY 6.000 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.380 1.980 0.580 2.770 ;
    END
  END a
  PIN sp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.335 3.775 1.645 3.975 ;
    END
  END sp
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.890 1.480 1.090 3.520 ;
    END
  END s
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.675 0.730 2.875 2.770 ;
    END
  END yb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 4.020 6.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 4.020 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 4.020 6.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 3.685 4.020 ;
  END
END starved_stage

END LIBRARY
