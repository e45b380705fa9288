VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO clkbuf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN clkbuf 0 0 ;
  SIZE 11.400 BY 7.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.450 2.955 3.650 ;
    END
  END a
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.950 9.435 4.150 ;
    END
  END yb
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 5.775 3.450 10.385 3.650 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.320 11.300 7.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 11.300 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 2.900 0.800 3.200 ;
      RECT 0.500 4.400 0.800 4.700 ;
      RECT 0.985 2.490 1.195 2.920 ;
      RECT 0.985 4.680 1.195 5.110 ;
      RECT 1.010 0.430 1.170 2.490 ;
      RECT 1.010 5.110 1.170 7.320 ;
      RECT 1.495 2.490 1.705 2.920 ;
      RECT 1.495 4.680 1.705 5.110 ;
      RECT 1.520 0.780 1.680 2.490 ;
      RECT 1.520 5.110 1.680 6.820 ;
      RECT 2.005 2.490 2.215 2.920 ;
      RECT 2.005 4.680 2.215 5.110 ;
      RECT 2.030 0.430 2.190 2.490 ;
      RECT 2.030 5.110 2.190 7.320 ;
      RECT 2.660 4.400 2.960 4.700 ;
      RECT 3.145 4.680 3.355 5.110 ;
      RECT 3.170 5.110 3.330 7.320 ;
      RECT 3.655 4.680 3.865 5.110 ;
      RECT 3.680 5.110 3.840 6.820 ;
      RECT 4.165 4.680 4.375 5.110 ;
      RECT 4.190 5.110 4.350 7.320 ;
      RECT 4.820 2.900 5.120 3.200 ;
      RECT 4.820 4.400 5.120 4.700 ;
      RECT 5.305 2.490 5.515 2.920 ;
      RECT 5.305 4.680 5.515 5.110 ;
      RECT 5.330 0.430 5.490 2.490 ;
      RECT 5.330 5.110 5.490 7.320 ;
      RECT 5.815 2.490 6.025 2.920 ;
      RECT 5.815 4.680 6.025 5.110 ;
      RECT 5.840 0.780 6.000 2.490 ;
      RECT 5.840 5.110 6.000 6.820 ;
      RECT 6.325 2.490 6.535 2.920 ;
      RECT 6.325 4.680 6.535 5.110 ;
      RECT 6.350 0.430 6.510 2.490 ;
      RECT 6.350 5.110 6.510 7.320 ;
      RECT 6.980 2.900 7.280 3.200 ;
      RECT 6.980 4.400 7.280 4.700 ;
      RECT 7.465 2.490 7.675 2.920 ;
      RECT 7.465 4.680 7.675 5.110 ;
      RECT 7.490 0.430 7.650 2.490 ;
      RECT 7.490 5.110 7.650 7.320 ;
      RECT 7.975 2.490 8.185 2.920 ;
      RECT 7.975 4.680 8.185 5.110 ;
      RECT 8.000 0.780 8.160 2.490 ;
      RECT 8.000 5.110 8.160 6.820 ;
      RECT 8.485 4.680 8.695 5.110 ;
      RECT 8.510 5.110 8.670 7.320 ;
      RECT 9.140 4.400 9.440 4.700 ;
      RECT 9.625 4.680 9.835 5.110 ;
      RECT 9.650 5.110 9.810 7.320 ;
      RECT 10.135 4.680 10.345 5.110 ;
      RECT 10.160 5.110 10.320 6.820 ;
      RECT 10.645 4.680 10.855 5.110 ;
      RECT 10.670 5.110 10.830 7.320 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 0.750 3.695 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 1.500 2.490 1.700 4.195 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.710 4.405 2.910 5.125 ;
      RECT 3.660 4.820 3.860 5.540 ;
      RECT 4.870 2.905 5.070 4.195 ;
      RECT 4.870 4.405 5.070 5.125 ;
      RECT 5.820 2.490 6.020 3.695 ;
      RECT 5.820 4.820 6.020 5.540 ;
      RECT 7.030 2.905 7.230 4.195 ;
      RECT 7.030 4.405 7.230 5.125 ;
      RECT 7.980 2.490 8.180 3.695 ;
      RECT 7.980 4.820 8.180 5.540 ;
      RECT 9.190 4.405 9.390 5.125 ;
      RECT 10.140 4.820 10.340 5.540 ;
      LAYER Metal3 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.710 4.405 2.910 5.125 ;
      RECT 3.660 4.820 3.860 5.540 ;
      RECT 4.870 4.405 5.070 5.125 ;
      RECT 5.820 4.820 6.020 5.540 ;
      RECT 7.030 4.405 7.230 5.125 ;
      RECT 7.980 4.820 8.180 5.540 ;
      RECT 9.190 4.405 9.390 5.125 ;
      RECT 10.140 4.820 10.340 5.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 0.750 4.695 ;
      RECT 1.500 3.905 1.700 5.110 ;
      RECT 2.710 3.405 2.910 4.695 ;
      RECT 3.660 3.905 3.860 5.110 ;
      RECT 4.870 3.905 5.070 4.695 ;
      RECT 5.820 3.405 6.020 5.110 ;
      RECT 7.030 3.905 7.230 4.695 ;
      RECT 7.980 3.405 8.180 5.110 ;
      RECT 9.190 3.905 9.390 4.695 ;
      RECT 10.140 3.405 10.340 5.110 ;
  END
END clkbuf

END LIBRARY
