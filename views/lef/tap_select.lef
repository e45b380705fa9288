VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tap_select 0 0 ;
  SIZE 13.800 BY 11.960 ;
  SYMMETRY X Y ;
  PIN t0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.900 5.450 2.700 5.650 ;
    END
  END t0
  PIN t1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 5.200 5.950 6.000 6.150 ;
    END
  END t1
  PIN t2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 8.500 5.950 9.300 6.150 ;
    END
  END t2
  PIN t3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 11.800 5.950 12.600 6.150 ;
    END
  END t3
  PIN e0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 4.450 1.050 4.650 ;
    END
  END e0
  PIN e1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.550 4.450 4.350 4.650 ;
    END
  END e1
  PIN e2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.850 4.450 7.650 4.650 ;
    END
  END e2
  PIN e3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 10.150 4.450 10.950 4.650 ;
    END
  END e3
  PIN eb0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 4.950 1.050 5.150 ;
    END
  END eb0
  PIN eb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.550 4.950 4.350 5.150 ;
    END
  END eb1
  PIN eb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.850 4.950 7.650 5.150 ;
    END
  END eb2
  PIN eb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 10.150 4.950 10.950 5.150 ;
    END
  END eb3
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.105 5.450 13.295 5.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 11.320 13.700 11.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 11.720 ;
      LAYER Metal2 ;
      RECT 0.550 3.905 13.250 7.125 ;
      LAYER Metal3 ;
      RECT 0.250 4.450 13.295 7.125 ;
      LAYER Metal4 ;
      RECT 0.550 4.905 13.250 6.695 ;
  END
END tap_select

END LIBRARY
