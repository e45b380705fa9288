VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 69.250 BY 92.850 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.530 76.710 5.330 76.910 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.070 76.710 18.870 76.910 ;
    END
  END rst
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 6.730 3.080 7.530 3.280 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 9.380 3.080 10.180 3.280 ;
    END
  END sel1
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 28.850 59.450 29.650 59.650 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 18.630 59.450 19.430 59.650 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 58.700 59.450 59.500 59.650 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 63.920 59.450 64.720 59.650 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 66.470 58.000 67.470 91.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.030 0.030 0.630 92.820 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 69.220 92.820 ;
      LAYER Metal2 ;
      RECT 0.230 2.270 64.420 89.390 ;
      LAYER Metal3 ;
      RECT 0.230 2.270 64.720 89.390 ;
      LAYER Metal4 ;
      RECT 0.230 1.780 67.620 91.070 ;
      LAYER Metal5 ;
      RECT 0.230 1.630 67.470 91.220 ;
  END
END clkgen

END LIBRARY
