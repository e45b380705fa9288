VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 62.710 BY 24.650 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.000 13.290 1.920 13.580 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 19.040 62.710 19.330 ;
    END
  END rst
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 4.290 62.710 4.580 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 6.040 62.710 6.330 ;
    END
  END sel1
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 2.790 62.710 3.080 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 14.040 62.710 14.330 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 9.540 62.710 9.830 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 60.790 11.290 62.710 11.580 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 59.435 8.310 60.435 22.810 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
      RECT 2.275 1.810 3.275 16.310 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 62.680 24.620 ;
      LAYER Metal2 ;
      RECT 0.230 1.630 60.315 22.990 ;
      LAYER Metal3 ;
      RECT 0.000 1.630 62.710 22.990 ;
      LAYER Metal4 ;
      RECT 0.230 1.630 56.955 22.990 ;
      LAYER Metal5 ;
      RECT 0.230 1.810 60.435 22.810 ;
  END
END clkgen

END LIBRARY
