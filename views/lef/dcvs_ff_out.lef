VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff_out 0 0 ;
  SIZE 18.300 BY 14.000 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.185 2.980 3.385 3.770 ;
    END
  END ck
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.025 8.775 11.845 8.975 ;
    END
  END ckb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.660 4.730 14.860 9.020 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.985 12.775 16.435 12.975 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.100 2.025 12.865 2.225 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.555 11.275 14.905 11.475 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 16.955 10.230 17.155 11.520 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 17.720 9.480 17.920 12.020 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 18.300 7.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 18.300 0.360 ;
      RECT 0.000 13.640 18.300 14.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 18.300 14.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 17.965 13.020 ;
  END
END dcvs_ff_out

END LIBRARY
