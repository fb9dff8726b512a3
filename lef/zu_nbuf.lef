# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.080 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.175 1.440 4.945 1.600 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.440 5.905 1.600 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.852000 ;
    ANTENNADIFFAREA 0.496000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.620 2.625 1.880 3.145 ;
        RECT 2.640 2.625 2.900 3.145 ;
        RECT 4.655 2.625 4.945 2.650 ;
        RECT 1.620 2.465 5.020 2.625 ;
        RECT 2.260 1.440 2.520 2.465 ;
        RECT 4.655 2.440 4.945 2.465 ;
        RECT 5.615 2.235 5.905 2.260 ;
        RECT 5.615 2.075 6.720 2.235 ;
        RECT 5.615 2.050 5.905 2.075 ;
        RECT 6.460 0.870 6.720 2.075 ;
      LAYER Metal2 ;
        RECT 4.700 2.190 4.900 2.690 ;
        RECT 5.660 2.190 5.860 2.300 ;
        RECT 4.700 1.990 5.860 2.190 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.852000 ;
    ANTENNADIFFAREA 0.496000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.180 2.625 7.440 3.145 ;
        RECT 8.200 2.625 8.460 3.145 ;
        RECT 5.200 2.465 8.460 2.625 ;
        RECT 5.200 2.235 5.360 2.465 ;
        RECT 3.360 2.075 5.360 2.235 ;
        RECT 3.360 0.870 3.620 2.075 ;
        RECT 7.560 1.440 7.820 2.465 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 3.150 2.835 3.410 3.560 ;
        RECT 4.030 2.835 4.290 3.560 ;
        RECT 4.910 2.835 5.170 3.560 ;
        RECT 5.790 2.835 6.050 3.560 ;
        RECT 6.670 2.835 6.930 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.220 0.850 1.230 ;
        RECT 9.230 0.220 9.490 1.230 ;
        RECT 0.000 -0.220 10.080 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.682000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.130 3.095 2.390 3.340 ;
        RECT 7.690 3.095 7.950 3.340 ;
        RECT 2.115 2.885 2.405 3.095 ;
        RECT 7.675 2.885 7.965 3.095 ;
        RECT 2.130 2.835 2.390 2.885 ;
        RECT 7.690 2.835 7.950 2.885 ;
        RECT 1.760 1.625 2.020 1.790 ;
        RECT 8.060 1.625 8.320 1.790 ;
        RECT 1.745 1.415 2.035 1.625 ;
        RECT 8.045 1.415 8.335 1.625 ;
        RECT 2.560 0.870 2.820 1.230 ;
        RECT 7.260 0.870 7.520 1.230 ;
      LAYER Metal2 ;
        RECT 2.160 1.825 2.360 3.135 ;
        RECT 7.720 1.825 7.920 3.135 ;
        RECT 1.790 1.535 2.360 1.825 ;
        RECT 1.790 1.375 1.990 1.535 ;
        RECT 2.590 0.905 2.790 1.825 ;
        RECT 7.290 0.905 7.490 1.825 ;
        RECT 7.720 1.535 8.290 1.825 ;
        RECT 8.090 1.375 8.290 1.535 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 10.080 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 10.080 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.930 1.440 1.390 1.640 ;
        RECT 8.690 1.440 9.150 1.640 ;
        RECT 1.015 1.415 1.305 1.440 ;
        RECT 8.775 1.415 9.065 1.440 ;
      LAYER Metal2 ;
        RECT 1.060 0.695 1.260 1.665 ;
        RECT 8.820 0.695 9.020 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 10.080 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.470 0.880 1.730 1.230 ;
        RECT 2.050 0.690 2.310 1.230 ;
        RECT 3.890 1.070 4.660 1.230 ;
        RECT 3.890 0.870 4.150 1.070 ;
        RECT 2.035 0.480 2.325 0.690 ;
        RECT 4.175 0.665 4.465 0.690 ;
        RECT 4.910 0.665 5.170 1.230 ;
        RECT 5.420 1.070 6.190 1.230 ;
        RECT 5.930 0.870 6.190 1.070 ;
        RECT 7.770 0.690 8.030 1.230 ;
        RECT 8.350 0.880 8.610 1.230 ;
        RECT 5.615 0.665 5.905 0.690 ;
        RECT 4.175 0.505 5.905 0.665 ;
        RECT 4.175 0.480 4.465 0.505 ;
        RECT 5.615 0.480 5.905 0.505 ;
        RECT 7.755 0.480 8.045 0.690 ;
      LAYER Metal2 ;
        RECT 2.080 0.685 2.280 0.730 ;
        RECT 4.220 0.685 4.420 0.730 ;
        RECT 2.080 0.485 4.420 0.685 ;
        RECT 2.080 0.440 2.280 0.485 ;
        RECT 4.220 0.440 4.420 0.485 ;
        RECT 5.660 0.685 5.860 0.730 ;
        RECT 7.800 0.685 8.000 0.730 ;
        RECT 5.660 0.485 8.000 0.685 ;
        RECT 5.660 0.440 5.860 0.485 ;
        RECT 7.800 0.440 8.000 0.485 ;
  END
END zu_nbuf
END LIBRARY

