VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cap_select
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cap_select 0 0 ;
  SIZE 20.310 BY 7.560 ;
  SYMMETRY X Y ;
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.705 4.550 19.295 4.750 ;
    END
  END s
  PIN th1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.010 3.550 15.810 3.750 ;
    END
  END th1
  PIN th2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.660 3.550 17.460 3.750 ;
    END
  END th2
  PIN th3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 18.310 2.050 19.110 2.250 ;
    END
  END th3
  PIN thb1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 15.010 4.050 15.810 4.250 ;
    END
  END thb1
  PIN thb2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 16.660 4.050 17.460 4.250 ;
    END
  END thb2
  PIN thb3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 18.310 3.550 19.110 3.750 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 6.920 20.210 7.320 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 20.210 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 5.000 0.800 5.300 ;
      RECT 0.985 5.280 1.195 5.710 ;
      RECT 1.010 5.710 1.170 6.920 ;
      RECT 1.865 5.280 2.075 5.710 ;
      RECT 1.890 5.710 2.050 6.920 ;
      RECT 2.745 5.280 2.955 5.710 ;
      RECT 2.770 5.710 2.930 6.920 ;
      RECT 3.400 5.000 3.700 5.300 ;
      RECT 3.885 5.280 4.095 5.710 ;
      RECT 3.910 5.710 4.070 6.920 ;
      RECT 4.765 5.280 4.975 5.710 ;
      RECT 4.790 5.710 4.950 6.920 ;
      RECT 5.420 5.000 5.720 5.300 ;
      RECT 5.905 5.280 6.115 5.710 ;
      RECT 5.930 5.710 6.090 6.920 ;
      RECT 6.785 5.280 6.995 5.710 ;
      RECT 6.810 5.710 6.970 6.920 ;
      RECT 7.665 5.280 7.875 5.710 ;
      RECT 7.690 5.710 7.850 6.920 ;
      RECT 8.320 5.000 8.620 5.300 ;
      RECT 8.805 5.280 9.015 5.710 ;
      RECT 8.830 5.710 8.990 6.920 ;
      RECT 9.685 5.280 9.895 5.710 ;
      RECT 9.710 5.710 9.870 6.920 ;
      RECT 10.340 5.000 10.640 5.300 ;
      RECT 10.825 5.280 11.035 5.710 ;
      RECT 10.850 5.710 11.010 6.920 ;
      RECT 11.705 5.280 11.915 5.710 ;
      RECT 11.730 5.710 11.890 6.920 ;
      RECT 12.585 5.280 12.795 5.710 ;
      RECT 12.610 5.710 12.770 6.920 ;
      RECT 13.240 5.000 13.540 5.300 ;
      RECT 13.725 5.280 13.935 5.710 ;
      RECT 13.750 5.710 13.910 6.920 ;
      RECT 14.605 5.280 14.815 5.710 ;
      RECT 14.630 5.710 14.790 6.920 ;
      RECT 15.260 1.500 15.560 1.800 ;
      RECT 15.260 5.000 15.560 5.300 ;
      RECT 15.745 1.090 15.955 1.520 ;
      RECT 15.745 5.280 15.955 5.710 ;
      RECT 15.770 0.780 15.930 1.090 ;
      RECT 15.770 5.710 15.930 5.720 ;
      RECT 16.255 1.090 16.465 1.520 ;
      RECT 16.255 5.280 16.465 5.710 ;
      RECT 16.280 0.780 16.440 1.090 ;
      RECT 16.280 5.710 16.440 5.720 ;
      RECT 16.910 1.500 17.210 1.800 ;
      RECT 16.910 5.000 17.210 5.300 ;
      RECT 17.395 1.090 17.605 1.520 ;
      RECT 17.395 5.280 17.605 5.710 ;
      RECT 17.420 0.780 17.580 1.090 ;
      RECT 17.420 5.710 17.580 5.720 ;
      RECT 17.905 1.090 18.115 1.520 ;
      RECT 17.905 5.280 18.115 5.710 ;
      RECT 17.930 0.780 18.090 1.090 ;
      RECT 17.930 5.710 18.090 5.720 ;
      RECT 18.560 1.500 18.860 1.800 ;
      RECT 18.560 5.000 18.860 5.300 ;
      RECT 19.045 1.090 19.255 1.520 ;
      RECT 19.045 5.280 19.255 5.710 ;
      RECT 19.070 0.780 19.230 1.090 ;
      RECT 19.070 5.710 19.230 5.720 ;
      RECT 19.555 1.090 19.765 1.520 ;
      RECT 19.555 5.280 19.765 5.710 ;
      RECT 19.580 0.780 19.740 1.090 ;
      RECT 19.580 5.710 19.740 5.720 ;
      LAYER Metal2 ;
      RECT 0.550 5.005 0.750 5.725 ;
      RECT 3.450 5.005 3.650 5.725 ;
      RECT 5.470 5.005 5.670 5.725 ;
      RECT 8.370 5.005 8.570 5.725 ;
      RECT 10.390 5.005 10.590 5.725 ;
      RECT 13.290 5.005 13.490 5.725 ;
      RECT 15.310 1.505 15.510 3.795 ;
      RECT 15.310 5.005 15.510 5.725 ;
      RECT 15.750 1.090 15.950 4.795 ;
      RECT 15.750 5.420 15.950 6.140 ;
      RECT 16.260 1.090 16.460 2.295 ;
      RECT 16.260 5.420 16.460 6.140 ;
      RECT 16.960 1.505 17.160 3.795 ;
      RECT 16.960 5.005 17.160 5.725 ;
      RECT 17.400 1.090 17.600 4.795 ;
      RECT 17.400 5.420 17.600 6.140 ;
      RECT 17.910 1.090 18.110 2.795 ;
      RECT 17.910 5.420 18.110 6.140 ;
      RECT 18.610 1.505 18.810 2.295 ;
      RECT 18.610 5.005 18.810 5.725 ;
      RECT 19.050 1.090 19.250 4.795 ;
      RECT 19.050 5.420 19.250 6.140 ;
      RECT 19.560 1.090 19.760 3.295 ;
      RECT 19.560 5.420 19.760 6.140 ;
      LAYER Metal3 ;
      RECT 0.505 2.050 16.505 2.250 ;
      RECT 0.550 5.005 0.750 5.725 ;
      RECT 3.450 5.005 3.650 5.725 ;
      RECT 5.425 2.550 18.155 2.750 ;
      RECT 5.470 5.005 5.670 5.725 ;
      RECT 8.370 5.005 8.570 5.725 ;
      RECT 10.345 3.050 19.805 3.250 ;
      RECT 10.390 5.005 10.590 5.725 ;
      RECT 13.290 5.005 13.490 5.725 ;
      RECT 15.310 5.005 15.510 5.725 ;
      RECT 15.750 5.420 15.950 6.140 ;
      RECT 16.260 5.420 16.460 6.140 ;
      RECT 16.960 5.005 17.160 5.725 ;
      RECT 17.400 5.420 17.600 6.140 ;
      RECT 17.910 5.420 18.110 6.140 ;
      RECT 18.610 5.005 18.810 5.725 ;
      RECT 19.050 5.420 19.250 6.140 ;
      RECT 19.560 5.420 19.760 6.140 ;
      LAYER Metal4 ;
      RECT 0.550 2.005 0.750 5.295 ;
      RECT 3.450 2.005 3.650 5.295 ;
      RECT 5.470 2.505 5.670 5.295 ;
      RECT 8.370 2.505 8.570 5.295 ;
      RECT 10.390 3.005 10.590 5.295 ;
      RECT 13.290 3.005 13.490 5.295 ;
      RECT 15.310 4.005 15.510 5.295 ;
      RECT 15.750 4.505 15.950 5.710 ;
      RECT 16.260 2.005 16.460 5.710 ;
      RECT 16.960 4.005 17.160 5.295 ;
      RECT 17.400 4.505 17.600 5.710 ;
      RECT 17.910 2.505 18.110 5.710 ;
      RECT 18.610 3.505 18.810 5.295 ;
      RECT 19.050 4.505 19.250 5.710 ;
      RECT 19.560 3.005 19.760 5.710 ;
  END
END cap_select

END LIBRARY
