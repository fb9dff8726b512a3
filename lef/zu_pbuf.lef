# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.960 4.465 2.120 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.960 5.425 2.120 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.744000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 1.095 2.220 2.120 ;
        RECT 5.135 1.485 5.425 1.510 ;
        RECT 5.960 1.485 6.220 2.790 ;
        RECT 5.135 1.325 6.220 1.485 ;
        RECT 5.135 1.300 5.425 1.325 ;
        RECT 4.175 1.095 4.465 1.120 ;
        RECT 0.700 0.935 4.540 1.095 ;
        RECT 0.700 0.565 0.960 0.935 ;
        RECT 4.175 0.910 4.465 0.935 ;
      LAYER Metal2 ;
        RECT 4.220 1.370 5.380 1.570 ;
        RECT 4.220 0.870 4.420 1.370 ;
        RECT 5.180 1.260 5.380 1.370 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.744000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.900 1.485 3.160 2.790 ;
        RECT 2.900 1.325 4.880 1.485 ;
        RECT 4.720 1.095 4.880 1.325 ;
        RECT 6.900 1.095 7.160 2.120 ;
        RECT 4.720 0.935 8.420 1.095 ;
        RECT 8.160 0.565 8.420 0.935 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 0.250 2.330 0.510 3.560 ;
        RECT 8.610 2.330 8.870 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 0.220 2.050 0.725 ;
        RECT 2.670 0.220 2.930 0.725 ;
        RECT 3.550 0.220 3.810 0.725 ;
        RECT 4.430 0.220 4.690 0.725 ;
        RECT 5.310 0.220 5.570 0.725 ;
        RECT 6.190 0.220 6.450 0.725 ;
        RECT 7.070 0.220 7.330 0.725 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.144000 ;
    ANTENNADIFFAREA 0.612000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.260 2.330 2.520 2.790 ;
        RECT 6.600 2.330 6.860 2.790 ;
        RECT 1.425 1.935 1.715 2.145 ;
        RECT 7.405 1.935 7.695 2.145 ;
        RECT 1.440 1.770 1.700 1.935 ;
        RECT 7.420 1.770 7.680 1.935 ;
        RECT 1.260 0.440 1.560 0.750 ;
        RECT 7.560 0.440 7.860 0.750 ;
      LAYER Metal2 ;
        RECT 1.470 1.825 1.670 2.185 ;
        RECT 1.310 1.535 1.670 1.825 ;
        RECT 2.290 1.535 2.490 2.705 ;
        RECT 6.630 1.535 6.830 2.705 ;
        RECT 7.450 1.825 7.650 2.185 ;
        RECT 7.450 1.535 7.810 1.825 ;
        RECT 1.310 0.500 1.510 1.535 ;
        RECT 7.610 0.500 7.810 1.535 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 9.120 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.675 2.120 0.965 2.145 ;
        RECT 8.155 2.120 8.445 2.145 ;
        RECT 0.590 1.920 1.050 2.120 ;
        RECT 8.070 1.920 8.530 2.120 ;
      LAYER Metal2 ;
        RECT 0.720 1.895 0.920 3.085 ;
        RECT 8.200 1.895 8.400 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 9.120 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 9.120 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.735 2.970 2.025 3.180 ;
        RECT 3.695 3.155 3.985 3.180 ;
        RECT 5.135 3.155 5.425 3.180 ;
        RECT 3.695 2.995 5.425 3.155 ;
        RECT 3.695 2.970 3.985 2.995 ;
        RECT 1.130 2.330 1.390 2.680 ;
        RECT 1.750 2.330 2.010 2.970 ;
        RECT 3.410 2.530 3.670 2.790 ;
        RECT 3.410 2.330 4.180 2.530 ;
        RECT 4.430 2.330 4.690 2.995 ;
        RECT 5.135 2.970 5.425 2.995 ;
        RECT 7.095 2.970 7.385 3.180 ;
        RECT 5.450 2.530 5.710 2.790 ;
        RECT 4.940 2.330 5.710 2.530 ;
        RECT 7.110 2.330 7.370 2.970 ;
        RECT 7.730 2.330 7.990 2.680 ;
      LAYER Metal2 ;
        RECT 1.780 3.175 1.980 3.220 ;
        RECT 3.740 3.175 3.940 3.220 ;
        RECT 1.780 2.975 3.940 3.175 ;
        RECT 1.780 2.930 1.980 2.975 ;
        RECT 3.740 2.930 3.940 2.975 ;
        RECT 5.180 3.175 5.380 3.220 ;
        RECT 7.140 3.175 7.340 3.220 ;
        RECT 5.180 2.975 7.340 3.175 ;
        RECT 5.180 2.930 5.380 2.975 ;
        RECT 7.140 2.930 7.340 2.975 ;
  END
END zu_pbuf
END LIBRARY

