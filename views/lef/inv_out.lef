VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_out
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN inv_out 0 0 ;
  SIZE 9.240 BY 9.210 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 3.200 7.275 3.400 ;
    END
  END a
  PIN y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.700 8.225 3.900 ;
    END
  END y
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 8.570 9.140 8.970 ;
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
      RECT 0.500 2.650 0.800 2.950 ;
      RECT 0.500 4.150 0.800 4.450 ;
      RECT 0.985 2.240 1.195 2.670 ;
      RECT 0.985 4.430 1.195 4.860 ;
      RECT 1.010 0.430 1.170 2.240 ;
      RECT 1.010 4.860 1.170 8.570 ;
      RECT 1.495 2.240 1.705 2.670 ;
      RECT 1.495 4.430 1.705 4.860 ;
      RECT 1.520 0.780 1.680 2.240 ;
      RECT 1.520 4.860 1.680 8.070 ;
      RECT 2.005 2.240 2.215 2.670 ;
      RECT 2.005 4.430 2.215 4.860 ;
      RECT 2.030 0.430 2.190 2.240 ;
      RECT 2.030 4.860 2.190 8.570 ;
      RECT 2.660 2.650 2.960 2.950 ;
      RECT 2.660 4.150 2.960 4.450 ;
      RECT 3.145 2.240 3.355 2.670 ;
      RECT 3.145 4.430 3.355 4.860 ;
      RECT 3.170 0.430 3.330 2.240 ;
      RECT 3.170 4.860 3.330 8.570 ;
      RECT 3.655 2.240 3.865 2.670 ;
      RECT 3.655 4.430 3.865 4.860 ;
      RECT 3.680 0.780 3.840 2.240 ;
      RECT 3.680 4.860 3.840 8.070 ;
      RECT 4.165 2.240 4.375 2.670 ;
      RECT 4.165 4.430 4.375 4.860 ;
      RECT 4.190 0.430 4.350 2.240 ;
      RECT 4.190 4.860 4.350 8.570 ;
      RECT 4.820 2.650 5.120 2.950 ;
      RECT 4.820 4.150 5.120 4.450 ;
      RECT 5.305 2.240 5.515 2.670 ;
      RECT 5.305 4.430 5.515 4.860 ;
      RECT 5.330 0.430 5.490 2.240 ;
      RECT 5.330 4.860 5.490 8.570 ;
      RECT 5.815 2.240 6.025 2.670 ;
      RECT 5.815 4.430 6.025 4.860 ;
      RECT 5.840 0.780 6.000 2.240 ;
      RECT 5.840 4.860 6.000 8.070 ;
      RECT 6.325 2.240 6.535 2.670 ;
      RECT 6.325 4.430 6.535 4.860 ;
      RECT 6.350 0.430 6.510 2.240 ;
      RECT 6.350 4.860 6.510 8.570 ;
      RECT 6.980 2.650 7.280 2.950 ;
      RECT 6.980 4.150 7.280 4.450 ;
      RECT 7.465 2.240 7.675 2.670 ;
      RECT 7.465 4.430 7.675 4.860 ;
      RECT 7.490 0.430 7.650 2.240 ;
      RECT 7.490 4.860 7.650 8.570 ;
      RECT 7.975 2.240 8.185 2.670 ;
      RECT 7.975 4.430 8.185 4.860 ;
      RECT 8.000 0.780 8.160 2.240 ;
      RECT 8.000 4.860 8.160 8.070 ;
      RECT 8.485 2.240 8.695 2.670 ;
      RECT 8.485 4.430 8.695 4.860 ;
      RECT 8.510 0.430 8.670 2.240 ;
      RECT 8.510 4.860 8.670 8.570 ;
      LAYER Metal2 ;
      RECT 0.550 2.655 0.750 3.445 ;
      RECT 0.550 4.155 0.750 4.875 ;
      RECT 1.500 2.240 1.700 3.945 ;
      RECT 1.500 4.570 1.700 5.290 ;
      RECT 2.710 2.655 2.910 3.445 ;
      RECT 2.710 4.155 2.910 4.875 ;
      RECT 3.660 2.240 3.860 3.945 ;
      RECT 3.660 4.570 3.860 5.290 ;
      RECT 4.870 2.655 5.070 3.445 ;
      RECT 4.870 4.155 5.070 4.875 ;
      RECT 5.820 2.240 6.020 3.945 ;
      RECT 5.820 4.570 6.020 5.290 ;
      RECT 7.030 2.655 7.230 3.445 ;
      RECT 7.030 4.155 7.230 4.875 ;
      RECT 7.980 2.240 8.180 3.945 ;
      RECT 7.980 4.570 8.180 5.290 ;
      LAYER Metal3 ;
      RECT 0.550 4.155 0.750 4.875 ;
      RECT 1.500 4.570 1.700 5.290 ;
      RECT 2.710 4.155 2.910 4.875 ;
      RECT 3.660 4.570 3.860 5.290 ;
      RECT 4.870 4.155 5.070 4.875 ;
      RECT 5.820 4.570 6.020 5.290 ;
      RECT 7.030 4.155 7.230 4.875 ;
      RECT 7.980 4.570 8.180 5.290 ;
      LAYER Metal4 ;
      RECT 0.550 3.155 0.750 4.445 ;
      RECT 1.500 3.655 1.700 4.860 ;
      RECT 2.710 3.155 2.910 4.445 ;
      RECT 3.660 3.655 3.860 4.860 ;
      RECT 4.870 3.155 5.070 4.445 ;
      RECT 5.820 3.655 6.020 4.860 ;
      RECT 7.030 3.155 7.230 4.445 ;
      RECT 7.980 3.655 8.180 4.860 ;
  END
END inv_out

END LIBRARY
