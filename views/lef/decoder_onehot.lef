VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder_onehot
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder_onehot 0 0 ;
  SIZE 12.240 BY 7.000 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.170 4.525 8.050 4.725 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.130 3.525 10.600 3.725 ;
    END
  END sel1
  PIN e0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.235 1.980 4.435 3.270 ;
    END
  END e0
  PIN e1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.530 0.730 6.730 1.520 ;
    END
  END e1
  PIN e2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.080 0.730 9.280 1.520 ;
    END
  END e2
  PIN e3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.630 2.480 11.830 5.770 ;
    END
  END e3
  PIN eb0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.895 3.025 3.970 3.225 ;
    END
  END eb0
  PIN eb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.490 0.730 4.690 1.520 ;
    END
  END eb1
  PIN eb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.040 0.730 7.240 1.520 ;
    END
  END eb2
  PIN eb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.590 0.730 9.790 1.520 ;
    END
  END eb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 12.240 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 12.240 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 12.240 7.000 ;
      LAYER Metal2 ;
      RECT 0.620 0.730 11.875 6.270 ;
  END
END decoder_onehot

END LIBRARY
