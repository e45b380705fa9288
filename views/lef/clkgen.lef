VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkgen
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkgen 0 0 ;
  SIZE 60.720 BY 68.760 ;
  SYMMETRY X Y ;
  PIN clk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 5.635 56.580 6.435 56.780 ;
    END
  END clk
  PIN rst
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 12.695 56.580 13.495 56.780 ;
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
      RECT 9.980 3.080 10.780 3.280 ;
    END
  END sel1
  PIN phi1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 4.870 38.080 5.670 38.280 ;
    END
  END phi1
  PIN phi2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 6.655 38.080 7.455 38.280 ;
    END
  END phi2
  PIN clk2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 20.170 38.580 20.970 38.780 ;
    END
  END clk2
  PIN clk2_b
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
      RECT 21.700 38.580 22.500 38.780 ;
    END
  END clk2_b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
      RECT 57.940 35.330 58.940 67.130 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.030 0.030 0.630 68.730 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.030 0.030 60.690 68.730 ;
      LAYER Metal2 ;
      RECT 0.230 2.270 51.925 65.560 ;
      LAYER Metal3 ;
      RECT 0.230 2.270 44.835 65.560 ;
      LAYER Metal4 ;
      RECT 0.230 1.780 59.090 66.980 ;
      LAYER Metal5 ;
      RECT 0.230 1.630 58.940 67.130 ;
  END
END clkgen

END LIBRARY
