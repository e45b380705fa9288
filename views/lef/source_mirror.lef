VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 39.530 BY 4.690 ;
  SYMMETRY X Y ;
  PIN d
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.845 1.545 36.455 1.745 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.525 0.545 35.135 0.745 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.965 1.045 35.575 1.245 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.915 39.430 4.315 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.100 1.995 39.430 4.315 ;
      LAYER Metal2 ;
      RECT 0.550 2.000 38.980 4.690 ;
      LAYER Metal3 ;
      RECT 0.505 0.045 39.025 4.690 ;
      LAYER Metal4 ;
      RECT 0.550 0.000 38.980 4.260 ;
  END
END source_mirror

END LIBRARY
