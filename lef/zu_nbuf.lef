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
        RECT 4.175 1.580 4.945 1.740 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 1.580 5.905 1.740 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.909000 ;
    ANTENNADIFFAREA 0.534000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.620 2.650 1.880 3.170 ;
        RECT 2.640 2.650 2.900 3.170 ;
        RECT 4.655 2.650 4.945 2.675 ;
        RECT 1.620 2.490 5.020 2.650 ;
        RECT 2.260 1.580 2.520 2.490 ;
        RECT 4.655 2.465 4.945 2.490 ;
        RECT 5.615 2.105 5.905 2.130 ;
        RECT 5.615 1.945 6.720 2.105 ;
        RECT 5.615 1.920 5.905 1.945 ;
        RECT 6.460 0.910 6.720 1.945 ;
      LAYER Metal2 ;
        RECT 4.700 2.215 4.900 2.715 ;
        RECT 4.700 2.015 5.860 2.215 ;
        RECT 5.660 1.880 5.860 2.015 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.909000 ;
    ANTENNADIFFAREA 0.534000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.180 2.650 7.440 3.170 ;
        RECT 8.200 2.650 8.460 3.170 ;
        RECT 5.200 2.490 8.460 2.650 ;
        RECT 5.200 2.105 5.360 2.490 ;
        RECT 3.360 1.945 5.360 2.105 ;
        RECT 3.360 0.910 3.620 1.945 ;
        RECT 7.560 1.580 7.820 2.490 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.080 4.000 ;
        RECT 3.150 2.860 3.410 3.560 ;
        RECT 4.030 2.860 4.290 3.560 ;
        RECT 4.910 2.860 5.170 3.560 ;
        RECT 5.790 2.860 6.050 3.560 ;
        RECT 6.670 2.860 6.930 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.220 0.850 1.370 ;
        RECT 9.230 0.220 9.490 1.370 ;
        RECT 0.000 -0.220 10.080 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.750000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.130 3.120 2.390 3.340 ;
        RECT 7.690 3.120 7.950 3.340 ;
        RECT 2.115 2.910 2.405 3.120 ;
        RECT 7.675 2.910 7.965 3.120 ;
        RECT 2.130 2.860 2.390 2.910 ;
        RECT 7.690 2.860 7.950 2.910 ;
        RECT 1.760 1.765 2.020 1.930 ;
        RECT 8.060 1.765 8.320 1.930 ;
        RECT 1.745 1.555 2.035 1.765 ;
        RECT 8.045 1.555 8.335 1.765 ;
        RECT 2.560 0.910 2.820 1.370 ;
        RECT 7.260 0.910 7.520 1.370 ;
      LAYER Metal2 ;
        RECT 2.160 1.825 2.360 3.160 ;
        RECT 7.720 1.825 7.920 3.160 ;
        RECT 1.790 1.535 2.790 1.825 ;
        RECT 1.790 1.515 1.990 1.535 ;
        RECT 2.590 0.995 2.790 1.535 ;
        RECT 7.290 1.535 8.290 1.825 ;
        RECT 7.290 0.995 7.490 1.535 ;
        RECT 8.090 1.515 8.290 1.535 ;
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
        RECT 0.930 1.580 1.390 1.780 ;
        RECT 8.690 1.580 9.150 1.780 ;
        RECT 1.015 1.555 1.305 1.580 ;
        RECT 8.775 1.555 9.065 1.580 ;
      LAYER Metal2 ;
        RECT 1.060 0.695 1.260 1.805 ;
        RECT 8.820 0.695 9.020 1.805 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 10.080 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.470 1.020 1.730 1.370 ;
        RECT 2.050 0.730 2.310 1.370 ;
        RECT 3.890 1.210 4.660 1.370 ;
        RECT 3.890 0.910 4.150 1.210 ;
        RECT 2.035 0.520 2.325 0.730 ;
        RECT 4.175 0.705 4.465 0.730 ;
        RECT 4.910 0.705 5.170 1.370 ;
        RECT 5.420 1.210 6.190 1.370 ;
        RECT 5.930 0.910 6.190 1.210 ;
        RECT 7.770 0.730 8.030 1.370 ;
        RECT 8.350 1.020 8.610 1.370 ;
        RECT 5.615 0.705 5.905 0.730 ;
        RECT 4.175 0.545 5.905 0.705 ;
        RECT 4.175 0.520 4.465 0.545 ;
        RECT 5.615 0.520 5.905 0.545 ;
        RECT 7.755 0.520 8.045 0.730 ;
      LAYER Metal2 ;
        RECT 2.080 0.725 2.280 0.770 ;
        RECT 4.220 0.725 4.420 0.770 ;
        RECT 2.080 0.525 4.420 0.725 ;
        RECT 2.080 0.480 2.280 0.525 ;
        RECT 4.220 0.480 4.420 0.525 ;
        RECT 5.660 0.725 5.860 0.770 ;
        RECT 7.800 0.725 8.000 0.770 ;
        RECT 5.660 0.525 8.000 0.725 ;
        RECT 5.660 0.480 5.860 0.525 ;
        RECT 7.800 0.480 8.000 0.525 ;
  END
END zu_nbuf
END LIBRARY

