VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO starved_stage
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN starved_stage 0 0 ;
  SIZE 4.410 BY 7.960 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.250 3.450 1.050 3.650 ;
    END
  END a
  PIN sp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.945 3.950 2.255 4.150 ;
    END
  END sp
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 3.450 2.955 3.650 ;
    END
  END s
  PIN yb
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.360 3.450 4.160 3.650 ;
    END
  END yb
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 7.320 4.310 7.720 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 0.030 4.310 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.500 2.900 0.800 3.200 ;
      RECT 0.500 4.400 0.800 4.700 ;
      RECT 0.985 2.490 1.195 2.920 ;
      RECT 0.985 4.680 1.195 5.110 ;
      RECT 1.010 0.430 1.170 2.490 ;
      RECT 1.010 5.110 1.170 6.820 ;
      RECT 1.495 2.490 1.705 2.920 ;
      RECT 1.495 4.680 1.705 5.110 ;
      RECT 1.520 0.780 1.680 2.490 ;
      RECT 1.520 5.110 1.680 6.820 ;
      RECT 2.005 4.680 2.215 5.110 ;
      RECT 2.030 5.110 2.190 6.820 ;
      RECT 2.660 2.900 2.960 3.200 ;
      RECT 2.660 4.400 2.960 4.700 ;
      RECT 3.145 2.490 3.355 2.920 ;
      RECT 3.145 4.680 3.355 5.110 ;
      RECT 3.170 0.430 3.330 2.490 ;
      RECT 3.170 5.110 3.330 7.320 ;
      RECT 3.655 2.490 3.865 2.920 ;
      RECT 3.655 4.680 3.865 5.110 ;
      RECT 3.680 0.780 3.840 2.490 ;
      RECT 3.680 5.110 3.840 6.820 ;
      LAYER Metal2 ;
      RECT 0.550 2.905 0.750 3.695 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 0.990 4.820 1.190 5.540 ;
      RECT 1.500 2.490 1.700 3.695 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.010 4.820 2.210 5.540 ;
      RECT 2.710 2.905 2.910 3.695 ;
      RECT 2.710 4.405 2.910 5.125 ;
      RECT 3.660 2.490 3.860 3.695 ;
      RECT 3.660 4.820 3.860 5.540 ;
      LAYER Metal3 ;
      RECT 0.550 4.405 0.750 5.125 ;
      RECT 0.990 4.820 1.190 5.540 ;
      RECT 1.500 4.820 1.700 5.540 ;
      RECT 2.010 4.820 2.210 5.540 ;
      RECT 2.710 4.405 2.910 5.125 ;
      RECT 3.660 4.820 3.860 5.540 ;
      LAYER Metal4 ;
      RECT 0.550 3.405 0.750 4.695 ;
      RECT 0.990 3.905 1.190 5.110 ;
      RECT 1.500 3.405 1.700 5.110 ;
      RECT 2.010 3.905 2.210 5.110 ;
      RECT 2.710 3.405 2.910 4.695 ;
      RECT 3.660 3.405 3.860 5.110 ;
  END
END starved_stage

END LIBRARY
