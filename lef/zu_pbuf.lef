# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.960 6.115 2.120 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 6.365 1.960 7.345 2.120 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.627800 ;
    ANTENNADIFFAREA 0.462400 ;
    PORT
      LAYER Metal1 ;
        RECT 7.640 2.490 7.900 2.950 ;
        RECT 7.640 2.330 8.410 2.490 ;
        RECT 3.160 1.095 3.420 2.120 ;
        RECT 7.055 1.485 7.345 1.510 ;
        RECT 7.640 1.485 7.900 2.330 ;
        RECT 7.055 1.325 7.900 1.485 ;
        RECT 7.055 1.300 7.345 1.325 ;
        RECT 5.615 1.095 5.905 1.120 ;
        RECT 3.160 0.935 5.905 1.095 ;
        RECT 4.240 0.565 4.500 0.935 ;
        RECT 5.615 0.910 5.905 0.935 ;
      LAYER Metal2 ;
        RECT 5.660 1.370 7.300 1.570 ;
        RECT 5.660 0.870 5.860 1.370 ;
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
        RECT 4.580 2.490 4.840 2.950 ;
        RECT 4.070 2.330 4.840 2.490 ;
        RECT 4.580 1.485 4.840 2.330 ;
        RECT 5.135 1.485 5.425 1.510 ;
        RECT 4.580 1.325 6.800 1.485 ;
        RECT 5.135 1.300 5.425 1.325 ;
        RECT 6.640 1.095 6.800 1.325 ;
        RECT 9.060 1.095 9.320 2.120 ;
        RECT 6.575 0.935 9.320 1.095 ;
        RECT 7.980 0.565 8.240 0.935 ;
      LAYER Metal2 ;
        RECT 4.880 1.260 5.380 1.550 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 0.160 2.330 0.420 3.560 ;
        RECT 2.170 2.330 2.430 3.560 ;
        RECT 3.050 2.330 3.310 3.560 ;
        RECT 9.170 2.330 9.430 3.560 ;
        RECT 10.050 2.330 10.310 3.560 ;
        RECT 12.060 2.330 12.320 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.144000 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 2.330 3.820 2.680 ;
        RECT 8.660 2.330 8.920 2.680 ;
        RECT 3.585 2.265 3.795 2.330 ;
        RECT 8.685 2.265 8.895 2.330 ;
        RECT 1.335 1.935 1.625 2.145 ;
        RECT 10.855 1.935 11.145 2.145 ;
        RECT 1.350 1.770 1.610 1.935 ;
        RECT 10.870 1.770 11.130 1.935 ;
        RECT 3.540 0.440 3.840 0.750 ;
        RECT 8.640 0.440 8.940 0.750 ;
      LAYER Metal2 ;
        RECT 1.380 1.495 1.580 2.220 ;
        RECT 3.590 0.500 3.790 2.555 ;
        RECT 8.690 0.500 8.890 2.555 ;
        RECT 10.900 1.495 11.100 2.220 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 12.480 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 2.120 0.875 2.145 ;
        RECT 11.605 2.120 11.895 2.145 ;
        RECT 0.500 1.920 0.960 2.120 ;
        RECT 11.520 1.920 11.980 2.120 ;
      LAYER Metal2 ;
        RECT 0.630 1.895 0.830 3.085 ;
        RECT 11.650 1.895 11.850 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 12.480 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 12.480 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.645 3.130 1.935 3.340 ;
        RECT 5.135 3.315 5.425 3.340 ;
        RECT 7.055 3.315 7.345 3.340 ;
        RECT 5.135 3.155 7.345 3.315 ;
        RECT 5.135 3.130 5.425 3.155 ;
        RECT 1.040 2.330 1.300 2.680 ;
        RECT 1.660 2.330 1.920 3.130 ;
        RECT 5.090 2.530 5.350 2.950 ;
        RECT 5.090 2.330 5.860 2.530 ;
        RECT 6.110 2.330 6.370 3.155 ;
        RECT 7.055 3.130 7.345 3.155 ;
        RECT 10.545 3.130 10.835 3.340 ;
        RECT 7.130 2.530 7.390 2.950 ;
        RECT 6.620 2.330 7.390 2.530 ;
        RECT 10.560 2.330 10.820 3.130 ;
        RECT 11.180 2.330 11.440 2.680 ;
      LAYER Metal2 ;
        RECT 1.690 3.335 1.890 3.380 ;
        RECT 5.180 3.335 5.380 3.380 ;
        RECT 1.690 3.135 5.380 3.335 ;
        RECT 1.690 3.090 1.890 3.135 ;
        RECT 5.180 3.090 5.380 3.135 ;
        RECT 7.100 3.335 7.300 3.380 ;
        RECT 10.590 3.335 10.790 3.380 ;
        RECT 7.100 3.135 10.790 3.335 ;
        RECT 7.100 3.090 7.300 3.135 ;
        RECT 10.590 3.090 10.790 3.135 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 12.480 2.200 ;
        RECT 0.000 1.160 12.480 1.360 ;
  END
END zu_pbuf
END LIBRARY

