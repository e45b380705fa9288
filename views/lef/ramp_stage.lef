VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ramp_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ramp_stage 0 0 ;
  SIZE 23.400 BY 14.000 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.380 2.980 0.580 3.770 ;
    END
  END clkb
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 13.895 2.980 14.095 3.770 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 16.445 2.980 16.645 3.770 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 18.995 2.980 19.195 3.770 ;
    END
  END thb3
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.105 10.025 19.495 10.225 ;
    END
  END ibias
  PIN dlb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.345 2.480 11.545 4.770 ;
    END
  END dlb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 6.640 23.400 7.360 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 23.400 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 23.400 10.775 ;
      LAYER Metal2 ;
      RECT 0.335 0.730 22.045 10.770 ;
  END
END ramp_stage

END LIBRARY
