VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff 0 0 ;
  SIZE 32.070 BY 12.050 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 15.380 2.800 23.830 3.000 ;
    END
  END ck
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.285 9.755 8.485 10.545 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.810 5.800 17.710 6.000 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.985 11.300 18.985 11.500 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.005 10.800 18.475 11.000 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.015 9.005 20.215 10.295 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.270 6.755 20.470 7.545 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.665 32.070 6.385 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.025 32.070 0.385 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 32.070 12.050 ;
      LAYER Metal2 ;
      RECT 0.335 0.255 31.735 11.795 ;
  END
END dcvs_ff

END LIBRARY
