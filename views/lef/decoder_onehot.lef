VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder_onehot
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder_onehot 0 0 ;
  SIZE 12.180 BY 7.000 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.140 4.525 8.020 4.725 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.100 3.525 10.570 3.725 ;
    END
  END sel1
  PIN e0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.205 1.980 4.405 3.270 ;
    END
  END e0
  PIN e1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.500 0.730 6.700 1.520 ;
    END
  END e1
  PIN e2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.050 0.730 9.250 1.520 ;
    END
  END e2
  PIN e3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.600 2.480 11.800 5.770 ;
    END
  END e3
  PIN eb0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.865 3.025 3.940 3.225 ;
    END
  END eb0
  PIN eb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.460 0.730 4.660 1.520 ;
    END
  END eb1
  PIN eb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.010 0.730 7.210 1.520 ;
    END
  END eb2
  PIN eb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.560 0.730 9.760 1.520 ;
    END
  END eb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 12.180 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 12.180 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 12.180 7.000 ;
      LAYER Metal2 ;
      RECT 0.590 0.730 11.845 6.270 ;
  END
END decoder_onehot

END LIBRARY
