VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 12.750 BY 7.000 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 6.995 3.025 11.875 3.225 ;
    END
  END ga
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.935 3.525 8.815 3.725 ;
    END
  END gb
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 0.365 0.775 12.385 0.975 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 3.425 1.775 9.325 1.975 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
      RECT 1.895 1.275 10.855 1.475 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.000 12.750 0.360 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.000 0.000 12.750 3.775 ;
      LAYER Metal2 ;
      RECT 0.365 0.730 12.385 3.770 ;
  END
END pair_n

END LIBRARY
