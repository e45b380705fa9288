VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff 0 0 ;
  SIZE 27.030 BY 14.000 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 17.195 3.775 23.860 3.975 ;
    END
  END ck
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.215 10.730 3.415 11.520 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.565 10.775 18.250 10.975 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.665 3.730 0.865 12.520 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.545 9.525 16.465 9.725 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 17.195 9.775 18.250 9.975 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 18.770 7.730 18.970 8.520 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 27.030 7.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 27.030 0.360 ;
      RECT 0.000 13.640 27.030 14.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 27.030 14.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 26.665 13.770 ;
  END
END dcvs_ff

END LIBRARY
