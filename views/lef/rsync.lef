VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rsync
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rsync 0 0 ;
  SIZE 12.240 BY 7.000 ;
  SYMMETRY X Y ;
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.640 3.275 5.755 3.475 ;
    END
  END rst
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.620 2.025 7.030 2.225 ;
    END
  END ckb
  PIN rs
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.035 3.025 11.365 3.225 ;
    END
  END rs
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 12.240 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 12.240 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 12.240 7.000 ;
      LAYER Metal2 ;
      RECT 0.620 0.730 11.365 6.020 ;
  END
END rsync

END LIBRARY
