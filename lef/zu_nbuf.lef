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
        RECT 2.910 2.625 3.170 3.145 ;
        RECT 3.930 2.625 4.190 3.145 ;
        RECT 7.535 2.625 7.825 2.650 ;
        RECT 2.910 2.465 7.825 2.625 ;
        RECT 4.040 1.440 4.300 2.465 ;
        RECT 7.535 2.440 7.825 2.465 ;
        RECT 8.975 2.235 9.265 2.260 ;
        RECT 8.975 2.075 11.290 2.235 ;
        RECT 8.975 2.050 9.265 2.075 ;
        RECT 9.960 0.970 10.220 2.075 ;
        RECT 11.030 0.920 11.290 2.075 ;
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
        RECT 12.130 2.625 12.390 3.145 ;
        RECT 13.150 2.625 13.410 3.145 ;
        RECT 8.495 2.465 13.410 2.625 ;
        RECT 7.055 2.235 7.345 2.260 ;
        RECT 8.560 2.235 8.720 2.465 ;
        RECT 5.030 2.075 8.720 2.235 ;
        RECT 5.030 0.920 5.290 2.075 ;
        RECT 6.100 0.970 6.360 2.075 ;
        RECT 7.055 2.050 7.345 2.075 ;
        RECT 12.020 1.440 12.280 2.465 ;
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
        RECT 0.200 0.220 0.460 1.230 ;
        RECT 2.170 0.220 2.430 1.230 ;
        RECT 3.050 0.220 3.310 1.230 ;
        RECT 3.930 0.220 4.190 1.230 ;
        RECT 12.130 0.220 12.390 1.230 ;
        RECT 13.010 0.220 13.270 1.230 ;
        RECT 13.890 0.220 14.150 1.230 ;
        RECT 15.860 0.220 16.120 1.230 ;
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
        RECT 3.420 3.095 3.680 3.340 ;
        RECT 4.440 3.095 4.700 3.340 ;
        RECT 11.620 3.095 11.880 3.340 ;
        RECT 12.640 3.095 12.900 3.340 ;
        RECT 3.405 2.885 3.695 3.095 ;
        RECT 4.425 2.885 4.715 3.095 ;
        RECT 11.605 2.885 11.895 3.095 ;
        RECT 12.625 2.885 12.915 3.095 ;
        RECT 3.420 2.835 3.680 2.885 ;
        RECT 4.440 2.835 4.700 2.885 ;
        RECT 11.620 2.835 11.880 2.885 ;
        RECT 12.640 2.835 12.900 2.885 ;
        RECT 1.370 1.625 1.630 1.790 ;
        RECT 14.690 1.625 14.950 1.790 ;
        RECT 1.355 1.415 1.645 1.625 ;
        RECT 14.675 1.415 14.965 1.625 ;
        RECT 4.465 1.230 4.675 1.295 ;
        RECT 11.645 1.230 11.855 1.295 ;
        RECT 4.440 0.880 4.700 1.230 ;
        RECT 11.620 0.880 11.880 1.230 ;
      LAYER Metal2 ;
        RECT 1.400 1.240 1.600 1.965 ;
        RECT 3.450 1.535 3.650 3.135 ;
        RECT 4.470 1.005 4.670 3.135 ;
        RECT 11.650 1.005 11.850 3.135 ;
        RECT 12.670 1.535 12.870 3.135 ;
        RECT 14.720 1.240 14.920 1.965 ;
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
        RECT 0.540 1.440 1.000 1.640 ;
        RECT 15.320 1.440 15.780 1.640 ;
        RECT 0.625 1.415 0.915 1.440 ;
        RECT 15.405 1.415 15.695 1.440 ;
      LAYER Metal2 ;
        RECT 0.670 0.695 0.870 1.665 ;
        RECT 15.450 0.695 15.650 1.665 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 16.320 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.080 0.880 1.340 1.230 ;
        RECT 1.660 0.700 1.920 1.230 ;
        RECT 5.525 1.045 5.815 1.255 ;
        RECT 6.645 1.230 6.935 1.255 ;
        RECT 9.385 1.230 9.675 1.255 ;
        RECT 6.645 1.070 7.780 1.230 ;
        RECT 6.645 1.045 6.935 1.070 ;
        RECT 5.540 0.880 5.800 1.045 ;
        RECT 6.660 0.970 6.920 1.045 ;
        RECT 1.645 0.490 1.935 0.700 ;
        RECT 7.055 0.675 7.345 0.700 ;
        RECT 8.030 0.675 8.290 1.230 ;
        RECT 8.540 1.070 9.675 1.230 ;
        RECT 9.385 1.045 9.675 1.070 ;
        RECT 10.505 1.045 10.795 1.255 ;
        RECT 9.400 0.970 9.660 1.045 ;
        RECT 10.520 0.880 10.780 1.045 ;
        RECT 14.400 0.700 14.660 1.230 ;
        RECT 14.980 0.880 15.240 1.230 ;
        RECT 8.975 0.675 9.265 0.700 ;
        RECT 7.055 0.515 9.265 0.675 ;
        RECT 7.055 0.490 7.345 0.515 ;
        RECT 8.975 0.490 9.265 0.515 ;
        RECT 14.385 0.490 14.675 0.700 ;
      LAYER Metal2 ;
        RECT 5.570 1.250 5.770 1.295 ;
        RECT 6.690 1.250 6.890 1.295 ;
        RECT 5.570 1.050 6.890 1.250 ;
        RECT 5.570 1.005 5.770 1.050 ;
        RECT 6.690 1.005 6.890 1.050 ;
        RECT 9.430 1.250 9.630 1.295 ;
        RECT 10.550 1.250 10.750 1.295 ;
        RECT 9.430 1.050 10.750 1.250 ;
        RECT 9.430 1.005 9.630 1.050 ;
        RECT 10.550 1.005 10.750 1.050 ;
        RECT 1.690 0.695 1.890 0.740 ;
        RECT 7.100 0.695 7.300 0.740 ;
        RECT 1.690 0.495 7.300 0.695 ;
        RECT 1.690 0.450 1.890 0.495 ;
        RECT 7.100 0.450 7.300 0.495 ;
        RECT 9.020 0.695 9.220 0.740 ;
        RECT 14.430 0.695 14.630 0.740 ;
        RECT 9.020 0.495 14.630 0.695 ;
        RECT 9.020 0.450 9.220 0.495 ;
        RECT 14.430 0.450 14.630 0.495 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 16.320 2.200 ;
        RECT 0.000 1.160 16.320 1.360 ;
  END
END zu_nbuf
END LIBRARY

