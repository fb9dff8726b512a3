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
        RECT 3.695 1.840 4.465 2.000 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 1.840 5.425 2.000 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.744000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.960 1.090 2.220 2.000 ;
        RECT 5.135 1.635 5.425 1.660 ;
        RECT 5.960 1.635 6.220 2.670 ;
        RECT 5.135 1.475 6.220 1.635 ;
        RECT 5.135 1.450 5.425 1.475 ;
        RECT 4.175 1.090 4.465 1.115 ;
        RECT 0.700 0.930 4.540 1.090 ;
        RECT 0.700 0.560 0.960 0.930 ;
        RECT 4.175 0.905 4.465 0.930 ;
      LAYER Metal2 ;
        RECT 5.180 1.565 5.380 1.700 ;
        RECT 4.220 1.365 5.380 1.565 ;
        RECT 4.220 0.865 4.420 1.365 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.744000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.900 1.635 3.160 2.670 ;
        RECT 2.900 1.475 4.880 1.635 ;
        RECT 4.720 1.090 4.880 1.475 ;
        RECT 6.900 1.090 7.160 2.000 ;
        RECT 4.720 0.930 8.420 1.090 ;
        RECT 8.160 0.560 8.420 0.930 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.120 4.000 ;
        RECT 0.250 2.210 0.510 3.560 ;
        RECT 8.610 2.210 8.870 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 0.220 2.050 0.720 ;
        RECT 2.670 0.220 2.930 0.720 ;
        RECT 3.550 0.220 3.810 0.720 ;
        RECT 4.430 0.220 4.690 0.720 ;
        RECT 5.310 0.220 5.570 0.720 ;
        RECT 6.190 0.220 6.450 0.720 ;
        RECT 7.070 0.220 7.330 0.720 ;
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
        RECT 2.260 2.210 2.520 2.670 ;
        RECT 6.600 2.210 6.860 2.670 ;
        RECT 1.425 1.815 1.715 2.025 ;
        RECT 7.405 1.815 7.695 2.025 ;
        RECT 1.440 1.650 1.700 1.815 ;
        RECT 7.420 1.650 7.680 1.815 ;
        RECT 1.260 0.440 1.560 0.745 ;
        RECT 7.560 0.440 7.860 0.745 ;
      LAYER Metal2 ;
        RECT 1.470 1.825 1.670 2.065 ;
        RECT 2.290 1.825 2.490 2.585 ;
        RECT 1.310 1.535 2.490 1.825 ;
        RECT 6.630 1.825 6.830 2.585 ;
        RECT 7.450 1.825 7.650 2.065 ;
        RECT 6.630 1.535 7.810 1.825 ;
        RECT 1.310 0.495 1.510 1.535 ;
        RECT 7.610 0.495 7.810 1.535 ;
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
        RECT 0.675 2.000 0.965 2.025 ;
        RECT 8.155 2.000 8.445 2.025 ;
        RECT 0.590 1.800 1.050 2.000 ;
        RECT 8.070 1.800 8.530 2.000 ;
      LAYER Metal2 ;
        RECT 0.720 1.775 0.920 3.085 ;
        RECT 8.200 1.775 8.400 3.085 ;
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
        RECT 1.735 2.850 2.025 3.060 ;
        RECT 3.695 3.035 3.985 3.060 ;
        RECT 5.135 3.035 5.425 3.060 ;
        RECT 3.695 2.875 5.425 3.035 ;
        RECT 3.695 2.850 3.985 2.875 ;
        RECT 1.130 2.210 1.390 2.560 ;
        RECT 1.750 2.210 2.010 2.850 ;
        RECT 3.410 2.410 3.670 2.670 ;
        RECT 3.410 2.210 4.180 2.410 ;
        RECT 4.430 2.210 4.690 2.875 ;
        RECT 5.135 2.850 5.425 2.875 ;
        RECT 7.095 2.850 7.385 3.060 ;
        RECT 5.450 2.410 5.710 2.670 ;
        RECT 4.940 2.210 5.710 2.410 ;
        RECT 7.110 2.210 7.370 2.850 ;
        RECT 7.730 2.210 7.990 2.560 ;
      LAYER Metal2 ;
        RECT 1.780 3.055 1.980 3.100 ;
        RECT 3.740 3.055 3.940 3.100 ;
        RECT 1.780 2.855 3.940 3.055 ;
        RECT 1.780 2.810 1.980 2.855 ;
        RECT 3.740 2.810 3.940 2.855 ;
        RECT 5.180 3.055 5.380 3.100 ;
        RECT 7.140 3.055 7.340 3.100 ;
        RECT 5.180 2.855 7.340 3.055 ;
        RECT 5.180 2.810 5.380 2.855 ;
        RECT 7.140 2.810 7.340 2.855 ;
  END
END zu_pbuf
END LIBRARY

