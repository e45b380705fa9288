VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rsync
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rsync 0 0 ;
  SIZE 12.180 BY 6.000 ;
  SYMMETRY X Y ;
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.610 2.525 5.470 2.725 ;
    END
  END rst
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.845 0.275 4.705 0.475 ;
    END
  END ckb
  PIN rs
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.560 0.730 9.760 3.520 ;
    END
  END rs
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
      RECT 0.335 0.230 11.335 4.770 ;
  END
END rsync

END LIBRARY
