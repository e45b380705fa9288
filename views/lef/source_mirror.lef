VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO source_mirror
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN source_mirror 0 0 ;
  SIZE 30.410 BY 4.690 ;
  SYMMETRY X Y ;
  PIN d
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 5.865 1.545 26.455 1.745 ;
    END
  END d
  PIN g
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.525 0.545 25.135 0.745 ;
    END
  END g
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.965 1.045 27.335 1.245 ;
    END
  END s
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.915 30.310 4.315 ;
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
      RECT 6.785 2.275 6.995 2.705 ;
      RECT 6.810 2.705 6.970 3.415 ;
      RECT 7.440 1.995 7.740 2.295 ;
      RECT 7.925 2.275 8.135 2.705 ;
      RECT 7.950 2.705 8.110 3.415 ;
      RECT 8.805 2.275 9.015 2.705 ;
      RECT 8.830 2.705 8.990 3.415 ;
      RECT 9.685 2.275 9.895 2.705 ;
      RECT 9.710 2.705 9.870 3.415 ;
      RECT 10.340 1.995 10.640 2.295 ;
      RECT 10.825 2.275 11.035 2.705 ;
      RECT 10.850 2.705 11.010 3.415 ;
      RECT 11.705 2.275 11.915 2.705 ;
      RECT 11.730 2.705 11.890 3.415 ;
      RECT 12.585 2.275 12.795 2.705 ;
      RECT 12.610 2.705 12.770 3.415 ;
      RECT 13.240 1.995 13.540 2.295 ;
      RECT 13.725 2.275 13.935 2.705 ;
      RECT 13.750 2.705 13.910 3.415 ;
      RECT 14.605 2.275 14.815 2.705 ;
      RECT 14.630 2.705 14.790 3.415 ;
      RECT 15.485 2.275 15.695 2.705 ;
      RECT 15.510 2.705 15.670 3.415 ;
      RECT 16.140 1.995 16.440 2.295 ;
      RECT 16.625 2.275 16.835 2.705 ;
      RECT 16.650 2.705 16.810 3.415 ;
      RECT 17.505 2.275 17.715 2.705 ;
      RECT 17.530 2.705 17.690 3.415 ;
      RECT 18.385 2.275 18.595 2.705 ;
      RECT 18.410 2.705 18.570 3.415 ;
      RECT 19.040 1.995 19.340 2.295 ;
      RECT 19.525 2.275 19.735 2.705 ;
      RECT 19.550 2.705 19.710 3.415 ;
      RECT 20.405 2.275 20.615 2.705 ;
      RECT 20.430 2.705 20.590 3.415 ;
      RECT 21.285 2.275 21.495 2.705 ;
      RECT 21.310 2.705 21.470 3.415 ;
      RECT 21.940 1.995 22.240 2.295 ;
      RECT 22.425 2.275 22.635 2.705 ;
      RECT 22.450 2.705 22.610 3.415 ;
      RECT 23.305 2.275 23.515 2.705 ;
      RECT 23.330 2.705 23.490 3.415 ;
      RECT 24.185 2.275 24.395 2.705 ;
      RECT 24.210 2.705 24.370 3.415 ;
      RECT 24.840 1.995 25.140 2.295 ;
      RECT 25.325 2.275 25.535 2.705 ;
      RECT 25.350 2.705 25.510 3.415 ;
      RECT 26.205 2.275 26.415 2.705 ;
      RECT 26.230 2.705 26.390 3.415 ;
      RECT 27.085 2.275 27.295 2.705 ;
      RECT 27.110 2.705 27.270 3.415 ;
      RECT 27.740 1.995 28.040 2.295 ;
      RECT 28.225 2.275 28.435 2.705 ;
      RECT 28.250 2.705 28.410 3.915 ;
      RECT 29.105 2.275 29.315 2.705 ;
      RECT 29.130 2.705 29.290 3.915 ;
      LAYER Metal2 ;
      RECT 0.550 2.000 0.750 2.720 ;
      RECT 2.570 2.000 2.770 2.720 ;
      RECT 3.010 2.415 3.210 3.135 ;
      RECT 3.890 2.415 4.090 3.135 ;
      RECT 4.590 2.000 4.790 2.720 ;
      RECT 5.030 2.415 5.230 3.135 ;
      RECT 5.910 2.415 6.110 3.135 ;
      RECT 6.790 2.415 6.990 3.135 ;
      RECT 7.490 2.000 7.690 2.720 ;
      RECT 7.930 2.415 8.130 3.135 ;
      RECT 8.810 2.415 9.010 3.135 ;
      RECT 9.690 2.415 9.890 3.135 ;
      RECT 10.390 2.000 10.590 2.720 ;
      RECT 10.830 2.415 11.030 3.135 ;
      RECT 11.710 2.415 11.910 3.135 ;
      RECT 12.590 2.415 12.790 3.135 ;
      RECT 13.290 2.000 13.490 2.720 ;
      RECT 13.730 2.415 13.930 3.135 ;
      RECT 14.610 2.415 14.810 3.135 ;
      RECT 15.490 2.415 15.690 3.135 ;
      RECT 16.190 2.000 16.390 2.720 ;
      RECT 16.630 2.415 16.830 3.135 ;
      RECT 17.510 2.415 17.710 3.135 ;
      RECT 18.390 2.415 18.590 3.135 ;
      RECT 19.090 2.000 19.290 2.720 ;
      RECT 19.530 2.415 19.730 3.135 ;
      RECT 20.410 2.415 20.610 3.135 ;
      RECT 21.290 2.415 21.490 3.135 ;
      RECT 21.990 2.000 22.190 2.720 ;
      RECT 22.430 2.415 22.630 3.135 ;
      RECT 23.310 2.415 23.510 3.135 ;
      RECT 24.190 2.415 24.390 3.135 ;
      RECT 24.890 2.000 25.090 2.720 ;
      RECT 25.330 2.415 25.530 3.135 ;
      RECT 26.210 2.415 26.410 3.135 ;
      RECT 27.090 2.415 27.290 3.135 ;
      RECT 27.790 2.000 27.990 2.720 ;
      RECT 29.660 3.970 29.860 4.690 ;
      LAYER Metal3 ;
      RECT 0.505 0.045 29.905 0.245 ;
      RECT 0.550 2.000 0.750 2.720 ;
      RECT 2.570 2.000 2.770 2.720 ;
      RECT 3.010 2.415 3.210 3.135 ;
      RECT 3.890 2.415 4.090 3.135 ;
      RECT 4.590 2.000 4.790 2.720 ;
      RECT 5.030 2.415 5.230 3.135 ;
      RECT 5.910 2.415 6.110 3.135 ;
      RECT 6.790 2.415 6.990 3.135 ;
      RECT 7.490 2.000 7.690 2.720 ;
      RECT 7.930 2.415 8.130 3.135 ;
      RECT 8.810 2.415 9.010 3.135 ;
      RECT 9.690 2.415 9.890 3.135 ;
      RECT 10.390 2.000 10.590 2.720 ;
      RECT 10.830 2.415 11.030 3.135 ;
      RECT 11.710 2.415 11.910 3.135 ;
      RECT 12.590 2.415 12.790 3.135 ;
      RECT 13.290 2.000 13.490 2.720 ;
      RECT 13.730 2.415 13.930 3.135 ;
      RECT 14.610 2.415 14.810 3.135 ;
      RECT 15.490 2.415 15.690 3.135 ;
      RECT 16.190 2.000 16.390 2.720 ;
      RECT 16.630 2.415 16.830 3.135 ;
      RECT 17.510 2.415 17.710 3.135 ;
      RECT 18.390 2.415 18.590 3.135 ;
      RECT 19.090 2.000 19.290 2.720 ;
      RECT 19.530 2.415 19.730 3.135 ;
      RECT 20.410 2.415 20.610 3.135 ;
      RECT 21.290 2.415 21.490 3.135 ;
      RECT 21.990 2.000 22.190 2.720 ;
      RECT 22.430 2.415 22.630 3.135 ;
      RECT 23.310 2.415 23.510 3.135 ;
      RECT 24.190 2.415 24.390 3.135 ;
      RECT 24.890 2.000 25.090 2.720 ;
      RECT 25.330 2.415 25.530 3.135 ;
      RECT 26.210 2.415 26.410 3.135 ;
      RECT 27.090 2.415 27.290 3.135 ;
      RECT 27.790 2.000 27.990 2.720 ;
      RECT 29.660 3.970 29.860 4.690 ;
      LAYER Metal4 ;
      RECT 0.550 0.000 0.750 2.290 ;
      RECT 2.570 0.500 2.770 2.290 ;
      RECT 3.010 1.000 3.210 2.705 ;
      RECT 3.890 0.500 4.090 2.705 ;
      RECT 4.590 0.500 4.790 2.290 ;
      RECT 5.030 1.000 5.230 2.705 ;
      RECT 5.910 1.500 6.110 2.705 ;
      RECT 6.790 1.000 6.990 2.705 ;
      RECT 7.490 0.500 7.690 2.290 ;
      RECT 7.930 1.000 8.130 2.705 ;
      RECT 8.810 1.500 9.010 2.705 ;
      RECT 9.690 1.000 9.890 2.705 ;
      RECT 10.390 0.500 10.590 2.290 ;
      RECT 10.830 1.000 11.030 2.705 ;
      RECT 11.710 1.500 11.910 2.705 ;
      RECT 12.590 1.000 12.790 2.705 ;
      RECT 13.290 0.500 13.490 2.290 ;
      RECT 13.730 1.000 13.930 2.705 ;
      RECT 14.610 1.500 14.810 2.705 ;
      RECT 15.490 1.000 15.690 2.705 ;
      RECT 16.190 0.500 16.390 2.290 ;
      RECT 16.630 1.000 16.830 2.705 ;
      RECT 17.510 1.500 17.710 2.705 ;
      RECT 18.390 1.000 18.590 2.705 ;
      RECT 19.090 0.500 19.290 2.290 ;
      RECT 19.530 1.000 19.730 2.705 ;
      RECT 20.410 1.500 20.610 2.705 ;
      RECT 21.290 1.000 21.490 2.705 ;
      RECT 21.990 0.500 22.190 2.290 ;
      RECT 22.430 1.000 22.630 2.705 ;
      RECT 23.310 1.500 23.510 2.705 ;
      RECT 24.190 1.000 24.390 2.705 ;
      RECT 24.890 0.500 25.090 2.290 ;
      RECT 25.330 1.000 25.530 2.705 ;
      RECT 26.210 1.500 26.410 2.705 ;
      RECT 27.090 1.000 27.290 2.705 ;
      RECT 27.790 0.000 27.990 2.290 ;
      RECT 29.660 0.000 29.860 4.260 ;
  END
END source_mirror

END LIBRARY
