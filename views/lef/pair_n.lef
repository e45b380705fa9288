VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 12.690 BY 6.000 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.845 2.025 11.845 2.225 ;
    END
  END ga
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.905 2.525 8.785 2.725 ;
    END
  END gb
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.335 3.025 9.295 3.225 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.395 0.275 9.040 0.475 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.865 1.275 10.825 1.475 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 12.690 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 12.690 3.275 ;
      LAYER Metal2 ;
      RECT 0.335 0.230 12.355 3.270 ;
  END
END pair_n

END LIBRARY
