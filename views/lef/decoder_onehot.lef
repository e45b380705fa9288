VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder_onehot
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder_onehot 0 0 ;
  SIZE 23.700 BY 7.160 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 2.050 18.945 2.250 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 3.050 20.595 3.250 ;
    END
  END sel1
  PIN e0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 7.800 4.050 8.600 4.250 ;
    END
  END e0
  PIN e1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 12.750 3.550 13.550 3.750 ;
    END
  END e1
  PIN e2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 17.700 2.550 18.500 2.750 ;
    END
  END e2
  PIN e3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 22.650 2.050 23.450 2.250 ;
    END
  END e3
  PIN eb0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.755 4.550 7.395 4.750 ;
    END
  END eb0
  PIN eb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.705 4.550 12.345 4.750 ;
    END
  END eb1
  PIN eb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 14.655 2.550 17.295 2.750 ;
    END
  END eb2
  PIN eb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 19.605 2.050 22.245 2.250 ;
    END
  END eb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 6.520 23.600 6.920 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 23.600 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 23.600 6.920 ;
      LAYER Metal2 ;
      RECT 0.550 1.505 23.150 5.725 ;
      LAYER Metal3 ;
      RECT 0.505 2.050 23.450 5.725 ;
      LAYER Metal4 ;
      RECT 0.550 2.005 23.150 5.295 ;
  END
END decoder_onehot

END LIBRARY
