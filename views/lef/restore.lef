VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO restore
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN restore 0 0 ;
  SIZE 9.240 BY 8.460 ;
  SYMMETRY X Y ;
  PIN dlb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.665 4.450 7.275 4.650 ;
    END
  END dlb
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 2.950 2.955 3.150 ;
    END
  END clkb
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.450 8.225 3.650 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.820 9.140 8.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 9.140 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 2.400 0.800 2.700 ;
      RECT 0.500 4.900 0.800 5.200 ;
      RECT 0.985 1.990 1.195 2.420 ;
      RECT 0.985 5.180 1.195 5.610 ;
      RECT 1.010 0.430 1.170 1.990 ;
      RECT 1.010 5.610 1.170 7.820 ;
      RECT 1.495 1.990 1.705 2.420 ;
      RECT 1.495 5.180 1.705 5.610 ;
      RECT 1.520 0.780 1.680 1.990 ;
      RECT 1.520 5.610 1.680 7.320 ;
      RECT 2.005 1.990 2.215 2.420 ;
      RECT 2.005 5.180 2.215 5.610 ;
      RECT 2.030 0.430 2.190 1.990 ;
      RECT 2.030 5.610 2.190 7.820 ;
      RECT 2.660 1.900 2.960 2.200 ;
      RECT 2.660 4.900 2.960 5.200 ;
      RECT 3.145 1.490 3.355 1.920 ;
      RECT 3.145 5.180 3.355 5.610 ;
      RECT 3.170 0.430 3.330 1.490 ;
      RECT 3.170 5.610 3.330 7.820 ;
      RECT 3.655 1.490 3.865 1.920 ;
      RECT 3.655 5.180 3.865 5.610 ;
      RECT 3.680 0.780 3.840 1.490 ;
      RECT 3.680 5.610 3.840 7.320 ;
      RECT 4.165 5.180 4.375 5.610 ;
      RECT 4.190 5.610 4.350 7.820 ;
      RECT 4.820 4.900 5.120 5.200 ;
      RECT 5.305 5.180 5.515 5.610 ;
      RECT 5.330 5.610 5.490 7.320 ;
      RECT 5.815 5.180 6.025 5.610 ;
      RECT 5.840 5.610 6.000 7.320 ;
      RECT 6.325 5.180 6.535 5.610 ;
      RECT 6.350 5.610 6.510 7.320 ;
      RECT 6.980 4.900 7.280 5.200 ;
      RECT 7.465 5.180 7.675 5.610 ;
      RECT 7.490 5.610 7.650 7.320 ;
      RECT 7.975 5.180 8.185 5.610 ;
      RECT 8.000 5.610 8.160 7.320 ;
      RECT 8.485 5.180 8.695 5.610 ;
      RECT 8.510 5.610 8.670 7.320 ;
      LAYER Metal2 ;
      RECT 0.550 2.405 0.750 3.195 ;
      RECT 0.550 4.905 0.750 5.625 ;
      RECT 1.500 1.990 1.700 3.695 ;
      RECT 1.500 5.320 1.700 6.040 ;
      RECT 2.710 1.905 2.910 4.695 ;
      RECT 2.710 4.905 2.910 5.625 ;
      RECT 3.660 1.490 3.860 3.695 ;
      RECT 3.660 5.320 3.860 6.040 ;
      RECT 4.870 4.905 5.070 5.625 ;
      RECT 5.310 5.320 5.510 6.040 ;
      RECT 5.820 5.320 6.020 6.040 ;
      RECT 6.330 5.320 6.530 6.040 ;
      RECT 7.030 4.905 7.230 5.625 ;
      RECT 7.470 5.320 7.670 6.040 ;
      RECT 7.980 5.320 8.180 6.040 ;
      RECT 8.490 5.320 8.690 6.040 ;
      LAYER Metal3 ;
      RECT 0.550 4.905 0.750 5.625 ;
      RECT 1.455 3.950 8.735 4.150 ;
      RECT 1.500 5.320 1.700 6.040 ;
      RECT 2.710 4.905 2.910 5.625 ;
      RECT 3.660 5.320 3.860 6.040 ;
      RECT 4.870 4.905 5.070 5.625 ;
      RECT 5.310 5.320 5.510 6.040 ;
      RECT 5.820 5.320 6.020 6.040 ;
      RECT 6.330 5.320 6.530 6.040 ;
      RECT 7.030 4.905 7.230 5.625 ;
      RECT 7.470 5.320 7.670 6.040 ;
      RECT 7.980 5.320 8.180 6.040 ;
      RECT 8.490 5.320 8.690 6.040 ;
      LAYER Metal4 ;
      RECT 0.550 2.905 0.750 5.195 ;
      RECT 1.500 3.905 1.700 5.610 ;
      RECT 2.710 2.905 2.910 5.195 ;
      RECT 3.660 3.905 3.860 5.610 ;
      RECT 4.870 4.405 5.070 5.195 ;
      RECT 5.310 3.905 5.510 5.610 ;
      RECT 5.820 3.405 6.020 5.610 ;
      RECT 6.330 3.905 6.530 5.610 ;
      RECT 7.030 4.405 7.230 5.195 ;
      RECT 7.470 3.905 7.670 5.610 ;
      RECT 7.980 3.405 8.180 5.610 ;
      RECT 8.490 3.905 8.690 5.610 ;
  END
END restore

END LIBRARY
