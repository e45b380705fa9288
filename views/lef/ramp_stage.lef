VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ramp_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ramp_stage 0 0 ;
  SIZE 35.880 BY 10.460 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 3.450 1.050 3.650 ;
    END
  END clkb
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 26.540 4.450 27.340 4.650 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 30.210 4.450 31.010 4.650 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 33.880 3.450 34.680 3.650 ;
    END
  END thb3
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.950 13.475 4.150 ;
    END
  END ibias
  PIN dlb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.615 4.450 24.365 4.650 ;
    END
  END dlb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 9.820 35.780 10.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 35.780 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.100 0.030 35.780 10.220 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 35.330 5.625 ;
      LAYER Metal3 ;
      RECT 0.250 3.450 35.375 5.625 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 35.330 5.195 ;
  END
END ramp_stage

END LIBRARY
