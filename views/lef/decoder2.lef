VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder2 0 0 ;
  SIZE 13.800 BY 5.860 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 1.750 9.045 1.950 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 3.250 10.695 3.450 ;
    END
  END sel1
  PIN th1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.500 2.250 5.300 2.450 ;
    END
  END th1
  PIN th2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 7.800 2.250 8.600 2.450 ;
    END
  END th2
  PIN th3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 12.750 1.750 13.550 1.950 ;
    END
  END th3
  PIN thb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 2.750 4.095 2.950 ;
    END
  END thb1
  PIN thb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.405 2.250 7.395 2.450 ;
    END
  END thb2
  PIN thb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.705 1.750 12.345 1.950 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 5.220 13.700 5.620 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 5.620 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 13.250 4.425 ;
      LAYER Metal3 ;
      RECT 0.505 1.750 13.550 4.425 ;
      LAYER Metal4 ;
      RECT 0.550 1.705 13.250 3.995 ;
  END
END decoder2

END LIBRARY
