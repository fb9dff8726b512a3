# Written by Magic's lef write from cells/zu_pmaj3.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pmaj3
  CLASS CORE ;
  FOREIGN zu_pmaj3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.000 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.110500 ;
    PORT
      LAYER Metal1 ;
        RECT 10.245 1.170 11.665 1.330 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.110500 ;
    PORT
      LAYER Metal1 ;
        RECT 12.335 1.170 13.755 1.330 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.895 0.440 11.665 0.600 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 12.335 0.440 13.105 0.600 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.205 0.805 11.665 0.965 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.221000 ;
    PORT
      LAYER Metal1 ;
        RECT 12.335 0.805 15.795 0.965 ;
    END
  END C_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.070000 ;
    ANTENNADIFFAREA 1.386000 ;
    PORT
      LAYER Metal1 ;
        RECT 18.340 2.945 18.600 3.145 ;
        RECT 4.490 1.695 4.750 2.175 ;
        RECT 16.810 2.110 17.070 2.945 ;
        RECT 17.830 2.385 18.600 2.945 ;
        RECT 17.830 2.110 18.090 2.385 ;
        RECT 12.815 2.085 13.105 2.110 ;
        RECT 13.295 2.085 13.585 2.110 ;
        RECT 12.815 1.925 13.585 2.085 ;
        RECT 12.815 1.900 13.105 1.925 ;
        RECT 13.295 1.900 13.585 1.925 ;
        RECT 16.795 1.900 17.085 2.110 ;
        RECT 17.815 1.900 18.105 2.110 ;
        RECT 10.895 1.695 11.185 1.720 ;
        RECT 2.400 1.535 11.665 1.695 ;
        RECT 2.400 0.665 2.660 1.535 ;
        RECT 4.060 0.665 4.320 1.535 ;
        RECT 10.895 1.510 11.185 1.535 ;
      LAYER Metal2 ;
        RECT 10.940 1.970 13.060 2.170 ;
        RECT 10.940 1.470 11.140 1.970 ;
        RECT 12.860 1.860 13.060 1.970 ;
        RECT 13.340 2.105 13.540 2.150 ;
        RECT 16.840 2.105 17.040 2.150 ;
        RECT 17.860 2.105 18.060 2.150 ;
        RECT 13.340 1.905 18.060 2.105 ;
        RECT 13.340 1.860 13.540 1.905 ;
        RECT 16.840 1.860 17.040 1.905 ;
        RECT 17.860 1.860 18.060 1.905 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.070000 ;
    ANTENNADIFFAREA 1.386000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.400 2.945 5.660 3.145 ;
        RECT 5.400 2.385 6.170 2.945 ;
        RECT 5.910 2.110 6.170 2.385 ;
        RECT 6.930 2.110 7.190 2.945 ;
        RECT 5.895 1.900 6.185 2.110 ;
        RECT 6.915 1.900 7.205 2.110 ;
        RECT 10.415 2.085 10.705 2.110 ;
        RECT 10.415 1.925 12.560 2.085 ;
        RECT 10.415 1.900 10.705 1.925 ;
        RECT 12.400 1.695 12.560 1.925 ;
        RECT 19.250 1.695 19.510 2.175 ;
        RECT 12.335 1.535 21.600 1.695 ;
        RECT 19.680 0.665 19.940 1.535 ;
        RECT 21.340 0.665 21.600 1.535 ;
      LAYER Metal2 ;
        RECT 5.940 2.105 6.140 2.150 ;
        RECT 6.960 2.105 7.160 2.150 ;
        RECT 10.460 2.105 10.660 2.150 ;
        RECT 5.940 1.860 10.660 2.105 ;
        RECT 6.040 1.810 10.560 1.860 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 24.000 4.000 ;
        RECT 0.610 2.385 0.870 3.560 ;
        RECT 2.620 2.385 2.880 3.560 ;
        RECT 3.500 2.385 3.760 3.560 ;
        RECT 4.380 2.385 4.640 3.560 ;
        RECT 19.360 2.385 19.620 3.560 ;
        RECT 20.240 2.385 20.500 3.560 ;
        RECT 21.120 2.385 21.380 3.560 ;
        RECT 23.130 2.385 23.390 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 24.000 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.432000 ;
    ANTENNADIFFAREA 1.764000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.890 2.385 5.150 3.145 ;
        RECT 18.850 2.385 19.110 3.145 ;
        RECT 1.785 1.990 2.075 2.200 ;
        RECT 21.925 1.990 22.215 2.200 ;
        RECT 1.800 1.825 2.060 1.990 ;
        RECT 21.940 1.825 22.200 1.990 ;
        RECT 3.230 1.100 3.490 1.325 ;
        RECT 4.890 1.100 5.150 1.325 ;
        RECT 18.850 1.100 19.110 1.325 ;
        RECT 20.510 1.100 20.770 1.325 ;
        RECT 3.215 0.890 3.505 1.100 ;
        RECT 4.875 0.890 5.165 1.100 ;
        RECT 18.835 0.890 19.125 1.100 ;
        RECT 20.495 0.890 20.785 1.100 ;
        RECT 3.230 0.440 3.490 0.890 ;
        RECT 4.890 0.440 5.150 0.890 ;
        RECT 18.850 0.440 19.110 0.890 ;
        RECT 20.510 0.440 20.770 0.890 ;
      LAYER Metal2 ;
        RECT 1.830 1.525 2.030 2.250 ;
        RECT 3.260 0.850 3.460 1.825 ;
        RECT 4.920 0.850 5.120 2.810 ;
        RECT 18.880 0.850 19.080 2.810 ;
        RECT 20.540 0.850 20.740 1.825 ;
        RECT 21.970 1.525 22.170 2.250 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 24.000 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.900000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.035 2.175 1.325 2.200 ;
        RECT 22.675 2.175 22.965 2.200 ;
        RECT 0.950 1.975 1.410 2.175 ;
        RECT 22.590 1.975 23.050 2.175 ;
      LAYER Metal2 ;
        RECT 1.080 1.950 1.280 3.085 ;
        RECT 22.720 1.950 22.920 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 24.000 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 24.000 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.490 2.385 1.750 3.145 ;
        RECT 2.095 3.130 2.385 3.340 ;
        RECT 9.975 3.315 10.265 3.340 ;
        RECT 13.735 3.315 14.025 3.340 ;
        RECT 7.950 3.130 9.230 3.290 ;
        RECT 9.975 3.155 14.025 3.315 ;
        RECT 9.975 3.130 10.265 3.155 ;
        RECT 13.735 3.130 14.025 3.155 ;
        RECT 14.770 3.130 16.050 3.290 ;
        RECT 21.615 3.130 21.905 3.340 ;
        RECT 2.110 2.385 2.370 3.130 ;
        RECT 7.950 2.945 8.210 3.130 ;
        RECT 6.420 2.770 6.680 2.945 ;
        RECT 7.440 2.770 8.210 2.945 ;
        RECT 8.460 2.770 8.720 2.950 ;
        RECT 6.405 2.560 6.695 2.770 ;
        RECT 7.425 2.560 8.210 2.770 ;
        RECT 8.445 2.560 8.735 2.770 ;
        RECT 6.420 2.385 6.680 2.560 ;
        RECT 7.440 2.530 8.210 2.560 ;
        RECT 7.440 2.385 7.700 2.530 ;
        RECT 8.460 2.290 8.720 2.560 ;
        RECT 8.970 2.530 9.230 3.130 ;
        RECT 9.480 2.290 9.740 2.950 ;
        RECT 9.990 2.530 10.250 3.130 ;
        RECT 10.500 2.770 10.760 2.950 ;
        RECT 13.240 2.770 13.500 2.950 ;
        RECT 10.485 2.560 10.775 2.770 ;
        RECT 13.225 2.560 13.515 2.770 ;
        RECT 10.500 2.290 10.760 2.560 ;
        RECT 13.240 2.290 13.500 2.560 ;
        RECT 13.750 2.530 14.010 3.130 ;
        RECT 14.260 2.290 14.520 2.950 ;
        RECT 14.770 2.530 15.030 3.130 ;
        RECT 15.280 2.770 15.540 2.950 ;
        RECT 15.790 2.945 16.050 3.130 ;
        RECT 15.790 2.770 16.560 2.945 ;
        RECT 17.320 2.770 17.580 2.945 ;
        RECT 15.265 2.560 15.555 2.770 ;
        RECT 15.790 2.560 16.575 2.770 ;
        RECT 17.305 2.560 17.595 2.770 ;
        RECT 15.280 2.290 15.540 2.560 ;
        RECT 15.790 2.530 16.560 2.560 ;
        RECT 16.300 2.385 16.560 2.530 ;
        RECT 17.320 2.385 17.580 2.560 ;
        RECT 21.630 2.385 21.890 3.130 ;
        RECT 22.250 2.385 22.510 3.145 ;
      LAYER Metal2 ;
        RECT 2.140 3.335 2.340 3.380 ;
        RECT 10.020 3.335 10.220 3.380 ;
        RECT 2.140 3.135 10.220 3.335 ;
        RECT 2.140 3.090 2.340 3.135 ;
        RECT 10.020 3.090 10.220 3.135 ;
        RECT 13.780 3.335 13.980 3.380 ;
        RECT 21.660 3.335 21.860 3.380 ;
        RECT 13.780 3.135 21.860 3.335 ;
        RECT 13.780 3.090 13.980 3.135 ;
        RECT 21.660 3.090 21.860 3.135 ;
        RECT 6.450 2.765 6.650 2.810 ;
        RECT 7.470 2.765 7.670 2.810 ;
        RECT 6.450 2.565 7.670 2.765 ;
        RECT 6.450 2.520 6.650 2.565 ;
        RECT 7.470 2.520 7.670 2.565 ;
        RECT 8.490 2.765 8.690 2.810 ;
        RECT 10.530 2.765 10.730 2.810 ;
        RECT 8.490 2.565 10.730 2.765 ;
        RECT 8.490 2.520 8.690 2.565 ;
        RECT 10.530 2.520 10.730 2.565 ;
        RECT 13.270 2.765 13.470 2.810 ;
        RECT 15.310 2.765 15.510 2.810 ;
        RECT 13.270 2.565 15.510 2.765 ;
        RECT 13.270 2.520 13.470 2.565 ;
        RECT 15.310 2.520 15.510 2.565 ;
        RECT 16.330 2.765 16.530 2.810 ;
        RECT 17.350 2.765 17.550 2.810 ;
        RECT 16.330 2.565 17.550 2.765 ;
        RECT 16.330 2.520 16.530 2.565 ;
        RECT 17.350 2.520 17.550 2.565 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 24.000 2.200 ;
        RECT 0.000 1.160 24.000 1.360 ;
  END
END zu_pmaj3
END LIBRARY

