VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tap_select 0 0 ;
  SIZE 14.730 BY 6.000 ;
  SYMMETRY X Y ;
  PIN t0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.185 1.980 3.385 2.770 ;
    END
  END t0
  PIN t1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.755 1.980 6.955 2.770 ;
    END
  END t1
  PIN t2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.325 1.980 10.525 2.770 ;
    END
  END t2
  PIN t3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 13.895 1.980 14.095 2.770 ;
    END
  END t3
  PIN e0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.635 1.980 0.835 2.770 ;
    END
  END e0
  PIN e1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.205 1.980 4.405 2.770 ;
    END
  END e1
  PIN e2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.775 1.980 7.975 2.770 ;
    END
  END e2
  PIN e3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.345 1.980 11.545 2.770 ;
    END
  END e3
  PIN eb0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.145 2.730 1.345 3.520 ;
    END
  END eb0
  PIN eb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.695 1.980 3.895 2.770 ;
    END
  END eb1
  PIN eb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 7.265 1.980 7.465 2.770 ;
    END
  END eb2
  PIN eb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 10.835 1.980 11.035 2.770 ;
    END
  END eb3
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.395 0.775 14.395 0.975 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 14.730 6.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 14.730 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 14.730 6.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 14.395 4.520 ;
  END
END tap_select

END LIBRARY
