VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 72.450 BY 63.260 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 5.635 51.280 6.435 51.480 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 12.695 53.080 13.495 53.280 ;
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
      RECT 4.870 35.080 5.670 35.280 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 8.440 35.080 9.240 35.280 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 26.800 35.580 27.600 35.780 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 27.820 36.080 28.620 36.280 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 69.670 32.330 70.670 61.630 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.030 0.030 0.630 63.230 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 72.420 63.230 ;
      LAYER Metal2 ;
      RECT 0.230 2.270 63.655 60.060 ;
      LAYER Metal3 ;
      RECT 0.230 2.270 54.840 60.060 ;
      LAYER Metal4 ;
      RECT 0.230 1.780 70.820 61.480 ;
      LAYER Metal5 ;
      RECT 0.230 1.630 70.670 61.630 ;
  END
END clkgen

END LIBRARY
