# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.960 6.385 2.120 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.960 7.345 2.120 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.627800 ;
    ANTENNADIFFAREA 0.462400 ;
    PORT
      LAYER Metal1 ;
        RECT 7.880 2.490 8.140 2.950 ;
        RECT 7.880 2.330 8.650 2.490 ;
        RECT 3.400 1.095 3.660 2.120 ;
        RECT 7.055 1.485 7.345 1.510 ;
        RECT 7.880 1.485 8.140 2.330 ;
        RECT 7.055 1.325 8.140 1.485 ;
        RECT 7.055 1.300 7.345 1.325 ;
        RECT 6.095 1.095 6.385 1.120 ;
        RECT 3.400 0.935 6.435 1.095 ;
        RECT 4.480 0.565 4.740 0.935 ;
        RECT 6.095 0.910 6.385 0.935 ;
      LAYER Metal2 ;
        RECT 6.140 1.370 7.300 1.570 ;
        RECT 6.140 0.870 6.340 1.370 ;
        RECT 7.100 1.260 7.300 1.370 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.627800 ;
    ANTENNADIFFAREA 0.462400 ;
    PORT
      LAYER Metal1 ;
        RECT 4.820 2.490 5.080 2.950 ;
        RECT 4.310 2.330 5.080 2.490 ;
        RECT 4.820 1.485 5.080 2.330 ;
        RECT 5.615 1.485 5.905 1.510 ;
        RECT 4.820 1.325 6.800 1.485 ;
        RECT 5.615 1.300 5.905 1.325 ;
        RECT 6.640 1.095 6.800 1.325 ;
        RECT 9.300 1.095 9.560 2.120 ;
        RECT 6.625 0.935 9.560 1.095 ;
        RECT 8.220 0.565 8.480 0.935 ;
      LAYER Metal2 ;
        RECT 5.360 1.260 5.860 1.550 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
        RECT 0.400 2.330 0.660 3.560 ;
        RECT 2.410 2.330 2.670 3.560 ;
        RECT 3.290 2.330 3.550 3.560 ;
        RECT 9.410 2.330 9.670 3.560 ;
        RECT 10.290 2.330 10.550 3.560 ;
        RECT 12.300 2.330 12.560 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.960 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.144000 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.800 2.330 4.060 2.680 ;
        RECT 8.900 2.330 9.160 2.680 ;
        RECT 3.825 2.265 4.035 2.330 ;
        RECT 8.925 2.265 9.135 2.330 ;
        RECT 1.575 1.935 1.865 2.145 ;
        RECT 11.095 1.935 11.385 2.145 ;
        RECT 1.590 1.770 1.850 1.935 ;
        RECT 11.110 1.770 11.370 1.935 ;
        RECT 3.780 0.440 4.080 0.750 ;
        RECT 8.880 0.440 9.180 0.750 ;
      LAYER Metal2 ;
        RECT 1.620 1.495 1.820 2.220 ;
        RECT 3.830 0.500 4.030 2.555 ;
        RECT 8.930 0.500 9.130 2.555 ;
        RECT 11.140 1.495 11.340 2.220 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 12.960 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.825 2.120 1.115 2.145 ;
        RECT 11.845 2.120 12.135 2.145 ;
        RECT 0.740 1.920 1.200 2.120 ;
        RECT 11.760 1.920 12.220 2.120 ;
      LAYER Metal2 ;
        RECT 0.870 1.895 1.070 3.085 ;
        RECT 11.890 1.895 12.090 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 12.960 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 12.960 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.885 3.130 2.175 3.340 ;
        RECT 5.615 3.315 5.905 3.340 ;
        RECT 7.055 3.315 7.345 3.340 ;
        RECT 5.615 3.155 7.345 3.315 ;
        RECT 5.615 3.130 5.905 3.155 ;
        RECT 1.280 2.330 1.540 2.680 ;
        RECT 1.900 2.330 2.160 3.130 ;
        RECT 5.330 2.530 5.590 2.950 ;
        RECT 5.330 2.330 6.100 2.530 ;
        RECT 6.350 2.330 6.610 3.155 ;
        RECT 7.055 3.130 7.345 3.155 ;
        RECT 10.785 3.130 11.075 3.340 ;
        RECT 7.370 2.530 7.630 2.950 ;
        RECT 6.860 2.330 7.630 2.530 ;
        RECT 10.800 2.330 11.060 3.130 ;
        RECT 11.420 2.330 11.680 2.680 ;
      LAYER Metal2 ;
        RECT 1.930 3.335 2.130 3.380 ;
        RECT 5.660 3.335 5.860 3.380 ;
        RECT 1.930 3.135 5.860 3.335 ;
        RECT 1.930 3.090 2.130 3.135 ;
        RECT 5.660 3.090 5.860 3.135 ;
        RECT 7.100 3.335 7.300 3.380 ;
        RECT 10.830 3.335 11.030 3.380 ;
        RECT 7.100 3.135 11.030 3.335 ;
        RECT 7.100 3.090 7.300 3.135 ;
        RECT 10.830 3.090 11.030 3.135 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 12.960 2.200 ;
        RECT 0.000 1.160 12.960 1.360 ;
  END
END zu_pbuf
END LIBRARY

