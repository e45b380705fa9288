VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 16.560 BY 4.695 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.405 2.450 14.835 2.650 ;
    END
  END ga
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.425 3.950 12.815 4.150 ;
    END
  END gb
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.725 3.450 16.155 3.650 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.745 4.450 14.135 4.650 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.845 2.950 15.275 3.150 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.030 16.560 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.030 16.560 2.200 ;
      LAYER Metal2 ;
      RECT 0.450 1.905 16.110 4.695 ;
      LAYER Metal3 ;
      RECT 0.405 2.450 16.155 4.650 ;
  END
END pair_n

END LIBRARY
