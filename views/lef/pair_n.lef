VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair_n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN pair_n 0 0 ;
  SIZE 16.560 BY 4.695 ;
  SYMMETRY X Y ;
  PIN ga
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.405 2.450 14.835 2.650 ;
    END
  END ga
  PIN gb
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 2.425 3.950 12.815 4.150 ;
    END
  END gb
  PIN da
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.725 3.450 16.155 3.650 ;
    END
  END da
  PIN db
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 3.745 4.450 14.135 4.650 ;
    END
  END db
  PIN s
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.845 2.950 15.275 3.150 ;
    END
  END s
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
      RECT 0.000 0.030 16.560 0.430 ;
    END
  END vss
  OBS
      LAYER Metal1 ;
      RECT 0.400 1.900 0.700 2.200 ;
      RECT 0.885 1.490 1.095 1.920 ;
      RECT 0.910 0.780 1.070 1.490 ;
      RECT 1.765 1.490 1.975 1.920 ;
      RECT 1.790 0.780 1.950 1.490 ;
      RECT 2.420 1.900 2.720 2.200 ;
      RECT 2.905 1.490 3.115 1.920 ;
      RECT 2.930 0.780 3.090 1.490 ;
      RECT 3.785 1.490 3.995 1.920 ;
      RECT 3.810 0.780 3.970 1.490 ;
      RECT 4.440 1.900 4.740 2.200 ;
      RECT 4.925 1.490 5.135 1.920 ;
      RECT 4.950 0.780 5.110 1.490 ;
      RECT 5.805 1.490 6.015 1.920 ;
      RECT 5.830 0.780 5.990 1.490 ;
      RECT 6.460 1.900 6.760 2.200 ;
      RECT 6.945 1.490 7.155 1.920 ;
      RECT 6.970 0.780 7.130 1.490 ;
      RECT 7.825 1.490 8.035 1.920 ;
      RECT 7.850 0.780 8.010 1.490 ;
      RECT 8.480 1.900 8.780 2.200 ;
      RECT 8.965 1.490 9.175 1.920 ;
      RECT 8.990 0.780 9.150 1.490 ;
      RECT 9.845 1.490 10.055 1.920 ;
      RECT 9.870 0.780 10.030 1.490 ;
      RECT 10.500 1.900 10.800 2.200 ;
      RECT 10.985 1.490 11.195 1.920 ;
      RECT 11.010 0.780 11.170 1.490 ;
      RECT 11.865 1.490 12.075 1.920 ;
      RECT 11.890 0.780 12.050 1.490 ;
      RECT 12.520 1.900 12.820 2.200 ;
      RECT 13.005 1.490 13.215 1.920 ;
      RECT 13.030 0.780 13.190 1.490 ;
      RECT 13.885 1.490 14.095 1.920 ;
      RECT 13.910 0.780 14.070 1.490 ;
      RECT 14.540 1.900 14.840 2.200 ;
      RECT 15.025 1.490 15.235 1.920 ;
      RECT 15.050 0.780 15.210 1.490 ;
      RECT 15.905 1.490 16.115 1.920 ;
      RECT 15.930 0.780 16.090 1.490 ;
      LAYER Metal2 ;
      RECT 0.450 1.905 0.650 2.695 ;
      RECT 0.890 1.490 1.090 3.195 ;
      RECT 1.770 1.490 1.970 3.695 ;
      RECT 2.470 1.905 2.670 4.195 ;
      RECT 2.910 1.490 3.110 3.195 ;
      RECT 3.790 1.490 3.990 4.695 ;
      RECT 4.490 1.905 4.690 4.195 ;
      RECT 4.930 1.490 5.130 3.195 ;
      RECT 5.810 1.490 6.010 4.695 ;
      RECT 6.510 1.905 6.710 2.695 ;
      RECT 6.950 1.490 7.150 3.195 ;
      RECT 7.830 1.490 8.030 3.695 ;
      RECT 8.530 1.905 8.730 2.695 ;
      RECT 8.970 1.490 9.170 3.195 ;
      RECT 9.850 1.490 10.050 3.695 ;
      RECT 10.550 1.905 10.750 4.195 ;
      RECT 10.990 1.490 11.190 3.195 ;
      RECT 11.870 1.490 12.070 4.695 ;
      RECT 12.570 1.905 12.770 4.195 ;
      RECT 13.010 1.490 13.210 3.195 ;
      RECT 13.890 1.490 14.090 4.695 ;
      RECT 14.590 1.905 14.790 2.695 ;
      RECT 15.030 1.490 15.230 3.195 ;
      RECT 15.910 1.490 16.110 3.695 ;
  END
END pair_n

END LIBRARY
