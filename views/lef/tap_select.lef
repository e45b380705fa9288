VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tap_select 0 0 ;
  SIZE 10.650 BY 7.000 ;
  SYMMETRY X Y ;
  PIN t0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.420 2.980 2.620 3.770 ;
    END
  END t0
  PIN t1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 4.970 2.980 5.170 3.770 ;
    END
  END t1
  PIN t2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.755 2.980 6.955 3.770 ;
    END
  END t2
  PIN t3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.305 2.980 9.505 3.770 ;
    END
  END t3
  PIN e0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.635 2.980 0.835 3.770 ;
    END
  END e0
  PIN e1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.185 2.980 3.385 3.770 ;
    END
  END e1
  PIN e2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.735 2.980 5.935 3.770 ;
    END
  END e2
  PIN e3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.285 2.980 8.485 3.770 ;
    END
  END e3
  PIN eb0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.145 3.730 1.345 4.520 ;
    END
  END eb0
  PIN eb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.695 3.730 3.895 4.520 ;
    END
  END eb1
  PIN eb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.245 3.730 6.445 4.520 ;
    END
  END eb2
  PIN eb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.795 3.730 8.995 4.520 ;
    END
  END eb3
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.865 1.775 9.805 1.975 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 10.650 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 10.650 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 10.650 7.000 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 10.315 5.020 ;
  END
END tap_select

END LIBRARY
