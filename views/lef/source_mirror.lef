VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 39.530 BY 4.690 ;
  SYMMETRY X Y ;
  PIN d
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.845 1.545 36.455 1.745 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.525 0.545 35.135 0.745 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.965 1.045 35.575 1.245 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.915 39.430 4.315 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.995 0.800 2.295 ;
      RECT 0.985 2.275 1.195 2.705 ;
      RECT 1.010 2.705 1.170 3.915 ;
      RECT 1.865 2.275 2.075 2.705 ;
      RECT 1.890 2.705 2.050 3.915 ;
      RECT 2.520 1.995 2.820 2.295 ;
      RECT 3.005 2.275 3.215 2.705 ;
      RECT 3.030 2.705 3.190 3.415 ;
      RECT 3.885 2.275 4.095 2.705 ;
      RECT 3.910 2.705 4.070 3.415 ;
      RECT 4.540 1.995 4.840 2.295 ;
      RECT 5.025 2.275 5.235 2.705 ;
      RECT 5.050 2.705 5.210 3.415 ;
      RECT 5.905 2.275 6.115 2.705 ;
      RECT 5.930 2.705 6.090 3.415 ;
      RECT 6.560 1.995 6.860 2.295 ;
      RECT 7.045 2.275 7.255 2.705 ;
      RECT 7.070 2.705 7.230 3.415 ;
      RECT 7.925 2.275 8.135 2.705 ;
      RECT 7.950 2.705 8.110 3.415 ;
      RECT 8.580 1.995 8.880 2.295 ;
      RECT 9.065 2.275 9.275 2.705 ;
      RECT 9.090 2.705 9.250 3.415 ;
      RECT 9.945 2.275 10.155 2.705 ;
      RECT 9.970 2.705 10.130 3.415 ;
      RECT 10.600 1.995 10.900 2.295 ;
      RECT 11.085 2.275 11.295 2.705 ;
      RECT 11.110 2.705 11.270 3.415 ;
      RECT 11.965 2.275 12.175 2.705 ;
      RECT 11.990 2.705 12.150 3.415 ;
      RECT 12.620 1.995 12.920 2.295 ;
      RECT 13.105 2.275 13.315 2.705 ;
      RECT 13.130 2.705 13.290 3.415 ;
      RECT 13.985 2.275 14.195 2.705 ;
      RECT 14.010 2.705 14.170 3.415 ;
      RECT 14.640 1.995 14.940 2.295 ;
      RECT 15.125 2.275 15.335 2.705 ;
      RECT 15.150 2.705 15.310 3.415 ;
      RECT 16.005 2.275 16.215 2.705 ;
      RECT 16.030 2.705 16.190 3.415 ;
      RECT 16.660 1.995 16.960 2.295 ;
      RECT 17.145 2.275 17.355 2.705 ;
      RECT 17.170 2.705 17.330 3.415 ;
      RECT 18.025 2.275 18.235 2.705 ;
      RECT 18.050 2.705 18.210 3.415 ;
      RECT 18.680 1.995 18.980 2.295 ;
      RECT 19.165 2.275 19.375 2.705 ;
      RECT 19.190 2.705 19.350 3.415 ;
      RECT 20.045 2.275 20.255 2.705 ;
      RECT 20.070 2.705 20.230 3.415 ;
      RECT 20.700 1.995 21.000 2.295 ;
      RECT 21.185 2.275 21.395 2.705 ;
      RECT 21.210 2.705 21.370 3.415 ;
      RECT 22.065 2.275 22.275 2.705 ;
      RECT 22.090 2.705 22.250 3.415 ;
      RECT 22.720 1.995 23.020 2.295 ;
      RECT 23.205 2.275 23.415 2.705 ;
      RECT 23.230 2.705 23.390 3.415 ;
      RECT 24.085 2.275 24.295 2.705 ;
      RECT 24.110 2.705 24.270 3.415 ;
      RECT 24.740 1.995 25.040 2.295 ;
      RECT 25.225 2.275 25.435 2.705 ;
      RECT 25.250 2.705 25.410 3.415 ;
      RECT 26.105 2.275 26.315 2.705 ;
      RECT 26.130 2.705 26.290 3.415 ;
      RECT 26.760 1.995 27.060 2.295 ;
      RECT 27.245 2.275 27.455 2.705 ;
      RECT 27.270 2.705 27.430 3.415 ;
      RECT 28.125 2.275 28.335 2.705 ;
      RECT 28.150 2.705 28.310 3.415 ;
      RECT 28.780 1.995 29.080 2.295 ;
      RECT 29.265 2.275 29.475 2.705 ;
      RECT 29.290 2.705 29.450 3.415 ;
      RECT 30.145 2.275 30.355 2.705 ;
      RECT 30.170 2.705 30.330 3.415 ;
      RECT 30.800 1.995 31.100 2.295 ;
      RECT 31.285 2.275 31.495 2.705 ;
      RECT 31.310 2.705 31.470 3.415 ;
      RECT 32.165 2.275 32.375 2.705 ;
      RECT 32.190 2.705 32.350 3.415 ;
      RECT 32.820 1.995 33.120 2.295 ;
      RECT 33.305 2.275 33.515 2.705 ;
      RECT 33.330 2.705 33.490 3.415 ;
      RECT 34.185 2.275 34.395 2.705 ;
      RECT 34.210 2.705 34.370 3.415 ;
      RECT 34.840 1.995 35.140 2.295 ;
      RECT 35.325 2.275 35.535 2.705 ;
      RECT 35.350 2.705 35.510 3.415 ;
      RECT 36.205 2.275 36.415 2.705 ;
      RECT 36.230 2.705 36.390 3.415 ;
      RECT 36.860 1.995 37.160 2.295 ;
      RECT 37.345 2.275 37.555 2.705 ;
      RECT 37.370 2.705 37.530 3.915 ;
      RECT 38.225 2.275 38.435 2.705 ;
      RECT 38.250 2.705 38.410 3.915 ;
      LAYER Metal2 ;
      RECT 0.550 2.000 0.750 2.720 ;
      RECT 2.570 2.000 2.770 2.720 ;
      RECT 3.010 2.415 3.210 3.135 ;
      RECT 3.890 2.415 4.090 3.135 ;
      RECT 4.590 2.000 4.790 2.720 ;
      RECT 5.030 2.415 5.230 3.135 ;
      RECT 5.910 2.415 6.110 3.135 ;
      RECT 6.610 2.000 6.810 2.720 ;
      RECT 7.050 2.415 7.250 3.135 ;
      RECT 7.930 2.415 8.130 3.135 ;
      RECT 8.630 2.000 8.830 2.720 ;
      RECT 9.070 2.415 9.270 3.135 ;
      RECT 9.950 2.415 10.150 3.135 ;
      RECT 10.650 2.000 10.850 2.720 ;
      RECT 11.090 2.415 11.290 3.135 ;
      RECT 11.970 2.415 12.170 3.135 ;
      RECT 12.670 2.000 12.870 2.720 ;
      RECT 13.110 2.415 13.310 3.135 ;
      RECT 13.990 2.415 14.190 3.135 ;
      RECT 14.690 2.000 14.890 2.720 ;
      RECT 15.130 2.415 15.330 3.135 ;
      RECT 16.010 2.415 16.210 3.135 ;
      RECT 16.710 2.000 16.910 2.720 ;
      RECT 17.150 2.415 17.350 3.135 ;
      RECT 18.030 2.415 18.230 3.135 ;
      RECT 18.730 2.000 18.930 2.720 ;
      RECT 19.170 2.415 19.370 3.135 ;
      RECT 20.050 2.415 20.250 3.135 ;
      RECT 20.750 2.000 20.950 2.720 ;
      RECT 21.190 2.415 21.390 3.135 ;
      RECT 22.070 2.415 22.270 3.135 ;
      RECT 22.770 2.000 22.970 2.720 ;
      RECT 23.210 2.415 23.410 3.135 ;
      RECT 24.090 2.415 24.290 3.135 ;
      RECT 24.790 2.000 24.990 2.720 ;
      RECT 25.230 2.415 25.430 3.135 ;
      RECT 26.110 2.415 26.310 3.135 ;
      RECT 26.810 2.000 27.010 2.720 ;
      RECT 27.250 2.415 27.450 3.135 ;
      RECT 28.130 2.415 28.330 3.135 ;
      RECT 28.830 2.000 29.030 2.720 ;
      RECT 29.270 2.415 29.470 3.135 ;
      RECT 30.150 2.415 30.350 3.135 ;
      RECT 30.850 2.000 31.050 2.720 ;
      RECT 31.290 2.415 31.490 3.135 ;
      RECT 32.170 2.415 32.370 3.135 ;
      RECT 32.870 2.000 33.070 2.720 ;
      RECT 33.310 2.415 33.510 3.135 ;
      RECT 34.190 2.415 34.390 3.135 ;
      RECT 34.890 2.000 35.090 2.720 ;
      RECT 35.330 2.415 35.530 3.135 ;
      RECT 36.210 2.415 36.410 3.135 ;
      RECT 36.910 2.000 37.110 2.720 ;
      RECT 38.780 3.970 38.980 4.690 ;
      LAYER Metal3 ;
      RECT 0.505 0.045 39.025 0.245 ;
      RECT 0.550 2.000 0.750 2.720 ;
      RECT 2.570 2.000 2.770 2.720 ;
      RECT 3.010 2.415 3.210 3.135 ;
      RECT 3.890 2.415 4.090 3.135 ;
      RECT 4.590 2.000 4.790 2.720 ;
      RECT 5.030 2.415 5.230 3.135 ;
      RECT 5.910 2.415 6.110 3.135 ;
      RECT 6.610 2.000 6.810 2.720 ;
      RECT 7.050 2.415 7.250 3.135 ;
      RECT 7.930 2.415 8.130 3.135 ;
      RECT 8.630 2.000 8.830 2.720 ;
      RECT 9.070 2.415 9.270 3.135 ;
      RECT 9.950 2.415 10.150 3.135 ;
      RECT 10.650 2.000 10.850 2.720 ;
      RECT 11.090 2.415 11.290 3.135 ;
      RECT 11.970 2.415 12.170 3.135 ;
      RECT 12.670 2.000 12.870 2.720 ;
      RECT 13.110 2.415 13.310 3.135 ;
      RECT 13.990 2.415 14.190 3.135 ;
      RECT 14.690 2.000 14.890 2.720 ;
      RECT 15.130 2.415 15.330 3.135 ;
      RECT 16.010 2.415 16.210 3.135 ;
      RECT 16.710 2.000 16.910 2.720 ;
      RECT 17.150 2.415 17.350 3.135 ;
      RECT 18.030 2.415 18.230 3.135 ;
      RECT 18.730 2.000 18.930 2.720 ;
      RECT 19.170 2.415 19.370 3.135 ;
      RECT 20.050 2.415 20.250 3.135 ;
      RECT 20.750 2.000 20.950 2.720 ;
      RECT 21.190 2.415 21.390 3.135 ;
      RECT 22.070 2.415 22.270 3.135 ;
      RECT 22.770 2.000 22.970 2.720 ;
      RECT 23.210 2.415 23.410 3.135 ;
      RECT 24.090 2.415 24.290 3.135 ;
      RECT 24.790 2.000 24.990 2.720 ;
      RECT 25.230 2.415 25.430 3.135 ;
      RECT 26.110 2.415 26.310 3.135 ;
      RECT 26.810 2.000 27.010 2.720 ;
      RECT 27.250 2.415 27.450 3.135 ;
      RECT 28.130 2.415 28.330 3.135 ;
      RECT 28.830 2.000 29.030 2.720 ;
      RECT 29.270 2.415 29.470 3.135 ;
      RECT 30.150 2.415 30.350 3.135 ;
      RECT 30.850 2.000 31.050 2.720 ;
      RECT 31.290 2.415 31.490 3.135 ;
      RECT 32.170 2.415 32.370 3.135 ;
      RECT 32.870 2.000 33.070 2.720 ;
      RECT 33.310 2.415 33.510 3.135 ;
      RECT 34.190 2.415 34.390 3.135 ;
      RECT 34.890 2.000 35.090 2.720 ;
      RECT 35.330 2.415 35.530 3.135 ;
      RECT 36.210 2.415 36.410 3.135 ;
      RECT 36.910 2.000 37.110 2.720 ;
      RECT 38.780 3.970 38.980 4.690 ;
      LAYER Metal4 ;
      RECT 0.550 0.000 0.750 2.290 ;
      RECT 2.570 0.500 2.770 2.290 ;
      RECT 3.010 1.000 3.210 2.705 ;
      RECT 3.890 1.500 4.090 2.705 ;
      RECT 4.590 0.500 4.790 2.290 ;
      RECT 5.030 1.000 5.230 2.705 ;
      RECT 5.910 1.500 6.110 2.705 ;
      RECT 6.610 0.500 6.810 2.290 ;
      RECT 7.050 1.000 7.250 2.705 ;
      RECT 7.930 1.500 8.130 2.705 ;
      RECT 8.630 0.500 8.830 2.290 ;
      RECT 9.070 1.000 9.270 2.705 ;
      RECT 9.950 1.500 10.150 2.705 ;
      RECT 10.650 0.500 10.850 2.290 ;
      RECT 11.090 1.000 11.290 2.705 ;
      RECT 11.970 1.500 12.170 2.705 ;
      RECT 12.670 0.500 12.870 2.290 ;
      RECT 13.110 1.000 13.310 2.705 ;
      RECT 13.990 1.500 14.190 2.705 ;
      RECT 14.690 0.500 14.890 2.290 ;
      RECT 15.130 1.000 15.330 2.705 ;
      RECT 16.010 1.500 16.210 2.705 ;
      RECT 16.710 0.500 16.910 2.290 ;
      RECT 17.150 1.000 17.350 2.705 ;
      RECT 18.030 1.500 18.230 2.705 ;
      RECT 18.730 0.500 18.930 2.290 ;
      RECT 19.170 1.000 19.370 2.705 ;
      RECT 20.050 0.500 20.250 2.705 ;
      RECT 20.750 0.500 20.950 2.290 ;
      RECT 21.190 1.000 21.390 2.705 ;
      RECT 22.070 1.500 22.270 2.705 ;
      RECT 22.770 0.500 22.970 2.290 ;
      RECT 23.210 1.000 23.410 2.705 ;
      RECT 24.090 1.500 24.290 2.705 ;
      RECT 24.790 0.500 24.990 2.290 ;
      RECT 25.230 1.000 25.430 2.705 ;
      RECT 26.110 1.500 26.310 2.705 ;
      RECT 26.810 0.500 27.010 2.290 ;
      RECT 27.250 1.000 27.450 2.705 ;
      RECT 28.130 1.500 28.330 2.705 ;
      RECT 28.830 0.500 29.030 2.290 ;
      RECT 29.270 1.000 29.470 2.705 ;
      RECT 30.150 1.500 30.350 2.705 ;
      RECT 30.850 0.500 31.050 2.290 ;
      RECT 31.290 1.000 31.490 2.705 ;
      RECT 32.170 1.500 32.370 2.705 ;
      RECT 32.870 0.500 33.070 2.290 ;
      RECT 33.310 1.000 33.510 2.705 ;
      RECT 34.190 1.500 34.390 2.705 ;
      RECT 34.890 0.500 35.090 2.290 ;
      RECT 35.330 1.000 35.530 2.705 ;
      RECT 36.210 1.500 36.410 2.705 ;
      RECT 36.910 0.000 37.110 2.290 ;
      RECT 38.780 0.000 38.980 4.260 ;
  END
END source_mirror

END LIBRARY
