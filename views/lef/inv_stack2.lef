VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_stack2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_stack2 0 0 ;
  SIZE 3.900 BY 7.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 2.450 2.445 2.650 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.200 3.950 2.000 4.150 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.320 3.800 7.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 3.800 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.900 0.800 2.200 ;
      RECT 0.500 4.400 0.800 4.700 ;
      RECT 0.985 1.490 1.195 1.920 ;
      RECT 0.985 4.680 1.195 5.110 ;
      RECT 1.010 0.780 1.170 1.490 ;
      RECT 1.010 5.110 1.170 6.820 ;
      RECT 1.495 1.490 1.705 1.920 ;
      RECT 1.495 4.680 1.705 5.110 ;
      RECT 1.520 0.780 1.680 1.490 ;
      RECT 1.520 5.110 1.680 6.820 ;
      RECT 2.150 1.900 2.450 2.200 ;
      RECT 2.150 4.400 2.450 4.700 ;
      RECT 2.635 1.490 2.845 1.920 ;
      RECT 2.635 4.680 2.845 5.110 ;
      RECT 2.660 0.430 2.820 1.490 ;
      RECT 2.660 5.110 2.820 7.320 ;
      RECT 3.145 1.490 3.355 1.920 ;
      RECT 3.145 4.680 3.355 5.110 ;
      RECT 3.170 0.780 3.330 1.490 ;
      RECT 3.170 5.110 3.330 6.820 ;
      LAYER Metal2 ;
      RECT 0.550 1.905 0.750 2.695 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 0.990 1.490 1.190 3.195 ;
      RECT 0.990 4.820 1.190 5.540 ;
      RECT 1.500 1.490 1.700 4.195 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.200 1.905 2.400 2.695 ;
      RECT 2.200 4.405 2.400 5.125 ;
      RECT 3.150 1.490 3.350 3.195 ;
      RECT 3.150 4.820 3.350 5.540 ;
      LAYER Metal3 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 0.945 2.950 3.395 3.150 ;
      RECT 0.945 3.450 3.395 3.650 ;
      RECT 0.990 4.820 1.190 5.540 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.200 4.405 2.400 5.125 ;
      RECT 3.150 4.820 3.350 5.540 ;
      LAYER Metal4 ;
      RECT 0.550 2.405 0.750 4.695 ;
      RECT 0.990 3.405 1.190 5.110 ;
      RECT 1.500 3.905 1.700 5.110 ;
      RECT 2.200 2.405 2.400 4.695 ;
      RECT 3.150 3.405 3.350 5.110 ;
  END
END inv_stack2

END LIBRARY
