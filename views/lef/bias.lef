VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
  SIZE 44.550 BY 15.460 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 27.670 8.950 28.470 9.150 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 14.820 44.450 15.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 44.450 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 44.450 15.220 ;
      LAYER Metal2 ;
      RECT 0.550 0.085 44.000 11.540 ;
      LAYER Metal3 ;
      RECT 0.505 7.450 44.045 11.540 ;
      LAYER Metal4 ;
      RECT 0.550 7.405 24.000 11.110 ;
  END
END bias

END LIBRARY
