VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bias 0 0 ;
  SIZE 44.550 BY 15.460 ;
  SYMMETRY X Y ;
  PIN ibias
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 27.670 8.950 28.470 9.150 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 14.820 44.450 15.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 44.450 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.900 0.800 2.200 ;
      RECT 0.500 10.400 0.800 10.700 ;
      RECT 0.985 1.490 1.195 1.920 ;
      RECT 0.985 10.680 1.195 11.110 ;
      RECT 1.010 0.430 1.170 1.490 ;
      RECT 1.010 11.110 1.170 14.820 ;
      RECT 1.865 1.490 2.075 1.920 ;
      RECT 1.865 10.680 2.075 11.110 ;
      RECT 1.890 0.780 2.050 1.490 ;
      RECT 1.890 11.110 2.050 12.820 ;
      RECT 2.745 1.490 2.955 1.920 ;
      RECT 2.745 10.680 2.955 11.110 ;
      RECT 2.770 0.430 2.930 1.490 ;
      RECT 2.770 11.110 2.930 14.820 ;
      RECT 3.400 1.900 3.700 2.200 ;
      RECT 3.400 10.400 3.700 10.700 ;
      RECT 3.885 1.490 4.095 1.920 ;
      RECT 3.885 10.680 4.095 11.110 ;
      RECT 3.910 0.780 4.070 1.490 ;
      RECT 3.910 11.110 4.070 14.820 ;
      RECT 4.765 1.490 4.975 1.920 ;
      RECT 4.790 0.780 4.950 1.490 ;
      RECT 5.645 1.490 5.855 1.920 ;
      RECT 5.670 0.780 5.830 1.490 ;
      RECT 6.265 10.680 6.475 11.110 ;
      RECT 6.290 11.110 6.450 14.320 ;
      RECT 6.300 1.900 6.600 2.200 ;
      RECT 6.785 1.490 6.995 1.920 ;
      RECT 6.810 0.780 6.970 1.490 ;
      RECT 7.665 1.490 7.875 1.920 ;
      RECT 7.690 0.780 7.850 1.490 ;
      RECT 8.545 1.490 8.755 1.920 ;
      RECT 8.570 0.780 8.730 1.490 ;
      RECT 8.645 10.680 8.855 11.110 ;
      RECT 8.670 11.110 8.830 14.820 ;
      RECT 9.200 1.900 9.500 2.200 ;
      RECT 9.300 10.400 9.600 10.700 ;
      RECT 9.685 1.490 9.895 1.920 ;
      RECT 9.710 0.780 9.870 1.490 ;
      RECT 9.785 10.680 9.995 11.110 ;
      RECT 9.810 11.110 9.970 14.820 ;
      RECT 10.565 1.490 10.775 1.920 ;
      RECT 10.590 0.780 10.750 1.490 ;
      RECT 11.445 1.490 11.655 1.920 ;
      RECT 11.470 0.780 11.630 1.490 ;
      RECT 12.100 1.900 12.400 2.200 ;
      RECT 12.165 10.680 12.375 11.110 ;
      RECT 12.190 11.110 12.350 14.320 ;
      RECT 12.585 1.490 12.795 1.920 ;
      RECT 12.610 0.780 12.770 1.490 ;
      RECT 13.465 1.490 13.675 1.920 ;
      RECT 13.490 0.780 13.650 1.490 ;
      RECT 14.345 1.490 14.555 1.920 ;
      RECT 14.370 0.780 14.530 1.490 ;
      RECT 14.545 10.680 14.755 11.110 ;
      RECT 14.570 11.110 14.730 14.820 ;
      RECT 15.000 1.900 15.300 2.200 ;
      RECT 15.200 10.400 15.500 10.700 ;
      RECT 15.485 1.490 15.695 1.920 ;
      RECT 15.510 0.780 15.670 1.490 ;
      RECT 15.685 10.680 15.895 11.110 ;
      RECT 15.710 11.110 15.870 14.820 ;
      RECT 16.215 10.680 16.425 11.110 ;
      RECT 16.240 11.110 16.400 12.020 ;
      RECT 16.365 1.490 16.575 1.920 ;
      RECT 16.390 0.780 16.550 1.490 ;
      RECT 16.870 10.400 17.170 10.700 ;
      RECT 17.245 1.490 17.455 1.920 ;
      RECT 17.270 0.780 17.430 1.490 ;
      RECT 17.355 10.680 17.565 11.110 ;
      RECT 17.380 11.110 17.540 14.820 ;
      RECT 17.900 1.900 18.200 2.200 ;
      RECT 18.385 1.490 18.595 1.920 ;
      RECT 18.410 0.780 18.570 1.490 ;
      RECT 19.265 1.490 19.475 1.920 ;
      RECT 19.290 0.780 19.450 1.490 ;
      RECT 20.145 1.490 20.355 1.920 ;
      RECT 20.170 0.780 20.330 1.490 ;
      RECT 20.800 6.900 21.100 7.200 ;
      RECT 21.285 6.490 21.495 6.920 ;
      RECT 21.310 0.780 21.470 6.490 ;
      RECT 22.165 6.490 22.375 6.920 ;
      RECT 22.190 0.780 22.350 6.490 ;
      RECT 23.045 6.490 23.255 6.920 ;
      RECT 23.070 0.780 23.230 6.490 ;
      RECT 23.700 6.900 24.000 7.200 ;
      RECT 23.795 10.680 24.005 11.110 ;
      RECT 24.185 6.490 24.395 6.920 ;
      RECT 24.210 0.780 24.370 6.490 ;
      RECT 25.065 6.490 25.275 6.920 ;
      RECT 25.090 0.780 25.250 6.490 ;
      RECT 25.945 6.490 26.155 6.920 ;
      RECT 25.970 0.780 26.130 6.490 ;
      RECT 26.600 1.900 26.900 2.200 ;
      RECT 27.085 1.490 27.295 1.920 ;
      RECT 27.110 0.430 27.270 1.490 ;
      RECT 27.965 1.490 28.175 1.920 ;
      RECT 27.990 0.780 28.150 1.490 ;
      RECT 28.845 1.490 29.055 1.920 ;
      RECT 28.870 0.430 29.030 1.490 ;
      RECT 30.280 3.160 30.740 3.460 ;
      RECT 32.320 3.180 32.780 3.480 ;
      RECT 34.020 3.995 34.480 4.295 ;
      RECT 38.780 4.035 39.240 4.335 ;
      RECT 39.860 1.400 40.160 1.700 ;
      RECT 40.345 0.990 40.555 1.420 ;
      RECT 40.370 0.780 40.530 0.990 ;
      RECT 41.225 0.990 41.435 1.420 ;
      RECT 41.250 0.780 41.410 0.990 ;
      RECT 41.880 1.400 42.180 1.700 ;
      RECT 42.365 0.990 42.575 1.420 ;
      RECT 42.390 0.430 42.550 0.990 ;
      RECT 43.245 0.990 43.455 1.420 ;
      RECT 43.270 0.780 43.430 0.990 ;
      LAYER Metal2 ;
      RECT 0.550 1.905 0.750 7.695 ;
      RECT 0.550 10.405 0.750 11.125 ;
      RECT 1.870 1.490 2.070 7.695 ;
      RECT 1.870 10.820 2.070 11.540 ;
      RECT 3.450 1.905 3.650 7.695 ;
      RECT 3.450 10.405 3.650 11.125 ;
      RECT 3.890 1.490 4.090 8.695 ;
      RECT 4.770 1.490 4.970 9.195 ;
      RECT 5.650 1.490 5.850 8.695 ;
      RECT 6.270 10.820 6.470 11.540 ;
      RECT 6.350 1.905 6.550 7.695 ;
      RECT 6.790 1.490 6.990 8.695 ;
      RECT 7.670 1.490 7.870 9.195 ;
      RECT 8.550 1.490 8.750 8.695 ;
      RECT 9.250 1.905 9.450 7.695 ;
      RECT 9.350 10.405 9.550 11.125 ;
      RECT 9.690 1.490 9.890 8.695 ;
      RECT 10.570 1.490 10.770 9.195 ;
      RECT 11.450 1.490 11.650 8.695 ;
      RECT 12.150 1.905 12.350 7.695 ;
      RECT 12.170 10.820 12.370 11.540 ;
      RECT 12.590 1.490 12.790 8.695 ;
      RECT 13.470 1.490 13.670 9.195 ;
      RECT 14.350 1.490 14.550 8.695 ;
      RECT 15.050 1.905 15.250 7.695 ;
      RECT 15.250 10.405 15.450 11.125 ;
      RECT 15.490 1.490 15.690 8.695 ;
      RECT 16.220 10.820 16.420 11.540 ;
      RECT 16.370 1.490 16.570 9.195 ;
      RECT 16.920 10.405 17.120 11.125 ;
      RECT 17.250 1.490 17.450 8.695 ;
      RECT 17.950 1.905 18.150 7.695 ;
      RECT 18.390 1.490 18.590 8.695 ;
      RECT 19.270 1.490 19.470 9.195 ;
      RECT 20.150 1.490 20.350 8.695 ;
      RECT 20.850 6.905 21.050 9.695 ;
      RECT 21.290 6.490 21.490 9.195 ;
      RECT 22.170 6.490 22.370 8.195 ;
      RECT 23.050 6.490 23.250 9.195 ;
      RECT 23.750 6.905 23.950 9.695 ;
      RECT 23.800 10.820 24.000 11.540 ;
      RECT 24.190 6.490 24.390 9.195 ;
      RECT 25.070 6.490 25.270 8.195 ;
      RECT 25.950 6.490 26.150 9.195 ;
      RECT 26.650 1.905 26.850 7.695 ;
      RECT 27.970 1.490 28.170 9.195 ;
      RECT 30.410 3.165 30.610 8.695 ;
      RECT 32.450 3.185 32.650 8.695 ;
      RECT 34.150 4.000 34.350 9.695 ;
      RECT 38.910 4.040 39.110 7.695 ;
      RECT 39.910 1.405 40.110 10.195 ;
      RECT 40.350 0.990 40.550 9.695 ;
      RECT 41.230 0.990 41.430 8.195 ;
      RECT 41.930 1.405 42.130 7.695 ;
      RECT 43.250 0.990 43.450 10.195 ;
      RECT 43.800 0.085 44.000 8.695 ;
      LAYER Metal3 ;
      RECT 0.505 7.450 42.175 7.650 ;
      RECT 0.505 7.950 41.475 8.150 ;
      RECT 0.550 10.405 0.750 11.125 ;
      RECT 1.870 10.820 2.070 11.540 ;
      RECT 3.450 10.405 3.650 11.125 ;
      RECT 3.845 8.450 30.655 8.650 ;
      RECT 4.725 8.950 26.195 9.150 ;
      RECT 6.225 9.450 40.595 9.650 ;
      RECT 6.270 10.820 6.470 11.540 ;
      RECT 9.350 10.405 9.550 11.125 ;
      RECT 12.170 10.820 12.370 11.540 ;
      RECT 15.250 10.405 15.450 11.125 ;
      RECT 16.220 10.820 16.420 11.540 ;
      RECT 16.920 10.405 17.120 11.125 ;
      RECT 23.755 9.950 43.495 10.150 ;
      RECT 23.800 10.820 24.000 11.540 ;
      RECT 32.405 8.450 44.045 8.650 ;
      LAYER Metal4 ;
      RECT 0.550 7.905 0.750 10.695 ;
      RECT 1.870 7.905 2.070 11.110 ;
      RECT 3.450 7.905 3.650 10.695 ;
      RECT 6.270 9.405 6.470 11.110 ;
      RECT 9.350 7.905 9.550 10.695 ;
      RECT 12.170 9.405 12.370 11.110 ;
      RECT 15.250 7.905 15.450 10.695 ;
      RECT 16.220 8.905 16.420 11.110 ;
      RECT 16.920 7.405 17.120 10.695 ;
      RECT 23.800 9.905 24.000 11.110 ;
  END
END bias

END LIBRARY
