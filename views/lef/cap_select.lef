VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_select 0 0 ;
  SIZE 16.890 BY 7.560 ;
  SYMMETRY X Y ;
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 12.285 4.550 15.875 4.750 ;
    END
  END s
  PIN th1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 11.590 3.550 12.390 3.750 ;
    END
  END th1
  PIN th2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 13.240 3.550 14.040 3.750 ;
    END
  END th2
  PIN th3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 14.890 2.050 15.690 2.250 ;
    END
  END th3
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 11.590 4.050 12.390 4.250 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 13.240 4.050 14.040 4.250 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 14.890 3.550 15.690 3.750 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 6.920 16.790 7.320 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 16.790 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 16.790 7.320 ;
      LAYER Metal2 ;
      RECT 0.550 1.505 16.340 5.725 ;
      LAYER Metal3 ;
      RECT 0.505 2.050 16.385 5.725 ;
      LAYER Metal4 ;
      RECT 0.550 2.005 16.340 5.295 ;
  END
END cap_select

END LIBRARY
