# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.440 6.385 1.600 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.440 7.345 1.600 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.677200 ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.160 2.625 3.420 3.145 ;
        RECT 4.180 2.625 4.440 3.145 ;
        RECT 6.095 2.625 6.385 2.650 ;
        RECT 3.160 2.465 6.435 2.625 ;
        RECT 3.270 1.440 3.530 2.465 ;
        RECT 6.095 2.440 6.385 2.465 ;
        RECT 7.055 2.235 7.345 2.260 ;
        RECT 7.055 2.075 8.190 2.235 ;
        RECT 7.055 2.050 7.345 2.075 ;
        RECT 7.930 1.230 8.190 2.075 ;
        RECT 7.930 1.070 8.700 1.230 ;
        RECT 7.930 0.830 8.190 1.070 ;
      LAYER Metal2 ;
        RECT 6.140 2.190 6.340 2.690 ;
        RECT 7.100 2.190 7.300 2.300 ;
        RECT 6.140 1.990 7.300 2.190 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.677200 ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
      LAYER Metal1 ;
        RECT 8.520 2.625 8.780 3.145 ;
        RECT 9.540 2.625 9.800 3.145 ;
        RECT 6.625 2.465 9.800 2.625 ;
        RECT 5.615 2.235 5.905 2.260 ;
        RECT 6.640 2.235 6.800 2.465 ;
        RECT 4.770 2.075 6.800 2.235 ;
        RECT 4.770 1.230 5.030 2.075 ;
        RECT 5.615 2.050 5.905 2.075 ;
        RECT 9.430 1.440 9.690 2.465 ;
        RECT 4.260 1.070 5.030 1.230 ;
        RECT 4.770 0.830 5.030 1.070 ;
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
        RECT 0.000 3.560 12.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.220 0.570 1.230 ;
        RECT 2.280 0.220 2.540 1.230 ;
        RECT 3.160 0.220 3.420 1.230 ;
        RECT 9.540 0.220 9.800 1.230 ;
        RECT 10.420 0.220 10.680 1.230 ;
        RECT 12.390 0.220 12.650 1.230 ;
        RECT 0.000 -0.220 12.960 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.546000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.670 3.095 3.930 3.340 ;
        RECT 9.030 3.095 9.290 3.340 ;
        RECT 3.655 2.885 3.945 3.095 ;
        RECT 9.015 2.885 9.305 3.095 ;
        RECT 3.670 2.835 3.930 2.885 ;
        RECT 9.030 2.835 9.290 2.885 ;
        RECT 1.480 1.625 1.740 1.790 ;
        RECT 11.220 1.625 11.480 1.790 ;
        RECT 1.465 1.415 1.755 1.625 ;
        RECT 11.205 1.415 11.495 1.625 ;
        RECT 3.695 1.230 3.905 1.295 ;
        RECT 9.055 1.230 9.265 1.295 ;
        RECT 3.670 0.880 3.930 1.230 ;
        RECT 9.030 0.880 9.290 1.230 ;
      LAYER Metal2 ;
        RECT 1.510 1.240 1.710 1.965 ;
        RECT 3.700 1.005 3.900 3.135 ;
        RECT 9.060 1.005 9.260 3.135 ;
        RECT 11.250 1.240 11.450 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 12.960 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 12.960 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.650 1.440 1.110 1.640 ;
        RECT 11.850 1.440 12.310 1.640 ;
        RECT 0.735 1.415 1.025 1.440 ;
        RECT 11.935 1.415 12.225 1.440 ;
      LAYER Metal2 ;
        RECT 0.780 0.695 0.980 1.665 ;
        RECT 11.980 0.695 12.180 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 12.960 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.190 0.880 1.450 1.230 ;
        RECT 1.770 0.650 2.030 1.230 ;
        RECT 5.330 1.070 6.100 1.230 ;
        RECT 5.330 0.830 5.590 1.070 ;
        RECT 1.755 0.440 2.045 0.650 ;
        RECT 5.615 0.625 5.905 0.650 ;
        RECT 6.350 0.625 6.610 1.230 ;
        RECT 6.860 1.070 7.630 1.230 ;
        RECT 7.370 0.830 7.630 1.070 ;
        RECT 10.930 0.650 11.190 1.230 ;
        RECT 11.510 0.880 11.770 1.230 ;
        RECT 7.055 0.625 7.345 0.650 ;
        RECT 5.615 0.465 7.345 0.625 ;
        RECT 5.615 0.440 5.905 0.465 ;
        RECT 7.055 0.440 7.345 0.465 ;
        RECT 10.915 0.440 11.205 0.650 ;
      LAYER Metal2 ;
        RECT 1.800 0.645 2.000 0.690 ;
        RECT 5.660 0.645 5.860 0.690 ;
        RECT 1.800 0.445 5.860 0.645 ;
        RECT 1.800 0.400 2.000 0.445 ;
        RECT 5.660 0.400 5.860 0.445 ;
        RECT 7.100 0.645 7.300 0.690 ;
        RECT 10.960 0.645 11.160 0.690 ;
        RECT 7.100 0.445 11.160 0.645 ;
        RECT 7.100 0.400 7.300 0.445 ;
        RECT 10.960 0.400 11.160 0.445 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 12.960 2.200 ;
        RECT 0.000 1.160 12.960 1.360 ;
  END
END zu_nbuf
END LIBRARY

