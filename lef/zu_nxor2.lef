# Written by Magic's lef write from cells/zu_nxor2.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nxor2
  CLASS CORE ;
  FOREIGN zu_nxor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 6.025 3.175 12.695 3.335 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.555 2.650 11.165 2.810 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 9.455 2.285 12.185 2.445 ;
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
        RECT 3.090 1.920 9.315 2.080 ;
        RECT 3.200 1.440 3.460 1.920 ;
        RECT 8.495 1.895 8.785 1.920 ;
        RECT 9.935 1.690 10.225 1.715 ;
        RECT 10.415 1.690 10.705 1.715 ;
        RECT 9.860 1.530 10.705 1.690 ;
        RECT 9.935 1.505 10.225 1.530 ;
        RECT 10.415 1.505 10.705 1.530 ;
        RECT 13.745 1.505 14.035 1.715 ;
        RECT 8.915 1.230 9.105 1.325 ;
        RECT 13.760 1.230 14.020 1.505 ;
        RECT 8.880 1.135 9.140 1.230 ;
        RECT 8.865 0.925 9.155 1.135 ;
        RECT 13.760 1.070 14.530 1.230 ;
        RECT 8.880 0.830 9.140 0.925 ;
        RECT 13.760 0.830 14.020 1.070 ;
      LAYER Metal2 ;
        RECT 8.540 1.645 8.740 2.145 ;
        RECT 9.980 1.645 10.180 1.755 ;
        RECT 8.540 1.445 10.180 1.645 ;
        RECT 10.460 1.710 10.660 1.755 ;
        RECT 13.790 1.710 13.990 1.755 ;
        RECT 10.460 1.510 13.990 1.710 ;
        RECT 10.460 1.465 10.660 1.510 ;
        RECT 13.790 1.465 13.990 1.510 ;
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
        RECT 14.350 2.080 14.610 2.600 ;
        RECT 15.370 2.080 15.630 2.600 ;
        RECT 9.505 1.920 15.630 2.080 ;
        RECT 4.685 1.505 4.975 1.715 ;
        RECT 8.015 1.690 8.305 1.715 ;
        RECT 9.520 1.690 9.680 1.920 ;
        RECT 8.015 1.530 9.680 1.690 ;
        RECT 8.015 1.505 8.305 1.530 ;
        RECT 4.700 1.230 4.960 1.505 ;
        RECT 9.520 1.360 9.680 1.530 ;
        RECT 15.260 1.440 15.520 1.920 ;
        RECT 9.520 1.325 9.710 1.360 ;
        RECT 9.520 1.230 9.805 1.325 ;
        RECT 4.190 1.070 4.960 1.230 ;
        RECT 4.700 0.830 4.960 1.070 ;
        RECT 9.580 0.830 9.840 1.230 ;
      LAYER Metal2 ;
        RECT 4.730 1.710 4.930 1.755 ;
        RECT 8.060 1.710 8.260 1.755 ;
        RECT 4.730 1.510 8.260 1.710 ;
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
        RECT 0.000 3.560 18.720 4.000 ;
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
        RECT 15.370 0.220 15.630 1.230 ;
        RECT 16.250 0.220 16.510 1.230 ;
        RECT 18.220 0.220 18.480 1.230 ;
        RECT 0.000 -0.220 18.720 0.220 ;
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
        RECT 14.860 2.550 15.120 3.340 ;
        RECT 3.585 2.340 3.875 2.550 ;
        RECT 14.845 2.340 15.135 2.550 ;
        RECT 3.600 2.290 3.860 2.340 ;
        RECT 14.860 2.290 15.120 2.340 ;
        RECT 1.410 1.625 1.670 1.790 ;
        RECT 17.050 1.625 17.310 1.790 ;
        RECT 1.395 1.415 1.685 1.625 ;
        RECT 17.035 1.415 17.325 1.625 ;
        RECT 3.625 1.230 3.835 1.295 ;
        RECT 14.885 1.230 15.095 1.295 ;
        RECT 3.600 0.880 3.860 1.230 ;
        RECT 14.860 0.880 15.120 1.230 ;
      LAYER Metal2 ;
        RECT 1.440 1.240 1.640 1.965 ;
        RECT 3.630 1.005 3.830 2.590 ;
        RECT 14.890 1.005 15.090 2.590 ;
        RECT 17.080 1.240 17.280 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 18.720 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 18.720 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.580 1.440 1.040 1.640 ;
        RECT 17.680 1.440 18.140 1.640 ;
        RECT 0.665 1.415 0.955 1.440 ;
        RECT 17.765 1.415 18.055 1.440 ;
      LAYER Metal2 ;
        RECT 0.710 0.695 0.910 1.665 ;
        RECT 17.810 0.695 18.010 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 18.720 0.940 ;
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
        RECT 10.175 1.230 10.365 1.325 ;
        RECT 7.810 1.070 8.580 1.230 ;
        RECT 8.320 0.830 8.580 1.070 ;
        RECT 10.140 1.070 10.910 1.230 ;
        RECT 10.140 0.830 10.400 1.070 ;
        RECT 11.125 1.050 11.455 1.325 ;
        RECT 11.670 0.650 11.930 1.230 ;
        RECT 12.145 1.050 12.475 1.325 ;
        RECT 12.655 1.230 12.985 1.325 ;
        RECT 12.655 1.070 13.460 1.230 ;
        RECT 12.655 1.050 12.985 1.070 ;
        RECT 13.200 0.830 13.460 1.070 ;
        RECT 16.760 0.650 17.020 1.230 ;
        RECT 17.340 0.880 17.600 1.230 ;
        RECT 1.685 0.440 1.975 0.650 ;
        RECT 6.775 0.625 7.065 0.650 ;
        RECT 11.655 0.625 11.945 0.650 ;
        RECT 6.775 0.465 11.945 0.625 ;
        RECT 6.775 0.440 7.065 0.465 ;
        RECT 11.655 0.440 11.945 0.465 ;
        RECT 16.745 0.440 17.035 0.650 ;
      LAYER Metal2 ;
        RECT 1.730 0.645 1.930 0.690 ;
        RECT 6.820 0.645 7.020 0.690 ;
        RECT 1.730 0.445 7.020 0.645 ;
        RECT 1.730 0.400 1.930 0.445 ;
        RECT 6.820 0.400 7.020 0.445 ;
        RECT 11.700 0.645 11.900 0.690 ;
        RECT 16.790 0.645 16.990 0.690 ;
        RECT 11.700 0.445 16.990 0.645 ;
        RECT 11.700 0.400 11.900 0.445 ;
        RECT 16.790 0.400 16.990 0.445 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 18.720 2.200 ;
        RECT 0.000 1.160 18.720 1.360 ;
  END
END zu_nxor2
END LIBRARY

