VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff_out 0 0 ;
  SIZE 60.690 BY 11.960 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.825 6.950 7.275 7.150 ;
    END
  END ck
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.765 4.450 42.975 4.650 ;
    END
  END ckb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 23.875 6.450 50.205 6.650 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 8.125 6.950 57.585 7.150 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.950 34.455 4.150 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.665 5.450 54.725 5.650 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 54.675 3.950 59.235 4.150 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 59.640 3.450 60.440 3.650 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 11.320 60.590 11.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 60.590 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 60.590 11.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.490 60.140 9.540 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 60.440 9.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 60.140 9.110 ;
  END
END dcvs_ff_out

END LIBRARY
