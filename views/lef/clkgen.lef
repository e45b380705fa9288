VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 72.450 BY 63.730 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 5.635 52.340 6.435 52.540 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 12.695 52.840 13.495 53.040 ;
    END
  END rst
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 6.780 3.080 7.580 3.280 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 10.030 3.080 10.830 3.280 ;
    END
  END sel1
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.870 35.315 5.670 35.515 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 8.440 35.315 9.240 35.515 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 26.290 35.815 27.090 36.015 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 27.820 35.815 28.620 36.015 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 69.670 32.565 70.670 62.100 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.030 0.030 0.630 63.700 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 72.420 63.700 ;
      LAYER Metal2 ;
      RECT 0.230 2.270 63.655 60.320 ;
      LAYER Metal3 ;
      RECT 0.230 2.270 55.090 60.320 ;
      LAYER Metal4 ;
      RECT 0.230 1.780 70.820 61.950 ;
      LAYER Metal5 ;
      RECT 0.230 1.630 70.670 62.100 ;
  END
END clkgen

END LIBRARY
