# Written by Magic's lef write from cells/zu_nxor2.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nxor2
  CLASS CORE ;
  FOREIGN zu_nxor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.045 3.175 17.875 3.335 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.855 2.650 14.065 2.810 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 13.295 2.285 17.365 2.445 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.555 2.285 12.625 2.445 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.753100 ;
    ANTENNADIFFAREA 1.647800 ;
    PORT
      LAYER Metal1 ;
        RECT 2.970 2.080 3.230 3.130 ;
        RECT 3.990 2.080 4.250 3.130 ;
        RECT 11.855 2.080 12.145 2.105 ;
        RECT 2.715 1.920 12.625 2.080 ;
        RECT 4.100 1.440 4.360 1.920 ;
        RECT 10.900 0.920 11.160 1.920 ;
        RECT 11.855 1.895 12.145 1.920 ;
        RECT 13.775 1.690 14.065 1.715 ;
        RECT 14.255 1.690 14.545 1.715 ;
        RECT 13.775 1.530 14.545 1.690 ;
        RECT 13.775 1.505 14.065 1.530 ;
        RECT 14.255 1.505 14.545 1.530 ;
        RECT 18.925 1.505 19.215 1.715 ;
        RECT 20.045 1.505 20.335 1.715 ;
        RECT 12.020 1.180 12.280 1.325 ;
        RECT 12.005 0.970 12.295 1.180 ;
        RECT 12.020 0.920 12.280 0.970 ;
        RECT 18.940 0.920 19.200 1.505 ;
        RECT 20.060 1.230 20.320 1.505 ;
        RECT 20.060 0.920 20.830 1.230 ;
        RECT 20.570 0.620 20.830 0.920 ;
      LAYER Metal2 ;
        RECT 11.900 1.645 12.100 2.145 ;
        RECT 13.820 1.645 14.020 1.755 ;
        RECT 11.900 1.445 14.020 1.645 ;
        RECT 14.300 1.710 14.500 1.755 ;
        RECT 18.970 1.710 19.170 1.755 ;
        RECT 20.090 1.710 20.290 1.755 ;
        RECT 14.300 1.510 20.290 1.710 ;
        RECT 14.300 1.465 14.500 1.510 ;
        RECT 18.970 1.465 19.170 1.510 ;
        RECT 20.090 1.465 20.290 1.510 ;
        RECT 12.050 0.930 12.250 1.445 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.753100 ;
    ANTENNADIFFAREA 1.647800 ;
    PORT
      LAYER Metal1 ;
        RECT 21.670 2.080 21.930 3.130 ;
        RECT 22.690 2.080 22.950 3.130 ;
        RECT 13.295 1.920 23.205 2.080 ;
        RECT 5.585 1.505 5.875 1.715 ;
        RECT 6.705 1.505 6.995 1.715 ;
        RECT 11.375 1.690 11.665 1.715 ;
        RECT 13.360 1.690 13.520 1.920 ;
        RECT 11.375 1.530 13.520 1.690 ;
        RECT 11.375 1.505 11.665 1.530 ;
        RECT 5.600 1.230 5.860 1.505 ;
        RECT 5.090 0.920 5.860 1.230 ;
        RECT 6.720 0.920 6.980 1.505 ;
        RECT 13.360 1.325 13.520 1.530 ;
        RECT 13.360 1.165 13.900 1.325 ;
        RECT 13.640 0.920 13.900 1.165 ;
        RECT 14.760 0.920 15.020 1.920 ;
        RECT 21.560 1.440 21.820 1.920 ;
        RECT 5.090 0.620 5.350 0.920 ;
      LAYER Metal2 ;
        RECT 5.730 1.755 11.520 1.785 ;
        RECT 5.630 1.510 11.620 1.755 ;
        RECT 5.630 1.465 5.830 1.510 ;
        RECT 6.750 1.465 6.950 1.510 ;
        RECT 11.420 1.465 11.620 1.510 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 25.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.260 0.220 0.520 1.230 ;
        RECT 2.230 0.220 2.490 1.230 ;
        RECT 3.110 0.220 3.370 1.230 ;
        RECT 3.990 0.220 4.250 1.230 ;
        RECT 21.670 0.220 21.930 1.230 ;
        RECT 22.550 0.220 22.810 1.230 ;
        RECT 23.430 0.220 23.690 1.230 ;
        RECT 25.400 0.220 25.660 1.230 ;
        RECT 0.000 -0.220 25.920 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 2.587600 ;
    PORT
      LAYER Metal1 ;
        RECT 2.460 2.815 2.720 3.340 ;
        RECT 3.480 2.815 3.740 3.340 ;
        RECT 4.500 2.815 4.760 3.340 ;
        RECT 21.160 2.815 21.420 3.340 ;
        RECT 22.180 2.815 22.440 3.340 ;
        RECT 23.200 2.815 23.460 3.340 ;
        RECT 2.445 2.605 2.735 2.815 ;
        RECT 3.465 2.605 3.755 2.815 ;
        RECT 4.485 2.605 4.775 2.815 ;
        RECT 21.145 2.605 21.435 2.815 ;
        RECT 22.165 2.605 22.455 2.815 ;
        RECT 23.185 2.605 23.475 2.815 ;
        RECT 2.460 2.290 2.720 2.605 ;
        RECT 3.480 2.290 3.740 2.605 ;
        RECT 4.500 2.290 4.760 2.605 ;
        RECT 21.160 2.290 21.420 2.605 ;
        RECT 22.180 2.290 22.440 2.605 ;
        RECT 23.200 2.290 23.460 2.605 ;
        RECT 1.430 1.625 1.690 1.790 ;
        RECT 24.230 1.625 24.490 1.790 ;
        RECT 1.415 1.415 1.705 1.625 ;
        RECT 24.215 1.415 24.505 1.625 ;
        RECT 4.500 0.620 4.760 1.230 ;
        RECT 21.160 0.620 21.420 1.230 ;
      LAYER Metal2 ;
        RECT 1.460 1.240 1.660 1.965 ;
        RECT 2.490 1.535 2.690 2.855 ;
        RECT 3.510 1.535 3.710 2.855 ;
        RECT 4.530 0.930 4.730 2.855 ;
        RECT 21.190 0.930 21.390 2.855 ;
        RECT 22.210 1.535 22.410 2.855 ;
        RECT 23.230 1.535 23.430 2.855 ;
        RECT 24.260 1.240 24.460 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 25.920 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 25.920 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.750000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.600 1.440 1.060 1.640 ;
        RECT 24.860 1.440 25.320 1.640 ;
        RECT 0.685 1.415 0.975 1.440 ;
        RECT 24.945 1.415 25.235 1.440 ;
      LAYER Metal2 ;
        RECT 0.730 0.695 0.930 1.665 ;
        RECT 24.990 0.695 25.190 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 25.920 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 7.755 1.230 8.085 1.325 ;
        RECT 1.140 0.620 1.400 1.230 ;
        RECT 1.720 0.680 1.980 1.230 ;
        RECT 6.160 1.180 6.420 1.230 ;
        RECT 7.280 1.180 8.085 1.230 ;
        RECT 6.145 0.970 6.435 1.180 ;
        RECT 7.265 1.070 8.085 1.180 ;
        RECT 7.265 0.970 7.555 1.070 ;
        RECT 7.755 1.050 8.085 1.070 ;
        RECT 8.265 1.050 8.595 1.325 ;
        RECT 6.160 0.880 6.420 0.970 ;
        RECT 7.280 0.880 7.540 0.970 ;
        RECT 8.810 0.680 9.070 1.230 ;
        RECT 9.285 1.050 9.615 1.325 ;
        RECT 10.340 1.230 10.600 1.325 ;
        RECT 9.830 1.180 10.600 1.230 ;
        RECT 11.460 1.180 11.720 1.325 ;
        RECT 14.200 1.180 14.460 1.325 ;
        RECT 15.320 1.230 15.580 1.325 ;
        RECT 15.320 1.180 16.090 1.230 ;
        RECT 9.830 1.070 10.615 1.180 ;
        RECT 10.325 0.970 10.615 1.070 ;
        RECT 11.445 0.970 11.735 1.180 ;
        RECT 14.185 0.970 14.475 1.180 ;
        RECT 15.305 1.070 16.090 1.180 ;
        RECT 15.305 0.970 15.595 1.070 ;
        RECT 16.305 1.050 16.635 1.325 ;
        RECT 10.340 0.920 10.600 0.970 ;
        RECT 11.460 0.920 11.720 0.970 ;
        RECT 14.200 0.920 14.460 0.970 ;
        RECT 15.320 0.920 15.580 0.970 ;
        RECT 16.850 0.680 17.110 1.230 ;
        RECT 17.325 1.050 17.655 1.325 ;
        RECT 17.835 1.230 18.165 1.325 ;
        RECT 17.835 1.180 18.640 1.230 ;
        RECT 19.500 1.180 19.760 1.230 ;
        RECT 17.835 1.070 18.655 1.180 ;
        RECT 17.835 1.050 18.165 1.070 ;
        RECT 18.365 0.970 18.655 1.070 ;
        RECT 19.485 0.970 19.775 1.180 ;
        RECT 18.380 0.880 18.640 0.970 ;
        RECT 19.500 0.880 19.760 0.970 ;
        RECT 23.940 0.680 24.200 1.230 ;
        RECT 1.705 0.470 1.995 0.680 ;
        RECT 8.795 0.655 9.085 0.680 ;
        RECT 16.835 0.655 17.125 0.680 ;
        RECT 8.795 0.495 17.125 0.655 ;
        RECT 8.795 0.470 9.085 0.495 ;
        RECT 16.835 0.470 17.125 0.495 ;
        RECT 23.925 0.470 24.215 0.680 ;
        RECT 24.520 0.620 24.780 1.230 ;
      LAYER Metal2 ;
        RECT 6.190 1.175 6.390 1.220 ;
        RECT 7.310 1.175 7.510 1.220 ;
        RECT 6.190 0.975 7.510 1.175 ;
        RECT 6.190 0.930 6.390 0.975 ;
        RECT 7.310 0.930 7.510 0.975 ;
        RECT 10.370 1.175 10.570 1.220 ;
        RECT 11.490 1.175 11.690 1.220 ;
        RECT 10.370 0.975 11.690 1.175 ;
        RECT 10.370 0.930 10.570 0.975 ;
        RECT 11.490 0.930 11.690 0.975 ;
        RECT 14.230 1.175 14.430 1.220 ;
        RECT 15.350 1.175 15.550 1.220 ;
        RECT 14.230 0.975 15.550 1.175 ;
        RECT 14.230 0.930 14.430 0.975 ;
        RECT 15.350 0.930 15.550 0.975 ;
        RECT 18.410 1.175 18.610 1.220 ;
        RECT 19.530 1.175 19.730 1.220 ;
        RECT 18.410 0.975 19.730 1.175 ;
        RECT 18.410 0.930 18.610 0.975 ;
        RECT 19.530 0.930 19.730 0.975 ;
        RECT 1.750 0.675 1.950 0.720 ;
        RECT 8.840 0.675 9.040 0.720 ;
        RECT 1.750 0.475 9.040 0.675 ;
        RECT 1.750 0.430 1.950 0.475 ;
        RECT 8.840 0.430 9.040 0.475 ;
        RECT 16.880 0.675 17.080 0.720 ;
        RECT 23.970 0.675 24.170 0.720 ;
        RECT 16.880 0.475 24.170 0.675 ;
        RECT 16.880 0.430 17.080 0.475 ;
        RECT 23.970 0.430 24.170 0.475 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 25.920 2.200 ;
        RECT 0.000 1.160 25.920 1.360 ;
  END
END zu_nxor2
END LIBRARY

