VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chain
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN chain 0 0 ;
  SIZE 10.500 BY 6.460 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 2.450 1.050 2.650 ;
    END
  END a
  PIN t1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.105 2.450 4.095 2.650 ;
    END
  END t1
  PIN t2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.405 2.450 7.395 2.650 ;
    END
  END t2
  PIN t3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.450 2.450 10.250 2.650 ;
    END
  END t3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 5.820 10.400 6.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 10.400 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.900 0.800 2.200 ;
      RECT 0.500 2.900 0.800 3.200 ;
      RECT 0.985 1.490 1.195 1.920 ;
      RECT 0.985 3.180 1.195 3.610 ;
      RECT 1.010 0.430 1.170 1.490 ;
      RECT 1.010 3.610 1.170 5.820 ;
      RECT 1.495 1.490 1.705 1.920 ;
      RECT 1.495 3.180 1.705 3.610 ;
      RECT 1.520 0.780 1.680 1.490 ;
      RECT 1.520 3.610 1.680 5.320 ;
      RECT 2.150 1.900 2.450 2.200 ;
      RECT 2.150 2.900 2.450 3.200 ;
      RECT 2.635 1.490 2.845 1.920 ;
      RECT 2.635 3.180 2.845 3.610 ;
      RECT 2.660 0.430 2.820 1.490 ;
      RECT 2.660 3.610 2.820 5.820 ;
      RECT 3.145 1.490 3.355 1.920 ;
      RECT 3.145 3.180 3.355 3.610 ;
      RECT 3.170 0.780 3.330 1.490 ;
      RECT 3.170 3.610 3.330 5.320 ;
      RECT 3.800 1.900 4.100 2.200 ;
      RECT 3.800 2.900 4.100 3.200 ;
      RECT 4.285 1.490 4.495 1.920 ;
      RECT 4.285 3.180 4.495 3.610 ;
      RECT 4.310 0.430 4.470 1.490 ;
      RECT 4.310 3.610 4.470 5.820 ;
      RECT 4.795 1.490 5.005 1.920 ;
      RECT 4.795 3.180 5.005 3.610 ;
      RECT 4.820 0.780 4.980 1.490 ;
      RECT 4.820 3.610 4.980 5.320 ;
      RECT 5.450 1.900 5.750 2.200 ;
      RECT 5.450 2.900 5.750 3.200 ;
      RECT 5.935 1.490 6.145 1.920 ;
      RECT 5.935 3.180 6.145 3.610 ;
      RECT 5.960 0.430 6.120 1.490 ;
      RECT 5.960 3.610 6.120 5.820 ;
      RECT 6.445 1.490 6.655 1.920 ;
      RECT 6.445 3.180 6.655 3.610 ;
      RECT 6.470 0.780 6.630 1.490 ;
      RECT 6.470 3.610 6.630 5.320 ;
      RECT 7.100 1.900 7.400 2.200 ;
      RECT 7.100 2.900 7.400 3.200 ;
      RECT 7.585 1.490 7.795 1.920 ;
      RECT 7.585 3.180 7.795 3.610 ;
      RECT 7.610 0.430 7.770 1.490 ;
      RECT 7.610 3.610 7.770 5.820 ;
      RECT 8.095 1.490 8.305 1.920 ;
      RECT 8.095 3.180 8.305 3.610 ;
      RECT 8.120 0.780 8.280 1.490 ;
      RECT 8.120 3.610 8.280 5.320 ;
      RECT 8.750 1.900 9.050 2.200 ;
      RECT 8.750 2.900 9.050 3.200 ;
      RECT 9.235 1.490 9.445 1.920 ;
      RECT 9.235 3.180 9.445 3.610 ;
      RECT 9.260 0.430 9.420 1.490 ;
      RECT 9.260 3.610 9.420 5.820 ;
      RECT 9.745 1.490 9.955 1.920 ;
      RECT 9.745 3.180 9.955 3.610 ;
      RECT 9.770 0.780 9.930 1.490 ;
      RECT 9.770 3.610 9.930 5.320 ;
      LAYER Metal2 ;
      RECT 0.550 1.905 0.750 2.695 ;
      RECT 0.550 2.905 0.750 3.625 ;
      RECT 1.500 1.490 1.700 2.695 ;
      RECT 1.500 3.320 1.700 4.040 ;
      RECT 2.200 1.905 2.400 2.695 ;
      RECT 2.200 2.905 2.400 3.625 ;
      RECT 3.150 1.490 3.350 2.695 ;
      RECT 3.150 3.320 3.350 4.040 ;
      RECT 3.850 1.905 4.050 2.695 ;
      RECT 3.850 2.905 4.050 3.625 ;
      RECT 4.800 1.490 5.000 2.695 ;
      RECT 4.800 3.320 5.000 4.040 ;
      RECT 5.500 1.905 5.700 2.695 ;
      RECT 5.500 2.905 5.700 3.625 ;
      RECT 6.450 1.490 6.650 2.695 ;
      RECT 6.450 3.320 6.650 4.040 ;
      RECT 7.150 1.905 7.350 2.695 ;
      RECT 7.150 2.905 7.350 3.625 ;
      RECT 8.100 1.490 8.300 2.695 ;
      RECT 8.100 3.320 8.300 4.040 ;
      RECT 8.800 1.905 9.000 2.695 ;
      RECT 8.800 2.905 9.000 3.625 ;
      RECT 9.750 1.490 9.950 2.695 ;
      RECT 9.750 3.320 9.950 4.040 ;
      LAYER Metal3 ;
      RECT 0.550 2.905 0.750 3.625 ;
      RECT 1.455 2.450 2.445 2.650 ;
      RECT 1.500 3.320 1.700 4.040 ;
      RECT 2.200 2.905 2.400 3.625 ;
      RECT 3.150 3.320 3.350 4.040 ;
      RECT 3.850 2.905 4.050 3.625 ;
      RECT 4.755 2.450 5.745 2.650 ;
      RECT 4.800 3.320 5.000 4.040 ;
      RECT 5.500 2.905 5.700 3.625 ;
      RECT 6.450 3.320 6.650 4.040 ;
      RECT 7.150 2.905 7.350 3.625 ;
      RECT 8.055 2.450 9.045 2.650 ;
      RECT 8.100 3.320 8.300 4.040 ;
      RECT 8.800 2.905 9.000 3.625 ;
      RECT 9.750 3.320 9.950 4.040 ;
      LAYER Metal4 ;
      RECT 0.550 2.405 0.750 3.195 ;
      RECT 1.500 2.405 1.700 3.610 ;
      RECT 2.200 2.405 2.400 3.195 ;
      RECT 3.150 2.405 3.350 3.610 ;
      RECT 3.850 2.405 4.050 3.195 ;
      RECT 4.800 2.405 5.000 3.610 ;
      RECT 5.500 2.405 5.700 3.195 ;
      RECT 6.450 2.405 6.650 3.610 ;
      RECT 7.150 2.405 7.350 3.195 ;
      RECT 8.100 2.405 8.300 3.610 ;
      RECT 8.800 2.405 9.000 3.195 ;
      RECT 9.750 2.405 9.950 3.610 ;
  END
END chain

END LIBRARY
