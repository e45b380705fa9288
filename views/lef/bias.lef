VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
  SIZE 37.710 BY 14.960 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 20.830 8.950 21.630 9.150 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 14.320 37.610 14.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 37.610 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 37.610 14.720 ;
      LAYER Metal2 ;
      RECT 0.550 0.085 37.160 11.040 ;
      LAYER Metal3 ;
      RECT 0.505 7.450 37.205 11.040 ;
      LAYER Metal4 ;
      RECT 0.550 7.405 22.860 10.610 ;
  END
END bias

END LIBRARY
