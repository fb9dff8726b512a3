# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 1.440 8.035 1.600 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.285 1.440 9.265 1.600 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.014000 ;
    ANTENNADIFFAREA 0.629000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.260 2.625 3.520 3.145 ;
        RECT 4.280 2.625 4.540 3.145 ;
        RECT 7.535 2.625 7.825 2.650 ;
        RECT 3.260 2.465 7.825 2.625 ;
        RECT 4.390 1.440 4.650 2.465 ;
        RECT 7.535 2.440 7.825 2.465 ;
        RECT 8.975 2.235 9.265 2.260 ;
        RECT 8.975 2.075 10.940 2.235 ;
        RECT 8.975 2.050 9.265 2.075 ;
        RECT 9.610 0.970 9.870 2.075 ;
        RECT 10.680 0.920 10.940 2.075 ;
      LAYER Metal2 ;
        RECT 7.580 2.190 7.780 2.690 ;
        RECT 9.020 2.190 9.220 2.300 ;
        RECT 7.580 1.990 9.220 2.190 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.014000 ;
    ANTENNADIFFAREA 0.629000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.780 2.625 12.040 3.145 ;
        RECT 12.800 2.625 13.060 3.145 ;
        RECT 8.495 2.465 13.060 2.625 ;
        RECT 7.055 2.235 7.345 2.260 ;
        RECT 8.560 2.235 8.720 2.465 ;
        RECT 5.380 2.075 8.720 2.235 ;
        RECT 5.380 0.920 5.640 2.075 ;
        RECT 6.450 0.970 6.710 2.075 ;
        RECT 7.055 2.050 7.345 2.075 ;
        RECT 11.670 1.440 11.930 2.465 ;
      LAYER Metal2 ;
        RECT 6.800 2.010 7.300 2.300 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.550 0.220 0.810 1.230 ;
        RECT 2.520 0.220 2.780 1.230 ;
        RECT 3.400 0.220 3.660 1.230 ;
        RECT 4.280 0.220 4.540 1.230 ;
        RECT 11.780 0.220 12.040 1.230 ;
        RECT 12.660 0.220 12.920 1.230 ;
        RECT 13.540 0.220 13.800 1.230 ;
        RECT 15.510 0.220 15.770 1.230 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.180000 ;
    ANTENNADIFFAREA 0.954000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.770 3.095 4.030 3.340 ;
        RECT 4.790 3.095 5.050 3.340 ;
        RECT 11.270 3.095 11.530 3.340 ;
        RECT 12.290 3.095 12.550 3.340 ;
        RECT 3.755 2.885 4.045 3.095 ;
        RECT 4.775 2.885 5.065 3.095 ;
        RECT 11.255 2.885 11.545 3.095 ;
        RECT 12.275 2.885 12.565 3.095 ;
        RECT 3.770 2.835 4.030 2.885 ;
        RECT 4.790 2.835 5.050 2.885 ;
        RECT 11.270 2.835 11.530 2.885 ;
        RECT 12.290 2.835 12.550 2.885 ;
        RECT 1.720 1.625 1.980 1.790 ;
        RECT 14.340 1.625 14.600 1.790 ;
        RECT 1.705 1.415 1.995 1.625 ;
        RECT 14.325 1.415 14.615 1.625 ;
        RECT 4.815 1.230 5.025 1.295 ;
        RECT 11.295 1.230 11.505 1.295 ;
        RECT 4.790 0.880 5.050 1.230 ;
        RECT 11.270 0.880 11.530 1.230 ;
      LAYER Metal2 ;
        RECT 1.750 1.240 1.950 1.965 ;
        RECT 3.800 1.535 4.000 3.135 ;
        RECT 4.820 1.005 5.020 3.135 ;
        RECT 11.300 1.005 11.500 3.135 ;
        RECT 12.320 1.535 12.520 3.135 ;
        RECT 14.370 1.240 14.570 1.965 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 16.320 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 16.320 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.450000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 1.440 1.350 1.640 ;
        RECT 14.970 1.440 15.430 1.640 ;
        RECT 0.975 1.415 1.265 1.440 ;
        RECT 15.055 1.415 15.345 1.440 ;
      LAYER Metal2 ;
        RECT 1.020 0.695 1.220 1.665 ;
        RECT 15.100 0.695 15.300 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 16.320 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.430 0.880 1.690 1.230 ;
        RECT 2.010 0.700 2.270 1.230 ;
        RECT 5.875 1.045 6.165 1.255 ;
        RECT 6.995 1.230 7.285 1.255 ;
        RECT 7.505 1.230 7.795 1.255 ;
        RECT 8.525 1.230 8.815 1.255 ;
        RECT 9.035 1.230 9.325 1.255 ;
        RECT 6.995 1.070 7.795 1.230 ;
        RECT 6.995 1.045 7.285 1.070 ;
        RECT 7.505 1.045 7.795 1.070 ;
        RECT 5.890 0.880 6.150 1.045 ;
        RECT 7.010 0.970 7.270 1.045 ;
        RECT 1.995 0.490 2.285 0.700 ;
        RECT 7.055 0.675 7.345 0.700 ;
        RECT 8.030 0.675 8.290 1.230 ;
        RECT 8.525 1.070 9.325 1.230 ;
        RECT 8.525 1.045 8.815 1.070 ;
        RECT 9.035 1.045 9.325 1.070 ;
        RECT 10.155 1.045 10.445 1.255 ;
        RECT 9.050 0.970 9.310 1.045 ;
        RECT 10.170 0.880 10.430 1.045 ;
        RECT 14.050 0.700 14.310 1.230 ;
        RECT 14.630 0.880 14.890 1.230 ;
        RECT 8.975 0.675 9.265 0.700 ;
        RECT 7.055 0.515 9.265 0.675 ;
        RECT 7.055 0.490 7.345 0.515 ;
        RECT 8.975 0.490 9.265 0.515 ;
        RECT 14.035 0.490 14.325 0.700 ;
      LAYER Metal2 ;
        RECT 5.920 1.250 6.120 1.295 ;
        RECT 7.040 1.250 7.240 1.295 ;
        RECT 7.550 1.250 7.750 1.295 ;
        RECT 5.920 1.050 7.750 1.250 ;
        RECT 5.920 1.005 6.120 1.050 ;
        RECT 7.040 1.005 7.240 1.050 ;
        RECT 7.550 1.005 7.750 1.050 ;
        RECT 8.570 1.250 8.770 1.295 ;
        RECT 9.080 1.250 9.280 1.295 ;
        RECT 10.200 1.250 10.400 1.295 ;
        RECT 8.570 1.050 10.400 1.250 ;
        RECT 8.570 1.005 8.770 1.050 ;
        RECT 9.080 1.005 9.280 1.050 ;
        RECT 10.200 1.005 10.400 1.050 ;
        RECT 2.040 0.695 2.240 0.740 ;
        RECT 7.100 0.695 7.300 0.740 ;
        RECT 2.040 0.495 7.300 0.695 ;
        RECT 2.040 0.450 2.240 0.495 ;
        RECT 7.100 0.450 7.300 0.495 ;
        RECT 9.020 0.695 9.220 0.740 ;
        RECT 14.080 0.695 14.280 0.740 ;
        RECT 9.020 0.495 14.280 0.695 ;
        RECT 9.020 0.450 9.220 0.495 ;
        RECT 14.080 0.450 14.280 0.495 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 16.320 2.200 ;
        RECT 0.000 1.160 16.320 1.360 ;
  END
END zu_nbuf
END LIBRARY

