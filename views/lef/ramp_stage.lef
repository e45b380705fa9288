VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ramp_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ramp_stage 0 0 ;
  SIZE 23.400 BY 12.000 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.890 1.980 1.090 2.770 ;
    END
  END clkb
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 15.935 1.980 16.135 2.770 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 18.485 1.980 18.685 2.770 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 21.035 1.980 21.235 2.770 ;
    END
  END thb3
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 14.105 9.025 19.495 9.225 ;
    END
  END ibias
  PIN dlb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 11.555 0.775 14.905 0.975 ;
    END
  END dlb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 5.640 23.400 6.360 ;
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
      RECT 0.000 0.000 23.400 9.775 ;
      LAYER Metal2 ;
      RECT 0.845 0.730 22.045 9.770 ;
  END
END ramp_stage

END LIBRARY
