VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder2 0 0 ;
  SIZE 8.850 BY 5.860 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 1.750 5.745 1.950 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 3.250 7.395 3.450 ;
    END
  END sel1
  PIN thb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 2.750 3.395 2.950 ;
    END
  END thb1
  PIN thb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.500 2.250 5.300 2.450 ;
    END
  END thb2
  PIN thb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.405 1.750 8.345 1.950 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 5.220 8.750 5.620 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 8.750 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 8.750 5.620 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 8.300 4.425 ;
      LAYER Metal3 ;
      RECT 0.505 1.750 8.345 4.425 ;
      LAYER Metal4 ;
      RECT 0.550 1.705 8.300 3.995 ;
  END
END decoder2

END LIBRARY
