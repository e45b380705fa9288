VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO xpair_p
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN xpair_p 0 0 ;
  SIZE 7.200 BY 4.555 ;
  SYMMETRY X Y ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 1.455 0.545 5.745 0.745 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
      RECT 0.505 0.045 6.695 0.245 ;
    END
  END b
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
      RECT 0.100 3.915 7.100 4.315 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
      RECT 0.500 0.995 0.800 1.295 ;
      RECT 0.985 1.275 1.195 1.705 ;
      RECT 1.010 1.705 1.170 3.915 ;
      RECT 1.495 1.275 1.705 1.705 ;
      RECT 1.520 1.705 1.680 3.415 ;
      RECT 2.150 0.995 2.450 1.295 ;
      RECT 2.635 1.275 2.845 1.705 ;
      RECT 2.660 1.705 2.820 3.915 ;
      RECT 3.145 1.275 3.355 1.705 ;
      RECT 3.170 1.705 3.330 3.415 ;
      RECT 3.800 0.995 4.100 1.295 ;
      RECT 4.285 1.275 4.495 1.705 ;
      RECT 4.310 1.705 4.470 3.915 ;
      RECT 4.795 1.275 5.005 1.705 ;
      RECT 4.820 1.705 4.980 3.415 ;
      RECT 5.450 0.995 5.750 1.295 ;
      RECT 5.935 1.275 6.145 1.705 ;
      RECT 5.960 1.705 6.120 3.915 ;
      RECT 6.445 1.275 6.655 1.705 ;
      RECT 6.470 1.705 6.630 3.415 ;
      LAYER Metal2 ;
      RECT 0.550 1.000 0.750 1.720 ;
      RECT 1.500 1.415 1.700 2.135 ;
      RECT 2.200 1.000 2.400 1.720 ;
      RECT 3.150 1.415 3.350 2.135 ;
      RECT 3.850 1.000 4.050 1.720 ;
      RECT 4.800 1.415 5.000 2.135 ;
      RECT 5.500 1.000 5.700 1.720 ;
      RECT 6.450 1.415 6.650 2.135 ;
      LAYER Metal3 ;
      RECT 0.550 1.000 0.750 1.720 ;
      RECT 1.500 1.415 1.700 2.135 ;
      RECT 2.200 1.000 2.400 1.720 ;
      RECT 3.150 1.415 3.350 2.135 ;
      RECT 3.850 1.000 4.050 1.720 ;
      RECT 4.800 1.415 5.000 2.135 ;
      RECT 5.500 1.000 5.700 1.720 ;
      RECT 6.450 1.415 6.650 2.135 ;
      LAYER Metal4 ;
      RECT 0.550 0.000 0.750 1.290 ;
      RECT 1.500 0.500 1.700 1.705 ;
      RECT 2.200 0.500 2.400 1.290 ;
      RECT 3.150 0.000 3.350 1.705 ;
      RECT 3.850 0.000 4.050 1.290 ;
      RECT 4.800 0.500 5.000 1.705 ;
      RECT 5.500 0.500 5.700 1.290 ;
      RECT 6.450 0.000 6.650 1.705 ;
  END
END xpair_p

END LIBRARY
