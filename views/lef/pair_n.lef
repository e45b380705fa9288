VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 9.120 BY 6.000 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.845 2.025 4.195 2.225 ;
    END
  END ga
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.885 2.525 6.235 2.725 ;
    END
  END gb
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.335 0.275 7.000 0.475 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.335 3.025 6.745 3.225 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.355 1.275 7.765 1.475 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 9.120 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 9.120 3.525 ;
      LAYER Metal2 ;
      RECT 0.335 0.230 8.785 3.270 ;
  END
END pair_n

END LIBRARY
