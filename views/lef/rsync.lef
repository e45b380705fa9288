VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rsync
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN rsync 0 0 ;
  SIZE 17.840 BY 11.460 ;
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
      RECT 0.505 3.450 11.065 3.650 ;
    END
  END ckb
  PIN run
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.790 3.450 17.590 3.650 ;
    END
  END run
  PIN rs
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 13.375 3.450 16.385 3.650 ;
    END
  END rs
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 10.820 17.740 11.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 17.740 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 17.740 11.220 ;
      LAYER Metal2 ;
      RECT 0.550 0.790 17.290 7.040 ;
      LAYER Metal3 ;
      RECT 0.505 3.450 17.590 7.040 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 17.290 6.610 ;
  END
END rsync

END LIBRARY
