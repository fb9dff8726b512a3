# Written by Magic's lef write from cells/zu_nxor2.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nxor2
  CLASS CORE ;
  FOREIGN zu_nxor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.025 3.175 13.175 3.335 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.555 2.650 11.645 2.810 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.935 2.285 12.665 2.445 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.535 2.285 9.265 2.445 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.774400 ;
    ANTENNADIFFAREA 0.775200 ;
    PORT
      LAYER Metal1 ;
        RECT 3.090 2.080 3.350 2.600 ;
        RECT 4.110 2.080 4.370 2.600 ;
        RECT 8.495 2.080 8.785 2.105 ;
        RECT 3.090 1.920 9.265 2.080 ;
        RECT 3.200 1.440 3.460 1.920 ;
        RECT 8.495 1.895 8.785 1.920 ;
        RECT 10.415 1.690 10.705 1.715 ;
        RECT 10.895 1.690 11.185 1.715 ;
        RECT 10.340 1.530 11.185 1.690 ;
        RECT 10.415 1.505 10.705 1.530 ;
        RECT 10.895 1.505 11.185 1.530 ;
        RECT 14.225 1.505 14.515 1.715 ;
        RECT 8.915 1.230 9.105 1.325 ;
        RECT 14.240 1.230 14.500 1.505 ;
        RECT 8.880 1.135 9.140 1.230 ;
        RECT 8.865 0.925 9.155 1.135 ;
        RECT 14.240 1.070 15.010 1.230 ;
        RECT 8.880 0.830 9.140 0.925 ;
        RECT 14.240 0.830 14.500 1.070 ;
      LAYER Metal2 ;
        RECT 8.540 1.645 8.740 2.145 ;
        RECT 10.460 1.645 10.660 1.755 ;
        RECT 8.540 1.445 10.660 1.645 ;
        RECT 10.940 1.710 11.140 1.755 ;
        RECT 14.270 1.710 14.470 1.755 ;
        RECT 10.940 1.510 14.470 1.710 ;
        RECT 10.940 1.465 11.140 1.510 ;
        RECT 14.270 1.465 14.470 1.510 ;
        RECT 8.910 0.885 9.110 1.445 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.774400 ;
    ANTENNADIFFAREA 0.775200 ;
    PORT
      LAYER Metal1 ;
        RECT 14.830 2.080 15.090 2.600 ;
        RECT 15.850 2.080 16.110 2.600 ;
        RECT 9.935 1.920 16.110 2.080 ;
        RECT 4.685 1.505 4.975 1.715 ;
        RECT 8.015 1.690 8.305 1.715 ;
        RECT 10.000 1.690 10.160 1.920 ;
        RECT 8.015 1.530 10.160 1.690 ;
        RECT 8.015 1.505 8.305 1.530 ;
        RECT 4.700 1.230 4.960 1.505 ;
        RECT 10.000 1.360 10.160 1.530 ;
        RECT 15.740 1.440 16.000 1.920 ;
        RECT 10.000 1.325 10.190 1.360 ;
        RECT 10.000 1.230 10.285 1.325 ;
        RECT 4.190 1.070 4.960 1.230 ;
        RECT 4.700 0.830 4.960 1.070 ;
        RECT 10.060 0.830 10.320 1.230 ;
      LAYER Metal2 ;
        RECT 4.830 1.755 8.160 1.840 ;
        RECT 4.730 1.510 8.260 1.755 ;
        RECT 4.730 1.465 4.930 1.510 ;
        RECT 8.060 1.465 8.260 1.510 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 19.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.220 0.500 1.230 ;
        RECT 2.210 0.220 2.470 1.230 ;
        RECT 3.090 0.220 3.350 1.230 ;
        RECT 15.850 0.220 16.110 1.230 ;
        RECT 16.730 0.220 16.990 1.230 ;
        RECT 18.700 0.220 18.960 1.230 ;
        RECT 0.000 -0.220 19.200 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.120000 ;
    ANTENNADIFFAREA 0.546000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.600 2.550 3.860 3.340 ;
        RECT 15.340 2.550 15.600 3.340 ;
        RECT 3.585 2.340 3.875 2.550 ;
        RECT 15.325 2.340 15.615 2.550 ;
        RECT 3.600 2.290 3.860 2.340 ;
        RECT 15.340 2.290 15.600 2.340 ;
        RECT 1.410 1.625 1.670 1.790 ;
        RECT 17.530 1.625 17.790 1.790 ;
        RECT 1.395 1.415 1.685 1.625 ;
        RECT 17.515 1.415 17.805 1.625 ;
        RECT 3.625 1.230 3.835 1.295 ;
        RECT 15.365 1.230 15.575 1.295 ;
        RECT 3.600 0.880 3.860 1.230 ;
        RECT 15.340 0.880 15.600 1.230 ;
      LAYER Metal2 ;
        RECT 1.440 1.240 1.640 1.965 ;
        RECT 3.630 1.005 3.830 2.590 ;
        RECT 15.370 1.005 15.570 2.590 ;
        RECT 17.560 1.240 17.760 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 19.200 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 19.200 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.580 1.440 1.040 1.640 ;
        RECT 18.160 1.440 18.620 1.640 ;
        RECT 0.665 1.415 0.955 1.440 ;
        RECT 18.245 1.415 18.535 1.440 ;
      LAYER Metal2 ;
        RECT 0.710 0.695 0.910 1.665 ;
        RECT 18.290 0.695 18.490 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 19.200 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 5.735 1.230 6.065 1.325 ;
        RECT 1.120 0.880 1.380 1.230 ;
        RECT 1.700 0.650 1.960 1.230 ;
        RECT 5.260 1.070 6.065 1.230 ;
        RECT 5.260 0.830 5.520 1.070 ;
        RECT 5.735 1.050 6.065 1.070 ;
        RECT 6.245 1.050 6.575 1.325 ;
        RECT 6.790 0.650 7.050 1.230 ;
        RECT 7.265 1.050 7.595 1.325 ;
        RECT 8.355 1.230 8.545 1.325 ;
        RECT 10.655 1.230 10.845 1.325 ;
        RECT 7.810 1.070 8.580 1.230 ;
        RECT 8.320 0.830 8.580 1.070 ;
        RECT 10.620 1.070 11.390 1.230 ;
        RECT 10.620 0.830 10.880 1.070 ;
        RECT 11.605 1.050 11.935 1.325 ;
        RECT 12.150 0.650 12.410 1.230 ;
        RECT 12.625 1.050 12.955 1.325 ;
        RECT 13.135 1.230 13.465 1.325 ;
        RECT 13.135 1.070 13.940 1.230 ;
        RECT 13.135 1.050 13.465 1.070 ;
        RECT 13.680 0.830 13.940 1.070 ;
        RECT 17.240 0.650 17.500 1.230 ;
        RECT 17.820 0.880 18.080 1.230 ;
        RECT 1.685 0.440 1.975 0.650 ;
        RECT 6.775 0.625 7.065 0.650 ;
        RECT 12.135 0.625 12.425 0.650 ;
        RECT 6.775 0.465 12.425 0.625 ;
        RECT 6.775 0.440 7.065 0.465 ;
        RECT 12.135 0.440 12.425 0.465 ;
        RECT 17.225 0.440 17.515 0.650 ;
      LAYER Metal2 ;
        RECT 1.730 0.645 1.930 0.690 ;
        RECT 6.820 0.645 7.020 0.690 ;
        RECT 1.730 0.445 7.020 0.645 ;
        RECT 1.730 0.400 1.930 0.445 ;
        RECT 6.820 0.400 7.020 0.445 ;
        RECT 12.180 0.645 12.380 0.690 ;
        RECT 17.270 0.645 17.470 0.690 ;
        RECT 12.180 0.445 17.470 0.645 ;
        RECT 12.180 0.400 12.380 0.445 ;
        RECT 17.270 0.400 17.470 0.445 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 19.200 2.200 ;
        RECT 0.000 1.160 19.200 1.360 ;
  END
END zu_nxor2
END LIBRARY

