VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 6.000 BY 5.460 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.200 1.750 0.800 1.950 ;
    END
  END ga
  PIN gb
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.100 1.750 1.700 1.950 ;
    END
  END gb
  PIN da
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.000 1.750 2.600 1.950 ;
    END
  END da
  PIN db
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.900 1.750 3.500 1.950 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.800 1.750 4.400 1.950 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
      RECT 4.700 1.750 5.300 1.950 ;
    END
  END vss
END pair_n

END LIBRARY
