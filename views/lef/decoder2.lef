VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO decoder2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN decoder2 0 0 ;
  SIZE 13.800 BY 5.860 ;
  SYMMETRY X Y ;
  PIN sel0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 1.750 9.045 1.950 ;
    END
  END sel0
  PIN sel1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.155 3.250 10.695 3.450 ;
    END
  END sel1
  PIN th1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 4.500 2.250 5.300 2.450 ;
    END
  END th1
  PIN th2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 7.800 2.250 8.600 2.450 ;
    END
  END th2
  PIN th3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 12.750 1.750 13.550 1.950 ;
    END
  END th3
  PIN thb1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 2.750 4.095 2.950 ;
    END
  END thb1
  PIN thb2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 6.405 2.250 7.395 2.450 ;
    END
  END thb2
  PIN thb3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 9.705 1.750 12.345 1.950 ;
    END
  END thb3
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 5.220 13.700 5.620 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 13.700 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 1.200 0.800 1.500 ;
      RECT 0.500 3.700 0.800 4.000 ;
      RECT 0.985 0.790 1.195 1.220 ;
      RECT 0.985 3.980 1.195 4.410 ;
      RECT 1.010 0.430 1.170 0.790 ;
      RECT 1.010 4.410 1.170 4.720 ;
      RECT 1.495 0.790 1.705 1.220 ;
      RECT 1.495 3.980 1.705 4.410 ;
      RECT 1.520 0.780 1.680 0.790 ;
      RECT 1.520 4.410 1.680 4.720 ;
      RECT 2.150 1.200 2.450 1.500 ;
      RECT 2.150 3.700 2.450 4.000 ;
      RECT 2.635 0.790 2.845 1.220 ;
      RECT 2.635 3.980 2.845 4.410 ;
      RECT 2.660 0.430 2.820 0.790 ;
      RECT 2.660 4.410 2.820 5.220 ;
      RECT 3.145 0.790 3.355 1.220 ;
      RECT 3.145 3.980 3.355 4.410 ;
      RECT 3.170 0.780 3.330 0.790 ;
      RECT 3.170 4.410 3.330 4.720 ;
      RECT 3.800 1.200 4.100 1.500 ;
      RECT 3.800 3.700 4.100 4.000 ;
      RECT 4.285 0.790 4.495 1.220 ;
      RECT 4.285 3.980 4.495 4.410 ;
      RECT 4.310 0.430 4.470 0.790 ;
      RECT 4.310 4.410 4.470 5.220 ;
      RECT 4.795 0.790 5.005 1.220 ;
      RECT 4.795 3.980 5.005 4.410 ;
      RECT 4.820 0.780 4.980 0.790 ;
      RECT 4.820 4.410 4.980 4.720 ;
      RECT 5.450 1.200 5.750 1.500 ;
      RECT 5.450 3.700 5.750 4.000 ;
      RECT 5.935 0.790 6.145 1.220 ;
      RECT 5.935 3.980 6.145 4.410 ;
      RECT 5.960 0.430 6.120 0.790 ;
      RECT 5.960 4.410 6.120 5.220 ;
      RECT 6.445 0.790 6.655 1.220 ;
      RECT 6.445 3.980 6.655 4.410 ;
      RECT 6.470 0.780 6.630 0.790 ;
      RECT 6.470 4.410 6.630 4.720 ;
      RECT 7.100 1.200 7.400 1.500 ;
      RECT 7.100 3.700 7.400 4.000 ;
      RECT 7.585 0.790 7.795 1.220 ;
      RECT 7.585 3.980 7.795 4.410 ;
      RECT 7.610 0.430 7.770 0.790 ;
      RECT 7.610 4.410 7.770 5.220 ;
      RECT 8.095 0.790 8.305 1.220 ;
      RECT 8.095 3.980 8.305 4.410 ;
      RECT 8.120 0.780 8.280 0.790 ;
      RECT 8.120 4.410 8.280 4.720 ;
      RECT 8.750 1.200 9.050 1.500 ;
      RECT 8.750 3.700 9.050 4.000 ;
      RECT 9.235 0.790 9.445 1.220 ;
      RECT 9.235 3.980 9.445 4.410 ;
      RECT 9.260 0.780 9.420 0.790 ;
      RECT 9.260 4.410 9.420 5.220 ;
      RECT 9.745 0.790 9.955 1.220 ;
      RECT 9.745 3.980 9.955 4.410 ;
      RECT 9.770 0.780 9.930 0.790 ;
      RECT 9.770 4.410 9.930 4.720 ;
      RECT 10.400 1.200 10.700 1.500 ;
      RECT 10.400 3.700 10.700 4.000 ;
      RECT 10.885 0.790 11.095 1.220 ;
      RECT 10.885 3.980 11.095 4.410 ;
      RECT 10.910 0.430 11.070 0.790 ;
      RECT 10.910 4.410 11.070 5.220 ;
      RECT 11.395 0.790 11.605 1.220 ;
      RECT 11.395 3.980 11.605 4.410 ;
      RECT 11.420 0.780 11.580 0.790 ;
      RECT 11.420 4.410 11.580 4.720 ;
      RECT 12.050 1.200 12.350 1.500 ;
      RECT 12.050 3.700 12.350 4.000 ;
      RECT 12.535 0.790 12.745 1.220 ;
      RECT 12.535 3.980 12.745 4.410 ;
      RECT 12.560 0.430 12.720 0.790 ;
      RECT 12.560 4.410 12.720 5.220 ;
      RECT 13.045 0.790 13.255 1.220 ;
      RECT 13.045 3.980 13.255 4.410 ;
      RECT 13.070 0.780 13.230 0.790 ;
      RECT 13.070 4.410 13.230 4.720 ;
      LAYER Metal2 ;
      RECT 0.550 1.205 0.750 1.995 ;
      RECT 0.550 3.705 0.750 4.425 ;
      RECT 0.990 4.120 1.190 4.840 ;
      RECT 1.500 0.790 1.700 2.995 ;
      RECT 1.500 4.120 1.700 4.840 ;
      RECT 2.200 1.205 2.400 3.495 ;
      RECT 2.200 3.705 2.400 4.425 ;
      RECT 3.150 0.790 3.350 2.995 ;
      RECT 3.150 4.120 3.350 4.840 ;
      RECT 3.850 1.205 4.050 2.995 ;
      RECT 3.850 3.705 4.050 4.425 ;
      RECT 4.800 0.790 5.000 2.495 ;
      RECT 4.800 4.120 5.000 4.840 ;
      RECT 5.500 1.205 5.700 3.495 ;
      RECT 5.500 3.705 5.700 4.425 ;
      RECT 6.450 0.790 6.650 2.495 ;
      RECT 6.450 4.120 6.650 4.840 ;
      RECT 7.150 1.205 7.350 2.495 ;
      RECT 7.150 3.705 7.350 4.425 ;
      RECT 8.100 0.790 8.300 2.495 ;
      RECT 8.100 4.120 8.300 4.840 ;
      RECT 8.800 1.205 9.000 1.995 ;
      RECT 8.800 3.705 9.000 4.425 ;
      RECT 9.240 0.790 9.440 2.495 ;
      RECT 9.750 0.790 9.950 1.995 ;
      RECT 9.750 4.120 9.950 4.840 ;
      RECT 10.450 1.205 10.650 3.495 ;
      RECT 10.450 3.705 10.650 4.425 ;
      RECT 11.400 0.790 11.600 2.495 ;
      RECT 11.400 4.120 11.600 4.840 ;
      RECT 12.100 1.205 12.300 1.995 ;
      RECT 12.100 3.705 12.300 4.425 ;
      RECT 13.050 0.790 13.250 1.995 ;
      RECT 13.050 4.120 13.250 4.840 ;
      LAYER Metal3 ;
      RECT 0.550 3.705 0.750 4.425 ;
      RECT 0.945 2.250 3.395 2.450 ;
      RECT 0.990 4.120 1.190 4.840 ;
      RECT 1.500 4.120 1.700 4.840 ;
      RECT 2.200 3.705 2.400 4.425 ;
      RECT 3.150 4.120 3.350 4.840 ;
      RECT 3.850 3.705 4.050 4.425 ;
      RECT 4.800 4.120 5.000 4.840 ;
      RECT 5.500 3.705 5.700 4.425 ;
      RECT 6.450 4.120 6.650 4.840 ;
      RECT 7.150 3.705 7.350 4.425 ;
      RECT 8.100 4.120 8.300 4.840 ;
      RECT 8.800 3.705 9.000 4.425 ;
      RECT 9.195 2.250 11.645 2.450 ;
      RECT 9.750 4.120 9.950 4.840 ;
      RECT 10.450 3.705 10.650 4.425 ;
      RECT 11.400 4.120 11.600 4.840 ;
      RECT 12.100 3.705 12.300 4.425 ;
      RECT 13.050 4.120 13.250 4.840 ;
      LAYER Metal4 ;
      RECT 0.550 1.705 0.750 3.995 ;
      RECT 0.990 2.205 1.190 4.410 ;
      RECT 1.500 2.705 1.700 4.410 ;
      RECT 2.200 3.205 2.400 3.995 ;
      RECT 3.150 2.205 3.350 4.410 ;
      RECT 3.850 2.705 4.050 3.995 ;
      RECT 4.800 2.205 5.000 4.410 ;
      RECT 5.500 3.205 5.700 3.995 ;
      RECT 6.450 2.205 6.650 4.410 ;
      RECT 7.150 2.205 7.350 3.995 ;
      RECT 8.100 2.205 8.300 4.410 ;
      RECT 8.800 1.705 9.000 3.995 ;
      RECT 9.750 1.705 9.950 4.410 ;
      RECT 10.450 3.205 10.650 3.995 ;
      RECT 11.400 1.705 11.600 4.410 ;
      RECT 12.100 1.705 12.300 3.995 ;
      RECT 13.050 1.705 13.250 4.410 ;
  END
END decoder2

END LIBRARY
