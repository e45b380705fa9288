VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff_out 0 0 ;
  SIZE 33.090 BY 12.025 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.735 1.980 5.935 2.770 ;
    END
  END ck
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.495 7.275 15.415 7.475 ;
    END
  END ckb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.735 3.775 26.635 3.975 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.005 8.025 17.455 8.225 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.610 11.525 23.065 11.725 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.160 3.775 11.845 3.975 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.480 9.775 22.300 9.975 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 22.310 10.480 22.510 11.270 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 33.090 6.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 33.090 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 33.090 12.025 ;
      LAYER Metal2 ;
      RECT 0.335 0.230 32.755 11.770 ;
  END
END dcvs_ff_out

END LIBRARY
