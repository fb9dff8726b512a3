# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.066300 ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 2.030 8.035 2.190 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.066300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.285 2.030 9.265 2.190 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.171200 ;
    ANTENNADIFFAREA 0.853000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.090 2.890 11.350 3.010 ;
        RECT 4.060 1.165 4.320 2.190 ;
        RECT 8.975 1.555 9.265 1.580 ;
        RECT 9.560 1.555 9.820 2.890 ;
        RECT 10.580 2.400 11.350 2.890 ;
        RECT 10.580 1.555 10.840 2.400 ;
        RECT 8.975 1.395 10.840 1.555 ;
        RECT 8.975 1.370 9.265 1.395 ;
        RECT 7.535 1.165 7.825 1.190 ;
        RECT 3.440 1.005 7.825 1.165 ;
        RECT 3.780 0.555 4.040 1.005 ;
        RECT 7.535 0.980 7.825 1.005 ;
      LAYER Metal2 ;
        RECT 7.580 1.440 9.220 1.640 ;
        RECT 7.580 0.940 7.780 1.440 ;
        RECT 9.020 1.330 9.220 1.440 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.171200 ;
    ANTENNADIFFAREA 0.853000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.970 2.890 5.230 3.010 ;
        RECT 4.970 2.400 5.740 2.890 ;
        RECT 5.480 1.555 5.740 2.400 ;
        RECT 6.500 1.555 6.760 2.890 ;
        RECT 7.055 1.555 7.345 1.580 ;
        RECT 5.480 1.395 8.720 1.555 ;
        RECT 7.055 1.370 7.345 1.395 ;
        RECT 8.560 1.165 8.720 1.395 ;
        RECT 12.000 1.165 12.260 2.190 ;
        RECT 8.495 1.005 12.880 1.165 ;
        RECT 12.280 0.555 12.540 1.005 ;
      LAYER Metal2 ;
        RECT 6.800 1.330 7.300 1.620 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
        RECT 0.180 2.400 0.440 3.560 ;
        RECT 2.190 2.400 2.450 3.560 ;
        RECT 3.070 2.400 3.330 3.560 ;
        RECT 3.950 2.400 4.210 3.560 ;
        RECT 12.110 2.400 12.370 3.560 ;
        RECT 12.990 2.400 13.250 3.560 ;
        RECT 13.870 2.400 14.130 3.560 ;
        RECT 15.880 2.400 16.140 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.360000 ;
    ANTENNADIFFAREA 1.026800 ;
    PORT
      LAYER Metal1 ;
        RECT 4.460 2.400 4.720 3.010 ;
        RECT 11.600 2.400 11.860 3.010 ;
        RECT 1.355 2.005 1.645 2.215 ;
        RECT 14.675 2.005 14.965 2.215 ;
        RECT 1.370 1.840 1.630 2.005 ;
        RECT 14.690 1.840 14.950 2.005 ;
        RECT 3.100 0.780 3.360 0.795 ;
        RECT 4.460 0.780 4.720 0.795 ;
        RECT 11.600 0.780 11.860 0.795 ;
        RECT 12.960 0.780 13.220 0.795 ;
        RECT 3.085 0.570 3.375 0.780 ;
        RECT 4.445 0.570 4.735 0.780 ;
        RECT 11.585 0.570 11.875 0.780 ;
        RECT 12.945 0.570 13.235 0.780 ;
        RECT 3.095 0.440 3.365 0.570 ;
        RECT 4.455 0.440 4.725 0.570 ;
        RECT 11.595 0.440 11.865 0.570 ;
        RECT 12.955 0.440 13.225 0.570 ;
      LAYER Metal2 ;
        RECT 1.400 1.535 1.600 2.255 ;
        RECT 3.130 0.530 3.330 1.825 ;
        RECT 4.490 0.530 4.690 2.730 ;
        RECT 11.630 0.530 11.830 2.730 ;
        RECT 12.990 0.530 13.190 1.825 ;
        RECT 14.720 1.535 14.920 2.255 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 16.320 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.750000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.605 2.190 0.895 2.215 ;
        RECT 15.425 2.190 15.715 2.215 ;
        RECT 0.520 1.990 0.980 2.190 ;
        RECT 15.340 1.990 15.800 2.190 ;
      LAYER Metal2 ;
        RECT 0.650 1.965 0.850 3.085 ;
        RECT 15.470 1.965 15.670 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 16.320 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 16.320 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.665 3.070 1.955 3.280 ;
        RECT 7.055 3.255 7.345 3.280 ;
        RECT 8.975 3.255 9.265 3.280 ;
        RECT 7.055 3.095 9.265 3.255 ;
        RECT 7.055 3.070 7.345 3.095 ;
        RECT 1.060 2.400 1.320 3.010 ;
        RECT 1.680 2.400 1.940 3.070 ;
        RECT 5.990 2.690 6.250 2.890 ;
        RECT 7.010 2.770 7.270 2.890 ;
        RECT 7.010 2.690 7.780 2.770 ;
        RECT 5.975 2.480 6.265 2.690 ;
        RECT 6.995 2.480 7.795 2.690 ;
        RECT 5.990 2.400 6.250 2.480 ;
        RECT 7.010 2.400 7.780 2.480 ;
        RECT 8.030 2.400 8.290 3.095 ;
        RECT 8.975 3.070 9.265 3.095 ;
        RECT 14.365 3.070 14.655 3.280 ;
        RECT 9.050 2.770 9.310 2.890 ;
        RECT 8.540 2.690 9.310 2.770 ;
        RECT 10.070 2.690 10.330 2.890 ;
        RECT 8.525 2.480 9.325 2.690 ;
        RECT 10.055 2.480 10.345 2.690 ;
        RECT 8.540 2.400 9.310 2.480 ;
        RECT 10.070 2.400 10.330 2.480 ;
        RECT 14.380 2.400 14.640 3.070 ;
        RECT 15.000 2.400 15.260 3.010 ;
      LAYER Metal2 ;
        RECT 1.710 3.275 1.910 3.320 ;
        RECT 7.100 3.275 7.300 3.320 ;
        RECT 1.710 3.075 7.300 3.275 ;
        RECT 1.710 3.030 1.910 3.075 ;
        RECT 7.100 3.030 7.300 3.075 ;
        RECT 9.020 3.275 9.220 3.320 ;
        RECT 14.410 3.275 14.610 3.320 ;
        RECT 9.020 3.075 14.610 3.275 ;
        RECT 9.020 3.030 9.220 3.075 ;
        RECT 14.410 3.030 14.610 3.075 ;
        RECT 6.020 2.685 6.220 2.730 ;
        RECT 7.040 2.685 7.240 2.730 ;
        RECT 7.550 2.685 7.750 2.730 ;
        RECT 6.020 2.485 7.750 2.685 ;
        RECT 6.020 2.440 6.220 2.485 ;
        RECT 7.040 2.440 7.240 2.485 ;
        RECT 7.550 2.440 7.750 2.485 ;
        RECT 8.570 2.685 8.770 2.730 ;
        RECT 9.080 2.685 9.280 2.730 ;
        RECT 10.100 2.685 10.300 2.730 ;
        RECT 8.570 2.485 10.300 2.685 ;
        RECT 8.570 2.440 8.770 2.485 ;
        RECT 9.080 2.440 9.280 2.485 ;
        RECT 10.100 2.440 10.300 2.485 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 16.320 2.200 ;
        RECT 0.000 1.160 16.320 1.360 ;
  END
END zu_pbuf
END LIBRARY

