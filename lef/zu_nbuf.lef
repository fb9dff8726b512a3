# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.440 5.905 1.600 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.095 1.440 6.865 1.600 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.802000 ;
    ANTENNADIFFAREA 0.496000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.010 2.625 3.270 3.145 ;
        RECT 4.030 2.625 4.290 3.145 ;
        RECT 5.615 2.625 5.905 2.650 ;
        RECT 3.010 2.465 5.980 2.625 ;
        RECT 3.220 1.440 3.480 2.465 ;
        RECT 5.615 2.440 5.905 2.465 ;
        RECT 6.575 2.235 6.865 2.260 ;
        RECT 6.575 2.075 7.680 2.235 ;
        RECT 6.575 2.050 6.865 2.075 ;
        RECT 7.420 0.870 7.680 2.075 ;
      LAYER Metal2 ;
        RECT 5.660 2.190 5.860 2.690 ;
        RECT 6.620 2.190 6.820 2.300 ;
        RECT 5.660 1.990 6.820 2.190 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.802000 ;
    ANTENNADIFFAREA 0.496000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.710 2.625 7.970 3.145 ;
        RECT 8.730 2.625 8.990 3.145 ;
        RECT 6.160 2.465 8.990 2.625 ;
        RECT 6.160 2.235 6.320 2.465 ;
        RECT 4.320 2.075 6.320 2.235 ;
        RECT 4.320 0.870 4.580 2.075 ;
        RECT 8.520 1.440 8.780 2.465 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.000 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.220 0.420 1.230 ;
        RECT 2.130 0.220 2.390 1.230 ;
        RECT 3.010 0.220 3.270 1.230 ;
        RECT 8.730 0.220 8.990 1.230 ;
        RECT 9.610 0.220 9.870 1.230 ;
        RECT 11.580 0.220 11.840 1.230 ;
        RECT 0.000 -0.220 12.000 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.682000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.520 3.095 3.780 3.340 ;
        RECT 8.220 3.095 8.480 3.340 ;
        RECT 3.505 2.885 3.795 3.095 ;
        RECT 8.205 2.885 8.495 3.095 ;
        RECT 3.520 2.835 3.780 2.885 ;
        RECT 8.220 2.835 8.480 2.885 ;
        RECT 1.330 1.625 1.590 1.790 ;
        RECT 10.410 1.625 10.670 1.790 ;
        RECT 1.315 1.415 1.605 1.625 ;
        RECT 10.395 1.415 10.685 1.625 ;
        RECT 3.520 0.870 3.780 1.230 ;
        RECT 8.220 0.870 8.480 1.230 ;
      LAYER Metal2 ;
        RECT 1.360 1.240 1.560 1.965 ;
        RECT 3.550 0.905 3.750 3.135 ;
        RECT 8.250 0.905 8.450 3.135 ;
        RECT 10.440 1.240 10.640 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 12.000 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 12.000 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.500 1.440 0.960 1.640 ;
        RECT 11.040 1.440 11.500 1.640 ;
        RECT 0.585 1.415 0.875 1.440 ;
        RECT 11.125 1.415 11.415 1.440 ;
      LAYER Metal2 ;
        RECT 0.630 0.695 0.830 1.665 ;
        RECT 11.170 0.695 11.370 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 12.000 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.040 0.880 1.300 1.230 ;
        RECT 1.620 0.690 1.880 1.230 ;
        RECT 4.850 1.070 5.620 1.230 ;
        RECT 4.850 0.870 5.110 1.070 ;
        RECT 1.605 0.480 1.895 0.690 ;
        RECT 5.135 0.665 5.425 0.690 ;
        RECT 5.870 0.665 6.130 1.230 ;
        RECT 6.380 1.070 7.150 1.230 ;
        RECT 6.890 0.870 7.150 1.070 ;
        RECT 10.120 0.690 10.380 1.230 ;
        RECT 10.700 0.880 10.960 1.230 ;
        RECT 6.575 0.665 6.865 0.690 ;
        RECT 5.135 0.505 6.865 0.665 ;
        RECT 5.135 0.480 5.425 0.505 ;
        RECT 6.575 0.480 6.865 0.505 ;
        RECT 10.105 0.480 10.395 0.690 ;
      LAYER Metal2 ;
        RECT 1.650 0.685 1.850 0.730 ;
        RECT 5.180 0.685 5.380 0.730 ;
        RECT 1.650 0.485 5.380 0.685 ;
        RECT 1.650 0.440 1.850 0.485 ;
        RECT 5.180 0.440 5.380 0.485 ;
        RECT 6.620 0.685 6.820 0.730 ;
        RECT 10.150 0.685 10.350 0.730 ;
        RECT 6.620 0.485 10.350 0.685 ;
        RECT 6.620 0.440 6.820 0.485 ;
        RECT 10.150 0.440 10.350 0.485 ;
  END
END zu_nbuf
END LIBRARY

