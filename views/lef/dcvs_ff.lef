VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvs_ff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_ff 0 0 ;
  SIZE 32.070 BY 12.000 ;
  SYMMETRY X Y ;
  PIN ck
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 18.695 2.775 28.930 2.975 ;
    END
  END ck
  PIN pd
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.690 9.775 10.060 9.975 ;
    END
  END pd
  PIN rs
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.105 6.525 17.200 6.725 ;
    END
  END rs
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.985 10.275 18.985 10.475 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.005 10.775 18.475 10.975 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.015 8.980 20.215 10.270 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 20.270 6.730 20.470 7.520 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 32.070 6.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 32.070 0.360 ;
      RECT 0.000 11.640 32.070 12.000 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 32.070 12.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.230 31.735 11.270 ;
  END
END dcvs_ff

END LIBRARY
