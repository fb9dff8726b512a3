# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.440 6.595 1.600 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.845 1.440 7.825 1.600 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.677200 ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.400 2.625 3.660 3.145 ;
        RECT 4.420 2.625 4.680 3.145 ;
        RECT 6.095 2.625 6.385 2.650 ;
        RECT 3.400 2.465 6.385 2.625 ;
        RECT 3.510 1.440 3.770 2.465 ;
        RECT 6.095 2.440 6.385 2.465 ;
        RECT 7.535 2.235 7.825 2.260 ;
        RECT 7.535 2.075 8.430 2.235 ;
        RECT 7.535 2.050 7.825 2.075 ;
        RECT 8.170 1.230 8.430 2.075 ;
        RECT 8.170 1.070 8.940 1.230 ;
        RECT 8.170 0.830 8.430 1.070 ;
      LAYER Metal2 ;
        RECT 6.140 2.190 6.340 2.690 ;
        RECT 7.580 2.190 7.780 2.300 ;
        RECT 6.140 1.990 7.780 2.190 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.677200 ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
      LAYER Metal1 ;
        RECT 8.760 2.625 9.020 3.145 ;
        RECT 9.780 2.625 10.040 3.145 ;
        RECT 7.055 2.465 10.040 2.625 ;
        RECT 5.615 2.235 5.905 2.260 ;
        RECT 7.120 2.235 7.280 2.465 ;
        RECT 5.010 2.075 7.280 2.235 ;
        RECT 5.010 1.230 5.270 2.075 ;
        RECT 5.615 2.050 5.905 2.075 ;
        RECT 9.670 1.440 9.930 2.465 ;
        RECT 4.500 1.070 5.270 1.230 ;
        RECT 5.010 0.830 5.270 1.070 ;
      LAYER Metal2 ;
        RECT 5.360 2.010 5.860 2.300 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 13.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.550 0.220 0.810 1.230 ;
        RECT 2.520 0.220 2.780 1.230 ;
        RECT 3.400 0.220 3.660 1.230 ;
        RECT 9.780 0.220 10.040 1.230 ;
        RECT 10.660 0.220 10.920 1.230 ;
        RECT 12.630 0.220 12.890 1.230 ;
        RECT 0.000 -0.220 13.440 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.546000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.910 3.095 4.170 3.340 ;
        RECT 9.270 3.095 9.530 3.340 ;
        RECT 3.895 2.885 4.185 3.095 ;
        RECT 9.255 2.885 9.545 3.095 ;
        RECT 3.910 2.835 4.170 2.885 ;
        RECT 9.270 2.835 9.530 2.885 ;
        RECT 1.720 1.625 1.980 1.790 ;
        RECT 11.460 1.625 11.720 1.790 ;
        RECT 1.705 1.415 1.995 1.625 ;
        RECT 11.445 1.415 11.735 1.625 ;
        RECT 3.935 1.230 4.145 1.295 ;
        RECT 9.295 1.230 9.505 1.295 ;
        RECT 3.910 0.880 4.170 1.230 ;
        RECT 9.270 0.880 9.530 1.230 ;
      LAYER Metal2 ;
        RECT 1.750 1.240 1.950 1.965 ;
        RECT 3.940 1.005 4.140 3.135 ;
        RECT 9.300 1.005 9.500 3.135 ;
        RECT 11.490 1.240 11.690 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 13.440 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 13.440 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 1.440 1.350 1.640 ;
        RECT 12.090 1.440 12.550 1.640 ;
        RECT 0.975 1.415 1.265 1.440 ;
        RECT 12.175 1.415 12.465 1.440 ;
      LAYER Metal2 ;
        RECT 1.020 0.695 1.220 1.665 ;
        RECT 12.220 0.695 12.420 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 13.440 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.430 0.880 1.690 1.230 ;
        RECT 2.010 0.650 2.270 1.230 ;
        RECT 5.570 1.070 6.340 1.230 ;
        RECT 5.570 0.830 5.830 1.070 ;
        RECT 1.995 0.440 2.285 0.650 ;
        RECT 5.615 0.625 5.905 0.650 ;
        RECT 6.590 0.625 6.850 1.230 ;
        RECT 7.100 1.070 7.870 1.230 ;
        RECT 7.610 0.830 7.870 1.070 ;
        RECT 11.170 0.650 11.430 1.230 ;
        RECT 11.750 0.880 12.010 1.230 ;
        RECT 7.535 0.625 7.825 0.650 ;
        RECT 5.615 0.465 7.825 0.625 ;
        RECT 5.615 0.440 5.905 0.465 ;
        RECT 7.535 0.440 7.825 0.465 ;
        RECT 11.155 0.440 11.445 0.650 ;
      LAYER Metal2 ;
        RECT 2.040 0.645 2.240 0.690 ;
        RECT 5.660 0.645 5.860 0.690 ;
        RECT 2.040 0.445 5.860 0.645 ;
        RECT 2.040 0.400 2.240 0.445 ;
        RECT 5.660 0.400 5.860 0.445 ;
        RECT 7.580 0.645 7.780 0.690 ;
        RECT 11.200 0.645 11.400 0.690 ;
        RECT 7.580 0.445 11.400 0.645 ;
        RECT 7.580 0.400 7.780 0.445 ;
        RECT 11.200 0.400 11.400 0.445 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 13.440 2.200 ;
        RECT 0.000 1.160 13.440 1.360 ;
  END
END zu_nbuf
END LIBRARY

