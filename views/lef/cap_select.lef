VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_select 0 0 ;
  SIZE 20.310 BY 7.560 ;
  SYMMETRY X Y ;
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.705 4.550 19.295 4.750 ;
    END
  END s
  PIN th1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.010 3.550 15.810 3.750 ;
    END
  END th1
  PIN th2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.660 3.550 17.460 3.750 ;
    END
  END th2
  PIN th3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 18.310 2.050 19.110 2.250 ;
    END
  END th3
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.010 4.050 15.810 4.250 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.660 4.050 17.460 4.250 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 18.310 3.550 19.110 3.750 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 6.920 20.210 7.320 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 20.210 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 20.210 7.320 ;
      LAYER Metal2 ;
      RECT 0.550 1.090 19.760 6.140 ;
      LAYER Metal3 ;
      RECT 0.505 2.050 19.805 6.140 ;
      LAYER Metal4 ;
      RECT 0.550 2.005 19.760 5.710 ;
  END
END cap_select

END LIBRARY
