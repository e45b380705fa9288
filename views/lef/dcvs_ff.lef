VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff 0 0 ;
  SIZE 57.510 BY 13.460 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.825 5.950 50.595 6.150 ;
    END
  END ck
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 17.905 6.950 33.315 7.150 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 12.445 4.450 54.405 4.650 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.950 36.425 4.150 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.665 5.450 51.545 5.650 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 39.435 3.950 56.055 4.150 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 56.460 3.450 57.260 3.650 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 12.820 57.410 13.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 57.410 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 57.410 13.220 ;
      LAYER Metal2 ;
      RECT 0.550 1.490 56.960 9.040 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 57.260 9.040 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 56.960 8.610 ;
  END
END dcvs_ff

END LIBRARY
