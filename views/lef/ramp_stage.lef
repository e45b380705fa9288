VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ramp_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ramp_stage 0 0 ;
  SIZE 23.460 BY 14.000 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.410 2.980 0.610 3.770 ;
    END
  END clkb
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 13.925 2.980 14.125 3.770 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 16.475 2.980 16.675 3.770 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 19.025 2.980 19.225 3.770 ;
    END
  END thb3
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.135 10.025 19.525 10.225 ;
    END
  END ibias
  PIN dlb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.375 2.480 11.575 4.770 ;
    END
  END dlb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 23.460 7.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 23.460 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 23.460 10.775 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 22.075 10.770 ;
  END
END ramp_stage

END LIBRARY
