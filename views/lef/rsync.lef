VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rsync
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rsync 0 0 ;
  SIZE 17.720 BY 11.460 ;
  SYMMETRY X Y ;
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 4.450 9.415 4.650 ;
    END
  END rst
  PIN ckb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.450 11.575 3.650 ;
    END
  END ckb
  PIN rs
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 14.395 3.450 15.895 3.650 ;
    END
  END rs
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 10.820 17.620 11.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 17.620 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 17.620 11.220 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 17.170 6.625 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 17.215 6.625 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 17.170 6.195 ;
  END
END rsync

END LIBRARY
