# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.066300 ;
    PORT
      LAYER Metal1 ;
        RECT 7.535 2.030 8.515 2.190 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.066300 ;
    PORT
      LAYER Metal1 ;
        RECT 8.765 2.030 9.745 2.190 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.171200 ;
    ANTENNADIFFAREA 0.853000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.920 2.890 12.180 3.010 ;
        RECT 4.190 1.165 4.450 2.190 ;
        RECT 9.455 1.555 9.745 1.580 ;
        RECT 10.390 1.555 10.650 2.890 ;
        RECT 11.410 2.400 12.180 2.890 ;
        RECT 11.410 1.555 11.670 2.400 ;
        RECT 9.455 1.395 11.670 1.555 ;
        RECT 9.455 1.370 9.745 1.395 ;
        RECT 8.015 1.165 8.305 1.190 ;
        RECT 3.570 1.005 8.305 1.165 ;
        RECT 3.910 0.555 4.170 1.005 ;
        RECT 8.015 0.980 8.305 1.005 ;
      LAYER Metal2 ;
        RECT 8.060 1.440 9.700 1.640 ;
        RECT 8.060 0.940 8.260 1.440 ;
        RECT 9.500 1.330 9.700 1.440 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.171200 ;
    ANTENNADIFFAREA 0.853000 ;
    PORT
      LAYER Metal1 ;
        RECT 5.100 2.890 5.360 3.010 ;
        RECT 5.100 2.400 5.870 2.890 ;
        RECT 5.610 1.555 5.870 2.400 ;
        RECT 6.630 1.555 6.890 2.890 ;
        RECT 7.535 1.555 7.825 1.580 ;
        RECT 5.610 1.395 9.200 1.555 ;
        RECT 7.535 1.370 7.825 1.395 ;
        RECT 9.040 1.165 9.200 1.395 ;
        RECT 12.830 1.165 13.090 2.190 ;
        RECT 8.975 1.005 13.710 1.165 ;
        RECT 13.110 0.555 13.370 1.005 ;
      LAYER Metal2 ;
        RECT 7.280 1.330 7.780 1.620 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
        RECT 0.310 2.400 0.570 3.560 ;
        RECT 2.320 2.400 2.580 3.560 ;
        RECT 3.200 2.400 3.460 3.560 ;
        RECT 4.080 2.400 4.340 3.560 ;
        RECT 12.940 2.400 13.200 3.560 ;
        RECT 13.820 2.400 14.080 3.560 ;
        RECT 14.700 2.400 14.960 3.560 ;
        RECT 16.710 2.400 16.970 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.360000 ;
    ANTENNADIFFAREA 1.026800 ;
    PORT
      LAYER Metal1 ;
        RECT 4.590 2.400 4.850 3.010 ;
        RECT 12.430 2.400 12.690 3.010 ;
        RECT 1.485 2.005 1.775 2.215 ;
        RECT 15.505 2.005 15.795 2.215 ;
        RECT 1.500 1.840 1.760 2.005 ;
        RECT 15.520 1.840 15.780 2.005 ;
        RECT 3.230 0.780 3.490 0.795 ;
        RECT 4.590 0.780 4.850 0.795 ;
        RECT 12.430 0.780 12.690 0.795 ;
        RECT 13.790 0.780 14.050 0.795 ;
        RECT 3.215 0.570 3.505 0.780 ;
        RECT 4.575 0.570 4.865 0.780 ;
        RECT 12.415 0.570 12.705 0.780 ;
        RECT 13.775 0.570 14.065 0.780 ;
        RECT 3.225 0.440 3.495 0.570 ;
        RECT 4.585 0.440 4.855 0.570 ;
        RECT 12.425 0.440 12.695 0.570 ;
        RECT 13.785 0.440 14.055 0.570 ;
      LAYER Metal2 ;
        RECT 1.530 1.535 1.730 2.255 ;
        RECT 3.260 0.530 3.460 1.825 ;
        RECT 4.620 0.530 4.820 2.730 ;
        RECT 12.460 0.530 12.660 2.730 ;
        RECT 13.820 0.530 14.020 1.825 ;
        RECT 15.550 1.535 15.750 2.255 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 17.280 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.750000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 2.190 1.025 2.215 ;
        RECT 16.255 2.190 16.545 2.215 ;
        RECT 0.650 1.990 1.110 2.190 ;
        RECT 16.170 1.990 16.630 2.190 ;
      LAYER Metal2 ;
        RECT 0.780 1.965 0.980 3.085 ;
        RECT 16.300 1.965 16.500 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 17.280 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 17.280 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.795 3.070 2.085 3.280 ;
        RECT 7.535 3.255 7.825 3.280 ;
        RECT 9.455 3.255 9.745 3.280 ;
        RECT 7.535 3.095 9.745 3.255 ;
        RECT 7.535 3.070 7.825 3.095 ;
        RECT 1.190 2.400 1.450 3.010 ;
        RECT 1.810 2.400 2.070 3.070 ;
        RECT 6.120 2.690 6.380 2.890 ;
        RECT 7.140 2.770 7.400 2.890 ;
        RECT 7.140 2.690 8.260 2.770 ;
        RECT 6.105 2.480 6.395 2.690 ;
        RECT 7.125 2.480 8.260 2.690 ;
        RECT 6.120 2.400 6.380 2.480 ;
        RECT 7.140 2.400 8.260 2.480 ;
        RECT 8.510 2.400 8.770 3.095 ;
        RECT 9.455 3.070 9.745 3.095 ;
        RECT 15.195 3.070 15.485 3.280 ;
        RECT 9.880 2.770 10.140 2.890 ;
        RECT 9.020 2.690 10.140 2.770 ;
        RECT 10.900 2.690 11.160 2.890 ;
        RECT 9.020 2.480 10.155 2.690 ;
        RECT 10.885 2.480 11.175 2.690 ;
        RECT 9.020 2.400 10.140 2.480 ;
        RECT 10.900 2.400 11.160 2.480 ;
        RECT 15.210 2.400 15.470 3.070 ;
        RECT 15.830 2.400 16.090 3.010 ;
      LAYER Metal2 ;
        RECT 1.840 3.275 2.040 3.320 ;
        RECT 7.580 3.275 7.780 3.320 ;
        RECT 1.840 3.075 7.780 3.275 ;
        RECT 1.840 3.030 2.040 3.075 ;
        RECT 7.580 3.030 7.780 3.075 ;
        RECT 9.500 3.275 9.700 3.320 ;
        RECT 15.240 3.275 15.440 3.320 ;
        RECT 9.500 3.075 15.440 3.275 ;
        RECT 9.500 3.030 9.700 3.075 ;
        RECT 15.240 3.030 15.440 3.075 ;
        RECT 6.150 2.685 6.350 2.730 ;
        RECT 7.170 2.685 7.370 2.730 ;
        RECT 6.150 2.485 7.370 2.685 ;
        RECT 6.150 2.440 6.350 2.485 ;
        RECT 7.170 2.440 7.370 2.485 ;
        RECT 9.910 2.685 10.110 2.730 ;
        RECT 10.930 2.685 11.130 2.730 ;
        RECT 9.910 2.485 11.130 2.685 ;
        RECT 9.910 2.440 10.110 2.485 ;
        RECT 10.930 2.440 11.130 2.485 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 17.280 2.200 ;
        RECT 0.000 1.160 17.280 1.360 ;
  END
END zu_pbuf
END LIBRARY

