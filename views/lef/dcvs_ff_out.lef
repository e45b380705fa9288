VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff_out 0 0 ;
  SIZE 27.990 BY 12.000 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.245 3.230 6.445 4.020 ;
    END
  END ck
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 12.575 5.025 15.925 5.225 ;
    END
  END ckb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.015 3.730 20.215 8.270 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 23.075 2.730 23.275 9.270 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 19.205 0.775 27.655 0.975 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 13.595 10.275 22.045 10.475 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 22.010 9.775 23.830 9.975 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 23.840 6.730 24.040 7.520 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 27.990 6.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 27.990 0.360 ;
      RECT 0.000 11.640 27.990 12.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 27.990 12.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.480 27.655 11.770 ;
  END
END dcvs_ff_out

END LIBRARY
