VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 73.670 BY 74.600 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.530 58.460 5.330 58.660 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 14.650 58.460 15.450 58.660 ;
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
      RECT 10.030 3.080 10.830 3.280 ;
    END
  END sel1
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 22.640 42.000 23.440 42.200 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 43.850 42.500 44.650 42.700 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 50.720 42.500 51.520 42.700 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 54.020 42.500 54.820 42.700 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 70.890 39.250 71.890 72.970 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.030 0.030 0.630 74.570 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 73.640 74.570 ;
      LAYER Metal2 ;
      RECT 0.230 2.270 66.190 71.140 ;
      LAYER Metal3 ;
      RECT 0.230 2.270 66.235 71.140 ;
      LAYER Metal4 ;
      RECT 0.230 1.780 72.040 72.820 ;
      LAYER Metal5 ;
      RECT 0.230 1.630 71.890 72.970 ;
  END
END clkgen

END LIBRARY
