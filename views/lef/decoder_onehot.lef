VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder_onehot
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder_onehot 0 0 ;
  SIZE 12.180 BY 6.000 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.590 2.025 10.060 2.225 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.100 2.525 10.570 2.725 ;
    END
  END sel1
  PIN e0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.950 0.730 4.150 1.520 ;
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
      RECT 11.600 1.480 11.800 4.770 ;
    END
  END e3
  PIN eb0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.865 1.025 3.430 1.225 ;
    END
  END eb0
  PIN eb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.415 1.525 6.235 1.725 ;
    END
  END eb1
  PIN eb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.965 1.525 8.785 1.725 ;
    END
  END eb2
  PIN eb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.280 2.025 11.335 2.225 ;
    END
  END eb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 12.180 6.000 ;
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
      RECT 0.000 0.000 12.180 6.000 ;
      LAYER Metal2 ;
      RECT 0.590 0.730 11.845 5.270 ;
  END
END decoder_onehot

END LIBRARY
