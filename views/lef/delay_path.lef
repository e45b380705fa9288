VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO delay_path
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN delay_path 0 0 ;
  SIZE 100.170 BY 17.595 ;
  SYMMETRY X Y ;
  PIN clkb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 33.415 7.450 39.675 7.650 ;
    END
  END clkb
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 7.450 9.045 7.650 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 8.950 10.695 9.150 ;
    END
  END sel1
  PIN pd
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 38.175 9.450 44.945 9.650 ;
    END
  END pd
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 16.820 100.070 17.220 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 100.070 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
      RECT 0.500 12.400 0.800 12.700 ;
      RECT 0.985 0.790 1.195 1.220 ;
      RECT 0.985 12.680 1.195 13.110 ;
      RECT 1.010 0.430 1.170 0.790 ;
      RECT 1.010 13.110 1.170 13.420 ;
      RECT 1.495 0.790 1.705 1.220 ;
      RECT 1.495 12.680 1.705 13.110 ;
      RECT 1.520 0.780 1.680 0.790 ;
      RECT 1.520 13.110 1.680 13.420 ;
      RECT 2.150 1.200 2.450 1.500 ;
      RECT 2.150 12.400 2.450 12.700 ;
      RECT 2.635 0.790 2.845 1.220 ;
      RECT 2.635 12.680 2.845 13.110 ;
      RECT 2.660 0.430 2.820 0.790 ;
      RECT 2.660 13.110 2.820 16.820 ;
      RECT 3.145 0.790 3.355 1.220 ;
      RECT 3.145 12.680 3.355 13.110 ;
      RECT 3.170 0.780 3.330 0.790 ;
      RECT 3.170 13.110 3.330 13.420 ;
      RECT 3.800 1.200 4.100 1.500 ;
      RECT 3.800 12.400 4.100 12.700 ;
      RECT 4.285 0.790 4.495 1.220 ;
      RECT 4.285 12.680 4.495 13.110 ;
      RECT 4.310 0.430 4.470 0.790 ;
      RECT 4.310 13.110 4.470 16.820 ;
      RECT 4.795 0.790 5.005 1.220 ;
      RECT 4.795 12.680 5.005 13.110 ;
      RECT 4.820 0.780 4.980 0.790 ;
      RECT 4.820 13.110 4.980 13.420 ;
      RECT 5.450 1.200 5.750 1.500 ;
      RECT 5.450 12.400 5.750 12.700 ;
      RECT 5.935 0.790 6.145 1.220 ;
      RECT 5.935 12.680 6.145 13.110 ;
      RECT 5.960 0.430 6.120 0.790 ;
      RECT 5.960 13.110 6.120 16.820 ;
      RECT 6.445 0.790 6.655 1.220 ;
      RECT 6.445 12.680 6.655 13.110 ;
      RECT 6.470 0.780 6.630 0.790 ;
      RECT 6.470 13.110 6.630 13.420 ;
      RECT 7.100 1.200 7.400 1.500 ;
      RECT 7.100 12.400 7.400 12.700 ;
      RECT 7.585 0.790 7.795 1.220 ;
      RECT 7.585 12.680 7.795 13.110 ;
      RECT 7.610 0.430 7.770 0.790 ;
      RECT 7.610 13.110 7.770 16.820 ;
      RECT 8.095 0.790 8.305 1.220 ;
      RECT 8.095 12.680 8.305 13.110 ;
      RECT 8.120 0.780 8.280 0.790 ;
      RECT 8.120 13.110 8.280 13.420 ;
      RECT 8.750 1.200 9.050 1.500 ;
      RECT 8.750 12.400 9.050 12.700 ;
      RECT 9.235 0.790 9.445 1.220 ;
      RECT 9.235 12.680 9.445 13.110 ;
      RECT 9.260 0.780 9.420 0.790 ;
      RECT 9.260 13.110 9.420 16.820 ;
      RECT 9.745 0.790 9.955 1.220 ;
      RECT 9.745 12.680 9.955 13.110 ;
      RECT 9.770 0.780 9.930 0.790 ;
      RECT 9.770 13.110 9.930 13.420 ;
      RECT 10.400 1.200 10.700 1.500 ;
      RECT 10.400 12.400 10.700 12.700 ;
      RECT 10.885 0.790 11.095 1.220 ;
      RECT 10.885 12.680 11.095 13.110 ;
      RECT 10.910 0.430 11.070 0.790 ;
      RECT 10.910 13.110 11.070 16.820 ;
      RECT 11.395 0.790 11.605 1.220 ;
      RECT 11.395 12.680 11.605 13.110 ;
      RECT 11.420 0.780 11.580 0.790 ;
      RECT 11.420 13.110 11.580 13.420 ;
      RECT 12.050 1.200 12.350 1.500 ;
      RECT 12.050 12.400 12.350 12.700 ;
      RECT 12.535 0.790 12.745 1.220 ;
      RECT 12.535 12.680 12.745 13.110 ;
      RECT 12.560 0.430 12.720 0.790 ;
      RECT 12.560 13.110 12.720 16.820 ;
      RECT 13.045 0.790 13.255 1.220 ;
      RECT 13.045 12.680 13.255 13.110 ;
      RECT 13.070 0.780 13.230 0.790 ;
      RECT 13.070 13.110 13.230 13.420 ;
      RECT 13.700 12.400 14.000 12.700 ;
      RECT 14.185 12.680 14.395 13.110 ;
      RECT 14.210 13.110 14.370 16.820 ;
      RECT 15.065 12.680 15.275 13.110 ;
      RECT 15.090 13.110 15.250 16.820 ;
      RECT 15.945 12.680 16.155 13.110 ;
      RECT 15.970 13.110 16.130 16.820 ;
      RECT 16.600 12.400 16.900 12.700 ;
      RECT 17.085 12.680 17.295 13.110 ;
      RECT 17.110 13.110 17.270 16.820 ;
      RECT 17.965 12.680 18.175 13.110 ;
      RECT 17.990 13.110 18.150 16.820 ;
      RECT 18.620 12.400 18.920 12.700 ;
      RECT 19.105 12.680 19.315 13.110 ;
      RECT 19.130 13.110 19.290 16.820 ;
      RECT 19.985 12.680 20.195 13.110 ;
      RECT 20.010 13.110 20.170 16.820 ;
      RECT 20.865 12.680 21.075 13.110 ;
      RECT 20.890 13.110 21.050 16.820 ;
      RECT 21.520 12.400 21.820 12.700 ;
      RECT 22.005 12.680 22.215 13.110 ;
      RECT 22.030 13.110 22.190 16.820 ;
      RECT 22.885 12.680 23.095 13.110 ;
      RECT 22.910 13.110 23.070 16.820 ;
      RECT 23.540 12.400 23.840 12.700 ;
      RECT 24.025 12.680 24.235 13.110 ;
      RECT 24.050 13.110 24.210 16.820 ;
      RECT 24.905 12.680 25.115 13.110 ;
      RECT 24.930 13.110 25.090 16.820 ;
      RECT 25.785 12.680 25.995 13.110 ;
      RECT 25.810 13.110 25.970 16.820 ;
      RECT 26.440 12.400 26.740 12.700 ;
      RECT 26.925 12.680 27.135 13.110 ;
      RECT 26.950 13.110 27.110 16.820 ;
      RECT 27.805 12.680 28.015 13.110 ;
      RECT 27.830 13.110 27.990 16.820 ;
      RECT 28.460 1.500 28.760 1.800 ;
      RECT 28.460 12.400 28.760 12.700 ;
      RECT 28.945 1.090 29.155 1.520 ;
      RECT 28.945 12.680 29.155 13.110 ;
      RECT 28.970 0.780 29.130 1.090 ;
      RECT 28.970 13.110 29.130 13.120 ;
      RECT 29.455 1.090 29.665 1.520 ;
      RECT 29.455 12.680 29.665 13.110 ;
      RECT 29.480 0.780 29.640 1.090 ;
      RECT 29.480 13.110 29.640 13.120 ;
      RECT 30.110 1.500 30.410 1.800 ;
      RECT 30.110 12.400 30.410 12.700 ;
      RECT 30.595 1.090 30.805 1.520 ;
      RECT 30.595 12.680 30.805 13.110 ;
      RECT 30.620 0.780 30.780 1.090 ;
      RECT 30.620 13.110 30.780 13.120 ;
      RECT 31.105 1.090 31.315 1.520 ;
      RECT 31.105 12.680 31.315 13.110 ;
      RECT 31.130 0.780 31.290 1.090 ;
      RECT 31.130 13.110 31.290 13.120 ;
      RECT 31.760 1.500 32.060 1.800 ;
      RECT 31.760 12.400 32.060 12.700 ;
      RECT 32.245 1.090 32.455 1.520 ;
      RECT 32.245 12.680 32.455 13.110 ;
      RECT 32.270 0.780 32.430 1.090 ;
      RECT 32.270 13.110 32.430 13.120 ;
      RECT 32.755 1.090 32.965 1.520 ;
      RECT 32.755 12.680 32.965 13.110 ;
      RECT 32.780 0.780 32.940 1.090 ;
      RECT 32.780 13.110 32.940 13.120 ;
      RECT 33.410 2.900 33.710 3.200 ;
      RECT 33.410 12.400 33.710 12.700 ;
      RECT 33.895 2.490 34.105 2.920 ;
      RECT 33.895 12.680 34.105 13.110 ;
      RECT 33.920 0.430 34.080 2.490 ;
      RECT 33.920 13.110 34.080 14.820 ;
      RECT 34.405 2.490 34.615 2.920 ;
      RECT 34.405 12.680 34.615 13.110 ;
      RECT 34.430 0.780 34.590 2.490 ;
      RECT 34.430 13.110 34.590 14.820 ;
      RECT 34.915 12.680 35.125 13.110 ;
      RECT 34.940 13.110 35.100 14.820 ;
      RECT 35.570 2.900 35.870 3.200 ;
      RECT 35.570 12.400 35.870 12.700 ;
      RECT 36.055 2.490 36.265 2.920 ;
      RECT 36.055 12.680 36.265 13.110 ;
      RECT 36.080 0.430 36.240 2.490 ;
      RECT 36.080 13.110 36.240 16.820 ;
      RECT 36.565 2.490 36.775 2.920 ;
      RECT 36.565 12.680 36.775 13.110 ;
      RECT 36.590 0.780 36.750 2.490 ;
      RECT 36.590 13.110 36.750 14.820 ;
      RECT 37.220 2.400 37.520 2.700 ;
      RECT 37.220 12.400 37.520 12.700 ;
      RECT 37.705 1.990 37.915 2.420 ;
      RECT 37.705 12.680 37.915 13.110 ;
      RECT 37.730 0.430 37.890 1.990 ;
      RECT 37.730 13.110 37.890 16.820 ;
      RECT 38.215 1.990 38.425 2.420 ;
      RECT 38.215 12.680 38.425 13.110 ;
      RECT 38.240 0.780 38.400 1.990 ;
      RECT 38.240 13.110 38.400 14.820 ;
      RECT 38.725 1.990 38.935 2.420 ;
      RECT 38.725 12.680 38.935 13.110 ;
      RECT 38.750 0.430 38.910 1.990 ;
      RECT 38.750 13.110 38.910 16.820 ;
      RECT 39.380 1.900 39.680 2.200 ;
      RECT 39.380 12.400 39.680 12.700 ;
      RECT 39.865 1.490 40.075 1.920 ;
      RECT 39.865 12.680 40.075 13.110 ;
      RECT 39.890 0.430 40.050 1.490 ;
      RECT 39.890 13.110 40.050 16.820 ;
      RECT 40.375 1.490 40.585 1.920 ;
      RECT 40.375 12.680 40.585 13.110 ;
      RECT 40.400 0.780 40.560 1.490 ;
      RECT 40.400 13.110 40.560 14.820 ;
      RECT 40.885 12.680 41.095 13.110 ;
      RECT 40.910 13.110 41.070 16.820 ;
      RECT 41.030 1.900 41.330 2.200 ;
      RECT 41.515 1.490 41.725 1.920 ;
      RECT 41.540 0.430 41.700 1.490 ;
      RECT 41.540 12.400 41.840 12.700 ;
      RECT 42.025 12.680 42.235 13.110 ;
      RECT 42.050 13.110 42.210 14.820 ;
      RECT 42.395 1.490 42.605 1.920 ;
      RECT 42.420 0.780 42.580 1.490 ;
      RECT 42.535 12.680 42.745 13.110 ;
      RECT 42.560 13.110 42.720 14.820 ;
      RECT 43.045 12.680 43.255 13.110 ;
      RECT 43.070 13.110 43.230 14.820 ;
      RECT 43.275 1.490 43.485 1.920 ;
      RECT 43.300 0.430 43.460 1.490 ;
      RECT 43.700 12.400 44.000 12.700 ;
      RECT 43.930 1.900 44.230 2.200 ;
      RECT 44.185 12.680 44.395 13.110 ;
      RECT 44.210 13.110 44.370 14.820 ;
      RECT 44.415 1.490 44.625 1.920 ;
      RECT 44.440 0.780 44.600 1.490 ;
      RECT 44.695 12.680 44.905 13.110 ;
      RECT 44.720 13.110 44.880 14.820 ;
      RECT 45.205 12.680 45.415 13.110 ;
      RECT 45.230 13.110 45.390 14.820 ;
      RECT 45.295 1.490 45.505 1.920 ;
      RECT 45.320 0.780 45.480 1.490 ;
      RECT 45.860 12.400 46.160 12.700 ;
      RECT 46.175 1.490 46.385 1.920 ;
      RECT 46.200 0.780 46.360 1.490 ;
      RECT 46.345 12.680 46.555 13.110 ;
      RECT 46.370 13.110 46.530 16.820 ;
      RECT 46.830 1.900 47.130 2.200 ;
      RECT 47.225 12.680 47.435 13.110 ;
      RECT 47.250 13.110 47.410 13.820 ;
      RECT 47.315 1.490 47.525 1.920 ;
      RECT 47.340 0.780 47.500 1.490 ;
      RECT 47.880 12.400 48.180 12.700 ;
      RECT 48.195 1.490 48.405 1.920 ;
      RECT 48.220 0.780 48.380 1.490 ;
      RECT 48.365 12.680 48.575 13.110 ;
      RECT 48.390 13.110 48.550 16.820 ;
      RECT 49.075 1.490 49.285 1.920 ;
      RECT 49.100 0.780 49.260 1.490 ;
      RECT 49.245 12.680 49.455 13.110 ;
      RECT 49.270 13.110 49.430 13.820 ;
      RECT 49.730 1.900 50.030 2.200 ;
      RECT 50.125 12.680 50.335 13.110 ;
      RECT 50.150 13.110 50.310 16.820 ;
      RECT 50.215 1.490 50.425 1.920 ;
      RECT 50.240 0.780 50.400 1.490 ;
      RECT 50.780 12.400 51.080 12.700 ;
      RECT 51.095 1.490 51.305 1.920 ;
      RECT 51.120 0.780 51.280 1.490 ;
      RECT 51.265 12.680 51.475 13.110 ;
      RECT 51.290 13.110 51.450 16.820 ;
      RECT 51.975 1.490 52.185 1.920 ;
      RECT 52.000 0.780 52.160 1.490 ;
      RECT 52.145 12.680 52.355 13.110 ;
      RECT 52.170 13.110 52.330 13.820 ;
      RECT 52.630 1.900 52.930 2.200 ;
      RECT 53.025 12.680 53.235 13.110 ;
      RECT 53.050 13.110 53.210 16.820 ;
      RECT 53.115 1.490 53.325 1.920 ;
      RECT 53.140 0.780 53.300 1.490 ;
      RECT 53.680 12.400 53.980 12.700 ;
      RECT 53.995 1.490 54.205 1.920 ;
      RECT 54.020 0.780 54.180 1.490 ;
      RECT 54.165 12.680 54.375 13.110 ;
      RECT 54.190 13.110 54.350 16.820 ;
      RECT 54.875 1.490 55.085 1.920 ;
      RECT 54.900 0.780 55.060 1.490 ;
      RECT 55.045 12.680 55.255 13.110 ;
      RECT 55.070 13.110 55.230 13.820 ;
      RECT 55.530 1.900 55.830 2.200 ;
      RECT 55.925 12.680 56.135 13.110 ;
      RECT 55.950 13.110 56.110 16.820 ;
      RECT 56.015 1.490 56.225 1.920 ;
      RECT 56.040 0.780 56.200 1.490 ;
      RECT 56.580 12.400 56.880 12.700 ;
      RECT 56.895 1.490 57.105 1.920 ;
      RECT 56.920 0.780 57.080 1.490 ;
      RECT 57.065 12.680 57.275 13.110 ;
      RECT 57.090 13.110 57.250 16.820 ;
      RECT 57.775 1.490 57.985 1.920 ;
      RECT 57.800 0.780 57.960 1.490 ;
      RECT 57.945 12.680 58.155 13.110 ;
      RECT 57.970 13.110 58.130 13.820 ;
      RECT 58.430 1.900 58.730 2.200 ;
      RECT 58.825 12.680 59.035 13.110 ;
      RECT 58.850 13.110 59.010 16.820 ;
      RECT 58.915 1.490 59.125 1.920 ;
      RECT 58.940 0.780 59.100 1.490 ;
      RECT 59.480 12.400 59.780 12.700 ;
      RECT 59.795 1.490 60.005 1.920 ;
      RECT 59.820 0.780 59.980 1.490 ;
      RECT 59.965 12.680 60.175 13.110 ;
      RECT 59.990 13.110 60.150 16.820 ;
      RECT 60.675 1.490 60.885 1.920 ;
      RECT 60.700 0.780 60.860 1.490 ;
      RECT 60.845 12.680 61.055 13.110 ;
      RECT 60.870 13.110 61.030 13.820 ;
      RECT 61.330 6.900 61.630 7.200 ;
      RECT 61.725 12.680 61.935 13.110 ;
      RECT 61.750 13.110 61.910 16.820 ;
      RECT 61.815 6.490 62.025 6.920 ;
      RECT 61.840 0.780 62.000 6.490 ;
      RECT 62.380 12.400 62.680 12.700 ;
      RECT 62.695 6.490 62.905 6.920 ;
      RECT 62.720 0.780 62.880 6.490 ;
      RECT 62.865 12.680 63.075 13.110 ;
      RECT 62.890 13.110 63.050 16.820 ;
      RECT 63.575 6.490 63.785 6.920 ;
      RECT 63.600 0.780 63.760 6.490 ;
      RECT 63.745 12.680 63.955 13.110 ;
      RECT 63.770 13.110 63.930 13.820 ;
      RECT 64.230 6.900 64.530 7.200 ;
      RECT 64.625 12.680 64.835 13.110 ;
      RECT 64.650 13.110 64.810 16.820 ;
      RECT 64.715 6.490 64.925 6.920 ;
      RECT 64.740 0.780 64.900 6.490 ;
      RECT 65.280 12.400 65.580 12.700 ;
      RECT 65.595 6.490 65.805 6.920 ;
      RECT 65.620 0.780 65.780 6.490 ;
      RECT 65.765 12.680 65.975 13.110 ;
      RECT 65.790 13.110 65.950 16.820 ;
      RECT 66.475 6.490 66.685 6.920 ;
      RECT 66.500 0.780 66.660 6.490 ;
      RECT 66.645 12.680 66.855 13.110 ;
      RECT 66.670 13.110 66.830 13.820 ;
      RECT 67.130 1.900 67.430 2.200 ;
      RECT 67.525 12.680 67.735 13.110 ;
      RECT 67.550 13.110 67.710 16.820 ;
      RECT 67.615 1.490 67.825 1.920 ;
      RECT 67.640 0.430 67.800 1.490 ;
      RECT 68.180 12.400 68.480 12.700 ;
      RECT 68.495 1.490 68.705 1.920 ;
      RECT 68.520 0.780 68.680 1.490 ;
      RECT 68.665 12.680 68.875 13.110 ;
      RECT 68.690 13.110 68.850 16.820 ;
      RECT 69.375 1.490 69.585 1.920 ;
      RECT 69.400 0.430 69.560 1.490 ;
      RECT 69.545 12.680 69.755 13.110 ;
      RECT 69.570 13.110 69.730 13.820 ;
      RECT 70.425 12.680 70.635 13.110 ;
      RECT 70.450 13.110 70.610 16.820 ;
      RECT 70.810 3.160 71.270 3.460 ;
      RECT 71.080 12.400 71.380 12.700 ;
      RECT 71.565 12.680 71.775 13.110 ;
      RECT 71.590 13.110 71.750 16.820 ;
      RECT 72.445 12.680 72.655 13.110 ;
      RECT 72.470 13.110 72.630 16.820 ;
      RECT 72.850 3.180 73.310 3.480 ;
      RECT 73.100 12.400 73.400 12.700 ;
      RECT 73.585 12.680 73.795 13.110 ;
      RECT 73.610 13.110 73.770 16.820 ;
      RECT 74.465 12.680 74.675 13.110 ;
      RECT 74.490 13.110 74.650 16.820 ;
      RECT 74.550 3.995 75.010 4.295 ;
      RECT 75.120 12.400 75.420 12.700 ;
      RECT 75.605 12.680 75.815 13.110 ;
      RECT 75.630 13.110 75.790 16.820 ;
      RECT 76.485 12.680 76.695 13.110 ;
      RECT 76.510 13.110 76.670 14.820 ;
      RECT 77.365 12.680 77.575 13.110 ;
      RECT 77.390 13.110 77.550 16.820 ;
      RECT 78.020 12.400 78.320 12.700 ;
      RECT 78.505 12.680 78.715 13.110 ;
      RECT 78.530 13.110 78.690 16.820 ;
      RECT 79.310 4.035 79.770 4.335 ;
      RECT 80.390 1.400 80.690 1.700 ;
      RECT 80.875 0.990 81.085 1.420 ;
      RECT 80.885 12.680 81.095 13.110 ;
      RECT 80.900 0.780 81.060 0.990 ;
      RECT 80.910 13.110 81.070 16.320 ;
      RECT 81.755 0.990 81.965 1.420 ;
      RECT 81.780 0.780 81.940 0.990 ;
      RECT 82.410 1.400 82.710 1.700 ;
      RECT 82.895 0.990 83.105 1.420 ;
      RECT 82.920 0.430 83.080 0.990 ;
      RECT 83.265 12.680 83.475 13.110 ;
      RECT 83.290 13.110 83.450 16.820 ;
      RECT 83.775 0.990 83.985 1.420 ;
      RECT 83.800 0.780 83.960 0.990 ;
      RECT 83.920 12.400 84.220 12.700 ;
      RECT 84.405 12.680 84.615 13.110 ;
      RECT 84.430 13.110 84.590 16.820 ;
      RECT 86.785 12.680 86.995 13.110 ;
      RECT 86.810 13.110 86.970 16.320 ;
      RECT 89.165 12.680 89.375 13.110 ;
      RECT 89.190 13.110 89.350 16.820 ;
      RECT 89.820 12.400 90.120 12.700 ;
      RECT 90.305 12.680 90.515 13.110 ;
      RECT 90.330 13.110 90.490 16.820 ;
      RECT 90.835 12.680 91.045 13.110 ;
      RECT 90.860 13.110 91.020 14.020 ;
      RECT 91.490 12.400 91.790 12.700 ;
      RECT 91.975 12.680 92.185 13.110 ;
      RECT 92.000 13.110 92.160 16.820 ;
      RECT 98.415 12.680 98.625 13.110 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 0.750 7.695 ;
      RECT 0.550 12.405 0.750 13.125 ;
      RECT 0.990 12.820 1.190 13.540 ;
      RECT 1.500 0.790 1.700 8.695 ;
      RECT 1.500 12.820 1.700 13.540 ;
      RECT 2.200 1.205 2.400 9.195 ;
      RECT 2.200 12.405 2.400 13.125 ;
      RECT 3.150 0.790 3.350 8.695 ;
      RECT 3.150 12.820 3.350 13.540 ;
      RECT 3.850 1.205 4.050 8.695 ;
      RECT 3.850 12.405 4.050 13.125 ;
      RECT 4.800 0.790 5.000 8.195 ;
      RECT 4.800 12.820 5.000 13.540 ;
      RECT 5.500 1.205 5.700 9.195 ;
      RECT 5.500 12.405 5.700 13.125 ;
      RECT 6.450 0.790 6.650 9.695 ;
      RECT 6.450 12.820 6.650 13.540 ;
      RECT 7.150 1.205 7.350 9.695 ;
      RECT 7.150 12.405 7.350 13.125 ;
      RECT 8.100 0.790 8.300 10.195 ;
      RECT 8.100 12.820 8.300 13.540 ;
      RECT 8.800 1.205 9.000 7.695 ;
      RECT 8.800 12.405 9.000 13.125 ;
      RECT 9.240 0.790 9.440 10.695 ;
      RECT 9.750 0.790 9.950 7.695 ;
      RECT 9.750 12.820 9.950 13.540 ;
      RECT 10.450 1.205 10.650 9.195 ;
      RECT 10.450 12.405 10.650 13.125 ;
      RECT 11.400 0.790 11.600 10.695 ;
      RECT 11.400 12.820 11.600 13.540 ;
      RECT 12.100 1.205 12.300 7.695 ;
      RECT 12.100 12.405 12.300 13.125 ;
      RECT 13.050 0.790 13.250 9.195 ;
      RECT 13.050 12.820 13.250 13.540 ;
      RECT 13.750 12.405 13.950 13.125 ;
      RECT 16.650 12.405 16.850 13.125 ;
      RECT 18.670 12.405 18.870 13.125 ;
      RECT 21.570 12.405 21.770 13.125 ;
      RECT 23.590 12.405 23.790 13.125 ;
      RECT 26.490 12.405 26.690 13.125 ;
      RECT 28.510 1.505 28.710 8.195 ;
      RECT 28.510 12.405 28.710 13.125 ;
      RECT 28.950 1.090 29.150 12.195 ;
      RECT 28.950 12.820 29.150 13.540 ;
      RECT 29.460 1.090 29.660 10.695 ;
      RECT 29.460 12.820 29.660 13.540 ;
      RECT 30.160 1.505 30.360 10.195 ;
      RECT 30.160 12.405 30.360 13.125 ;
      RECT 30.600 1.090 30.800 12.195 ;
      RECT 30.600 12.820 30.800 13.540 ;
      RECT 31.110 1.090 31.310 11.195 ;
      RECT 31.110 12.820 31.310 13.540 ;
      RECT 31.810 1.505 32.010 9.195 ;
      RECT 31.810 12.405 32.010 13.125 ;
      RECT 32.250 1.090 32.450 12.195 ;
      RECT 32.250 12.820 32.450 13.540 ;
      RECT 32.760 1.090 32.960 11.695 ;
      RECT 32.760 12.820 32.960 13.540 ;
      RECT 33.460 2.905 33.660 7.695 ;
      RECT 33.460 12.405 33.660 13.125 ;
      RECT 33.900 12.820 34.100 13.540 ;
      RECT 34.410 2.490 34.610 12.195 ;
      RECT 34.410 12.820 34.610 13.540 ;
      RECT 34.920 12.820 35.120 13.540 ;
      RECT 35.620 2.905 35.820 12.195 ;
      RECT 35.620 12.405 35.820 13.125 ;
      RECT 36.570 2.490 36.770 8.695 ;
      RECT 36.570 12.820 36.770 13.540 ;
      RECT 37.270 2.405 37.470 7.695 ;
      RECT 37.270 12.405 37.470 13.125 ;
      RECT 38.220 1.990 38.420 9.695 ;
      RECT 38.220 12.820 38.420 13.540 ;
      RECT 39.430 1.905 39.630 8.695 ;
      RECT 39.430 12.405 39.630 13.125 ;
      RECT 40.380 1.490 40.580 9.695 ;
      RECT 40.380 12.820 40.580 13.540 ;
      RECT 41.080 1.905 41.280 7.695 ;
      RECT 41.590 12.405 41.790 13.125 ;
      RECT 42.030 12.820 42.230 13.540 ;
      RECT 42.400 1.490 42.600 7.695 ;
      RECT 42.540 12.820 42.740 13.540 ;
      RECT 43.050 12.820 43.250 13.540 ;
      RECT 43.750 12.405 43.950 13.125 ;
      RECT 43.980 1.905 44.180 7.695 ;
      RECT 44.190 12.820 44.390 13.540 ;
      RECT 44.420 1.490 44.620 8.695 ;
      RECT 44.700 12.820 44.900 13.540 ;
      RECT 45.210 12.820 45.410 13.540 ;
      RECT 45.300 1.490 45.500 9.695 ;
      RECT 45.910 12.405 46.110 13.125 ;
      RECT 46.180 1.490 46.380 8.695 ;
      RECT 46.880 1.905 47.080 7.695 ;
      RECT 47.230 12.820 47.430 13.540 ;
      RECT 47.320 1.490 47.520 8.695 ;
      RECT 47.930 12.405 48.130 13.125 ;
      RECT 48.200 1.490 48.400 9.695 ;
      RECT 49.080 1.490 49.280 8.695 ;
      RECT 49.250 12.820 49.450 13.540 ;
      RECT 49.780 1.905 49.980 7.695 ;
      RECT 50.220 1.490 50.420 8.695 ;
      RECT 50.830 12.405 51.030 13.125 ;
      RECT 51.100 1.490 51.300 9.695 ;
      RECT 51.980 1.490 52.180 8.695 ;
      RECT 52.150 12.820 52.350 13.540 ;
      RECT 52.680 1.905 52.880 7.695 ;
      RECT 53.120 1.490 53.320 8.695 ;
      RECT 53.730 12.405 53.930 13.125 ;
      RECT 54.000 1.490 54.200 9.695 ;
      RECT 54.880 1.490 55.080 8.695 ;
      RECT 55.050 12.820 55.250 13.540 ;
      RECT 55.580 1.905 55.780 7.695 ;
      RECT 56.020 1.490 56.220 8.695 ;
      RECT 56.630 12.405 56.830 13.125 ;
      RECT 56.900 1.490 57.100 9.695 ;
      RECT 57.780 1.490 57.980 8.695 ;
      RECT 57.950 12.820 58.150 13.540 ;
      RECT 58.480 1.905 58.680 7.695 ;
      RECT 58.920 1.490 59.120 8.695 ;
      RECT 59.530 12.405 59.730 13.125 ;
      RECT 59.800 1.490 60.000 9.695 ;
      RECT 60.680 1.490 60.880 8.695 ;
      RECT 60.850 12.820 61.050 13.540 ;
      RECT 61.380 6.905 61.580 10.195 ;
      RECT 61.820 6.490 62.020 9.695 ;
      RECT 62.430 12.405 62.630 13.125 ;
      RECT 62.700 6.490 62.900 10.695 ;
      RECT 63.580 6.490 63.780 9.695 ;
      RECT 63.750 12.820 63.950 13.540 ;
      RECT 64.280 6.905 64.480 10.195 ;
      RECT 64.720 6.490 64.920 9.695 ;
      RECT 65.330 12.405 65.530 13.125 ;
      RECT 65.600 6.490 65.800 10.695 ;
      RECT 66.480 6.490 66.680 9.695 ;
      RECT 66.650 12.820 66.850 13.540 ;
      RECT 67.180 1.905 67.380 7.695 ;
      RECT 68.230 12.405 68.430 13.125 ;
      RECT 68.500 1.490 68.700 9.195 ;
      RECT 69.550 12.820 69.750 13.540 ;
      RECT 70.940 3.165 71.140 8.695 ;
      RECT 71.130 12.405 71.330 13.125 ;
      RECT 72.980 3.185 73.180 8.695 ;
      RECT 73.150 12.405 73.350 13.125 ;
      RECT 74.680 4.000 74.880 10.195 ;
      RECT 75.170 12.405 75.370 13.125 ;
      RECT 76.490 12.820 76.690 13.540 ;
      RECT 78.070 12.405 78.270 13.125 ;
      RECT 79.440 4.040 79.640 7.695 ;
      RECT 80.440 1.405 80.640 9.195 ;
      RECT 80.880 0.990 81.080 10.195 ;
      RECT 80.890 12.820 81.090 13.540 ;
      RECT 81.760 0.990 81.960 10.695 ;
      RECT 82.460 1.405 82.660 7.695 ;
      RECT 83.780 0.990 83.980 9.195 ;
      RECT 83.970 12.405 84.170 13.125 ;
      RECT 86.790 12.820 86.990 13.540 ;
      RECT 89.870 12.405 90.070 13.125 ;
      RECT 90.840 12.820 91.040 13.540 ;
      RECT 91.540 12.405 91.740 13.125 ;
      RECT 98.420 12.820 98.620 13.540 ;
      RECT 98.970 0.085 99.170 8.695 ;
      RECT 99.420 16.875 99.620 17.595 ;
      LAYER Metal3 ;
      RECT 0.550 12.405 0.750 13.125 ;
      RECT 0.945 7.950 3.395 8.150 ;
      RECT 0.990 12.820 1.190 13.540 ;
      RECT 1.455 8.450 28.755 8.650 ;
      RECT 1.500 12.820 1.700 13.540 ;
      RECT 2.200 12.405 2.400 13.125 ;
      RECT 3.150 12.820 3.350 13.540 ;
      RECT 3.850 12.405 4.050 13.125 ;
      RECT 4.755 7.950 28.755 8.150 ;
      RECT 4.800 12.820 5.000 13.540 ;
      RECT 5.500 12.405 5.700 13.125 ;
      RECT 6.405 9.450 30.405 9.650 ;
      RECT 6.450 12.820 6.650 13.540 ;
      RECT 7.150 12.405 7.350 13.125 ;
      RECT 8.055 9.950 30.405 10.150 ;
      RECT 8.100 12.820 8.300 13.540 ;
      RECT 8.800 12.405 9.000 13.125 ;
      RECT 9.195 10.450 11.645 10.650 ;
      RECT 9.705 7.450 32.055 7.650 ;
      RECT 9.750 12.820 9.950 13.540 ;
      RECT 10.450 12.405 10.650 13.125 ;
      RECT 11.400 12.820 11.600 13.540 ;
      RECT 12.100 12.405 12.300 13.125 ;
      RECT 13.005 8.950 32.055 9.150 ;
      RECT 13.050 12.820 13.250 13.540 ;
      RECT 13.705 10.450 29.705 10.650 ;
      RECT 13.750 12.405 13.950 13.125 ;
      RECT 16.650 12.405 16.850 13.125 ;
      RECT 18.625 10.950 31.355 11.150 ;
      RECT 18.670 12.405 18.870 13.125 ;
      RECT 21.570 12.405 21.770 13.125 ;
      RECT 23.545 11.450 33.005 11.650 ;
      RECT 23.590 12.405 23.790 13.125 ;
      RECT 26.490 12.405 26.690 13.125 ;
      RECT 28.510 12.405 28.710 13.125 ;
      RECT 28.905 11.950 35.865 12.150 ;
      RECT 28.950 12.820 29.150 13.540 ;
      RECT 29.460 12.820 29.660 13.540 ;
      RECT 30.160 12.405 30.360 13.125 ;
      RECT 30.600 12.820 30.800 13.540 ;
      RECT 31.110 12.820 31.310 13.540 ;
      RECT 31.810 12.405 32.010 13.125 ;
      RECT 32.250 12.820 32.450 13.540 ;
      RECT 32.760 12.820 32.960 13.540 ;
      RECT 33.460 12.405 33.660 13.125 ;
      RECT 33.855 7.950 69.795 8.150 ;
      RECT 33.900 12.820 34.100 13.540 ;
      RECT 34.410 12.820 34.610 13.540 ;
      RECT 34.920 12.820 35.120 13.540 ;
      RECT 35.620 12.405 35.820 13.125 ;
      RECT 36.525 8.450 43.995 8.650 ;
      RECT 36.570 12.820 36.770 13.540 ;
      RECT 37.270 12.405 37.470 13.125 ;
      RECT 38.175 8.950 45.455 9.150 ;
      RECT 38.220 12.820 38.420 13.540 ;
      RECT 39.430 12.405 39.630 13.125 ;
      RECT 40.380 12.820 40.580 13.540 ;
      RECT 41.035 7.450 91.785 7.650 ;
      RECT 41.590 12.405 41.790 13.125 ;
      RECT 42.030 12.820 42.230 13.540 ;
      RECT 42.540 12.820 42.740 13.540 ;
      RECT 43.050 12.820 43.250 13.540 ;
      RECT 43.750 12.405 43.950 13.125 ;
      RECT 44.190 12.820 44.390 13.540 ;
      RECT 44.375 8.450 71.185 8.650 ;
      RECT 44.700 12.820 44.900 13.540 ;
      RECT 45.210 12.820 45.410 13.540 ;
      RECT 45.255 9.450 91.085 9.650 ;
      RECT 45.865 8.950 68.745 9.150 ;
      RECT 45.910 12.405 46.110 13.125 ;
      RECT 47.230 12.820 47.430 13.540 ;
      RECT 47.930 12.405 48.130 13.125 ;
      RECT 49.250 12.820 49.450 13.540 ;
      RECT 50.830 12.405 51.030 13.125 ;
      RECT 52.150 12.820 52.350 13.540 ;
      RECT 53.730 12.405 53.930 13.125 ;
      RECT 55.050 12.820 55.250 13.540 ;
      RECT 56.630 12.405 56.830 13.125 ;
      RECT 57.950 12.820 58.150 13.540 ;
      RECT 59.530 12.405 59.730 13.125 ;
      RECT 60.850 12.820 61.050 13.540 ;
      RECT 61.335 9.950 87.035 10.150 ;
      RECT 62.430 12.405 62.630 13.125 ;
      RECT 62.655 10.450 90.115 10.650 ;
      RECT 63.750 12.820 63.950 13.540 ;
      RECT 65.330 12.405 65.530 13.125 ;
      RECT 66.650 12.820 66.850 13.540 ;
      RECT 68.230 12.405 68.430 13.125 ;
      RECT 69.550 12.820 69.750 13.540 ;
      RECT 71.085 7.950 99.665 8.150 ;
      RECT 71.130 12.405 71.330 13.125 ;
      RECT 72.935 8.450 99.215 8.650 ;
      RECT 73.150 12.405 73.350 13.125 ;
      RECT 75.170 12.405 75.370 13.125 ;
      RECT 76.490 12.820 76.690 13.540 ;
      RECT 78.070 12.405 78.270 13.125 ;
      RECT 80.395 8.950 98.665 9.150 ;
      RECT 80.890 12.820 81.090 13.540 ;
      RECT 83.970 12.405 84.170 13.125 ;
      RECT 86.790 12.820 86.990 13.540 ;
      RECT 89.870 12.405 90.070 13.125 ;
      RECT 90.840 12.820 91.040 13.540 ;
      RECT 91.540 12.405 91.740 13.125 ;
      RECT 98.420 12.820 98.620 13.540 ;
      RECT 99.420 16.875 99.620 17.595 ;
      LAYER Metal4 ;
      RECT 0.550 7.405 0.750 12.695 ;
      RECT 0.990 7.905 1.190 13.110 ;
      RECT 1.500 8.405 1.700 13.110 ;
      RECT 2.200 8.905 2.400 12.695 ;
      RECT 3.150 7.905 3.350 13.110 ;
      RECT 3.850 8.405 4.050 12.695 ;
      RECT 4.800 7.905 5.000 13.110 ;
      RECT 5.500 8.905 5.700 12.695 ;
      RECT 6.450 9.405 6.650 13.110 ;
      RECT 7.150 9.405 7.350 12.695 ;
      RECT 8.100 9.905 8.300 13.110 ;
      RECT 8.800 7.405 9.000 12.695 ;
      RECT 9.750 7.405 9.950 13.110 ;
      RECT 10.450 8.905 10.650 12.695 ;
      RECT 11.400 7.405 11.600 13.110 ;
      RECT 12.100 7.405 12.300 12.695 ;
      RECT 13.050 8.905 13.250 13.110 ;
      RECT 13.750 10.405 13.950 12.695 ;
      RECT 16.650 10.405 16.850 12.695 ;
      RECT 18.670 10.905 18.870 12.695 ;
      RECT 21.570 10.905 21.770 12.695 ;
      RECT 23.590 11.405 23.790 12.695 ;
      RECT 26.490 11.405 26.690 12.695 ;
      RECT 28.510 8.405 28.710 12.695 ;
      RECT 28.950 11.905 29.150 13.110 ;
      RECT 29.460 10.405 29.660 13.110 ;
      RECT 30.160 9.405 30.360 12.695 ;
      RECT 30.600 11.905 30.800 13.110 ;
      RECT 31.110 10.905 31.310 13.110 ;
      RECT 31.810 7.405 32.010 12.695 ;
      RECT 32.250 11.905 32.450 13.110 ;
      RECT 32.760 11.405 32.960 13.110 ;
      RECT 33.460 7.405 33.660 12.695 ;
      RECT 33.900 7.905 34.100 13.110 ;
      RECT 34.410 11.905 34.610 13.110 ;
      RECT 34.920 7.905 35.120 13.110 ;
      RECT 35.620 11.905 35.820 12.695 ;
      RECT 36.570 8.405 36.770 13.110 ;
      RECT 37.270 7.405 37.470 12.695 ;
      RECT 38.220 8.905 38.420 13.110 ;
      RECT 39.430 7.405 39.630 12.695 ;
      RECT 40.380 8.905 40.580 13.110 ;
      RECT 41.590 8.405 41.790 12.695 ;
      RECT 42.030 8.905 42.230 13.110 ;
      RECT 42.540 9.405 42.740 13.110 ;
      RECT 43.050 8.905 43.250 13.110 ;
      RECT 43.750 8.405 43.950 12.695 ;
      RECT 44.190 8.905 44.390 13.110 ;
      RECT 44.700 9.405 44.900 13.110 ;
      RECT 45.210 8.905 45.410 13.110 ;
      RECT 45.910 8.905 46.110 12.695 ;
      RECT 47.230 8.905 47.430 13.110 ;
      RECT 47.930 8.905 48.130 12.695 ;
      RECT 49.250 7.905 49.450 13.110 ;
      RECT 50.830 8.905 51.030 12.695 ;
      RECT 52.150 7.905 52.350 13.110 ;
      RECT 53.730 8.905 53.930 12.695 ;
      RECT 55.050 7.905 55.250 13.110 ;
      RECT 56.630 8.905 56.830 12.695 ;
      RECT 57.950 7.905 58.150 13.110 ;
      RECT 59.530 8.905 59.730 12.695 ;
      RECT 60.850 7.905 61.050 13.110 ;
      RECT 62.430 8.905 62.630 12.695 ;
      RECT 63.750 7.905 63.950 13.110 ;
      RECT 65.330 8.905 65.530 12.695 ;
      RECT 66.650 7.905 66.850 13.110 ;
      RECT 68.230 8.905 68.430 12.695 ;
      RECT 69.550 7.905 69.750 13.110 ;
      RECT 71.130 7.905 71.330 12.695 ;
      RECT 73.150 7.905 73.350 12.695 ;
      RECT 75.170 10.405 75.370 12.695 ;
      RECT 76.490 10.405 76.690 13.110 ;
      RECT 78.070 10.405 78.270 12.695 ;
      RECT 80.890 9.905 81.090 13.110 ;
      RECT 83.970 10.405 84.170 12.695 ;
      RECT 86.790 9.905 86.990 13.110 ;
      RECT 89.870 10.405 90.070 12.695 ;
      RECT 90.840 9.405 91.040 13.110 ;
      RECT 91.540 7.405 91.740 12.695 ;
      RECT 98.420 8.905 98.620 13.110 ;
      RECT 99.420 7.905 99.620 17.165 ;
  END
END delay_path

END LIBRARY
