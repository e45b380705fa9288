VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff_out 0 0 ;
  SIZE 18.360 BY 14.000 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.215 2.980 3.415 3.770 ;
    END
  END ck
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.055 8.775 11.875 8.975 ;
    END
  END ckb
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.690 4.730 14.890 9.020 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.015 12.775 16.465 12.975 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.130 2.025 12.895 2.225 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.585 11.275 14.935 11.475 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 16.985 10.230 17.185 11.520 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 17.750 9.480 17.950 12.020 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 18.360 7.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 18.360 0.360 ;
      RECT 0.000 13.640 18.360 14.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 18.360 14.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 17.995 13.020 ;
  END
END dcvs_ff_out

END LIBRARY
