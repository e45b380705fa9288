VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 21.870 BY 6.210 ;
  SYMMETRY X Y ;
  PIN d
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.005 4.775 18.985 4.975 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.580 2.730 10.780 4.520 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.910 3.730 2.110 4.520 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 21.870 6.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.000 2.725 21.870 6.000 ;
      LAYER Metal2 ;
      RECT 1.865 2.730 18.985 5.020 ;
  END
END source_mirror

END LIBRARY
