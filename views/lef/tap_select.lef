VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN tap_select 0 0 ;
  SIZE 10.710 BY 7.000 ;
  SYMMETRY X Y ;
  PIN t0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 2.450 2.980 2.650 3.770 ;
    END
  END t0
  PIN t1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.000 2.980 5.200 3.770 ;
    END
  END t1
  PIN t2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.785 2.980 6.985 3.770 ;
    END
  END t2
  PIN t3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 9.335 2.980 9.535 3.770 ;
    END
  END t3
  PIN e0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.665 2.980 0.865 3.770 ;
    END
  END e0
  PIN e1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.215 2.980 3.415 3.770 ;
    END
  END e1
  PIN e2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 5.765 2.980 5.965 3.770 ;
    END
  END e2
  PIN e3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.315 2.980 8.515 3.770 ;
    END
  END e3
  PIN eb0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.175 3.730 1.375 4.520 ;
    END
  END eb0
  PIN eb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.725 3.730 3.925 4.520 ;
    END
  END eb1
  PIN eb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.275 3.730 6.475 4.520 ;
    END
  END eb2
  PIN eb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 8.825 3.730 9.025 4.520 ;
    END
  END eb3
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.895 1.775 9.835 1.975 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 10.710 7.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 10.710 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 10.710 7.000 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 10.345 5.020 ;
  END
END tap_select

END LIBRARY
