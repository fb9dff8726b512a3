# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.960 5.905 2.120 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.960 6.865 2.120 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.694000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.400 1.095 3.660 2.120 ;
        RECT 6.575 1.485 6.865 1.510 ;
        RECT 7.400 1.485 7.660 2.790 ;
        RECT 6.575 1.325 7.660 1.485 ;
        RECT 6.575 1.300 6.865 1.325 ;
        RECT 5.615 1.095 5.905 1.120 ;
        RECT 3.400 0.935 5.980 1.095 ;
        RECT 4.280 0.565 4.540 0.935 ;
        RECT 5.615 0.910 5.905 0.935 ;
      LAYER Metal2 ;
        RECT 5.660 1.370 6.820 1.570 ;
        RECT 5.660 0.870 5.860 1.370 ;
        RECT 6.620 1.260 6.820 1.370 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.694000 ;
    ANTENNADIFFAREA 0.330000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.340 1.485 4.600 2.790 ;
        RECT 4.340 1.325 6.320 1.485 ;
        RECT 6.160 1.095 6.320 1.325 ;
        RECT 8.340 1.095 8.600 2.120 ;
        RECT 6.160 0.935 8.600 1.095 ;
        RECT 7.460 0.565 7.720 0.935 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
        RECT 0.300 2.330 0.560 3.560 ;
        RECT 2.310 2.330 2.570 3.560 ;
        RECT 3.190 2.330 3.450 3.560 ;
        RECT 8.550 2.330 8.810 3.560 ;
        RECT 9.430 2.330 9.690 3.560 ;
        RECT 11.440 2.330 11.700 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.000 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.144000 ;
    ANTENNADIFFAREA 0.612000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.700 2.330 3.960 2.790 ;
        RECT 8.040 2.330 8.300 2.790 ;
        RECT 1.475 1.935 1.765 2.145 ;
        RECT 10.235 1.935 10.525 2.145 ;
        RECT 1.490 1.770 1.750 1.935 ;
        RECT 10.250 1.770 10.510 1.935 ;
        RECT 3.680 0.440 3.980 0.750 ;
        RECT 8.020 0.440 8.320 0.750 ;
      LAYER Metal2 ;
        RECT 1.520 1.495 1.720 2.220 ;
        RECT 3.730 0.500 3.930 2.705 ;
        RECT 8.070 0.500 8.270 2.705 ;
        RECT 10.280 1.495 10.480 2.220 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 12.000 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.120 1.015 2.145 ;
        RECT 10.985 2.120 11.275 2.145 ;
        RECT 0.640 1.920 1.100 2.120 ;
        RECT 10.900 1.920 11.360 2.120 ;
      LAYER Metal2 ;
        RECT 0.770 1.895 0.970 3.085 ;
        RECT 11.030 1.895 11.230 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 12.000 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 12.000 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.785 2.970 2.075 3.180 ;
        RECT 5.135 3.155 5.425 3.180 ;
        RECT 6.575 3.155 6.865 3.180 ;
        RECT 5.135 2.995 6.865 3.155 ;
        RECT 5.135 2.970 5.425 2.995 ;
        RECT 1.180 2.330 1.440 2.680 ;
        RECT 1.800 2.330 2.060 2.970 ;
        RECT 4.850 2.530 5.110 2.790 ;
        RECT 4.850 2.330 5.620 2.530 ;
        RECT 5.870 2.330 6.130 2.995 ;
        RECT 6.575 2.970 6.865 2.995 ;
        RECT 9.925 2.970 10.215 3.180 ;
        RECT 6.890 2.530 7.150 2.790 ;
        RECT 6.380 2.330 7.150 2.530 ;
        RECT 9.940 2.330 10.200 2.970 ;
        RECT 10.560 2.330 10.820 2.680 ;
      LAYER Metal2 ;
        RECT 1.830 3.175 2.030 3.220 ;
        RECT 5.180 3.175 5.380 3.220 ;
        RECT 1.830 2.975 5.380 3.175 ;
        RECT 1.830 2.930 2.030 2.975 ;
        RECT 5.180 2.930 5.380 2.975 ;
        RECT 6.620 3.175 6.820 3.220 ;
        RECT 9.970 3.175 10.170 3.220 ;
        RECT 6.620 2.975 10.170 3.175 ;
        RECT 6.620 2.930 6.820 2.975 ;
        RECT 9.970 2.930 10.170 2.975 ;
  END
END zu_pbuf
END LIBRARY

