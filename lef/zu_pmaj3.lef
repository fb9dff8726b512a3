# Written by Magic's lef write from cells/zu_pmaj3.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pmaj3
  CLASS CORE ;
  FOREIGN zu_pmaj3 ;
  ORIGIN 0.000 0.000 ;
  SIZE 18.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 7.535 1.170 8.785 1.330 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 9.455 1.170 10.705 1.330 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088400 ;
    PORT
      LAYER Metal1 ;
        RECT 5.835 0.805 8.785 0.965 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088400 ;
    PORT
      LAYER Metal1 ;
        RECT 9.455 0.805 12.405 0.965 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088400 ;
    PORT
      LAYER Metal1 ;
        RECT 6.345 0.440 8.785 0.600 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.088400 ;
    PORT
      LAYER Metal1 ;
        RECT 9.455 0.440 11.895 0.600 ;
    END
  END C_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.620000 ;
    ANTENNADIFFAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 13.420 2.565 13.680 2.965 ;
        RECT 13.420 2.405 14.190 2.565 ;
        RECT 3.140 1.695 3.400 2.195 ;
        RECT 13.420 2.110 13.680 2.405 ;
        RECT 9.935 2.085 10.225 2.110 ;
        RECT 10.415 2.085 10.705 2.110 ;
        RECT 9.935 1.925 10.705 2.085 ;
        RECT 9.935 1.900 10.225 1.925 ;
        RECT 10.415 1.900 10.705 1.925 ;
        RECT 13.405 1.900 13.695 2.110 ;
        RECT 8.015 1.695 8.305 1.720 ;
        RECT 3.140 1.535 8.785 1.695 ;
        RECT 4.220 1.165 4.480 1.535 ;
        RECT 8.015 1.510 8.305 1.535 ;
      LAYER Metal2 ;
        RECT 8.060 1.970 10.180 2.170 ;
        RECT 8.060 1.470 8.260 1.970 ;
        RECT 9.980 1.860 10.180 1.970 ;
        RECT 10.460 2.105 10.660 2.150 ;
        RECT 13.450 2.105 13.650 2.150 ;
        RECT 10.460 1.905 13.650 2.105 ;
        RECT 10.460 1.860 10.660 1.905 ;
        RECT 13.450 1.860 13.650 1.905 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.620000 ;
    ANTENNADIFFAREA 0.442000 ;
    PORT
      LAYER Metal1 ;
        RECT 4.560 2.565 4.820 2.965 ;
        RECT 4.050 2.405 4.820 2.565 ;
        RECT 4.560 2.110 4.820 2.405 ;
        RECT 4.545 1.900 4.835 2.110 ;
        RECT 7.535 2.085 7.825 2.110 ;
        RECT 7.535 1.925 9.680 2.085 ;
        RECT 7.535 1.900 7.825 1.925 ;
        RECT 9.520 1.695 9.680 1.925 ;
        RECT 14.840 1.695 15.100 2.195 ;
        RECT 9.455 1.535 15.100 1.695 ;
        RECT 13.760 1.165 14.020 1.535 ;
      LAYER Metal2 ;
        RECT 4.590 2.105 4.790 2.150 ;
        RECT 7.580 2.105 7.780 2.150 ;
        RECT 4.590 1.860 7.780 2.105 ;
        RECT 4.690 1.760 7.680 1.860 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 18.240 4.000 ;
        RECT 0.140 2.405 0.400 3.560 ;
        RECT 2.150 2.405 2.410 3.560 ;
        RECT 3.030 2.405 3.290 3.560 ;
        RECT 14.950 2.405 15.210 3.560 ;
        RECT 15.830 2.405 16.090 3.560 ;
        RECT 17.840 2.405 18.100 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 18.240 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.144000 ;
    ANTENNADIFFAREA 0.408000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.540 2.405 3.800 2.755 ;
        RECT 14.440 2.405 14.700 2.755 ;
        RECT 3.565 2.340 3.775 2.405 ;
        RECT 14.465 2.340 14.675 2.405 ;
        RECT 1.315 2.010 1.605 2.220 ;
        RECT 16.635 2.010 16.925 2.220 ;
        RECT 1.330 1.845 1.590 2.010 ;
        RECT 16.650 1.845 16.910 2.010 ;
        RECT 3.525 1.140 3.815 1.350 ;
        RECT 14.425 1.140 14.715 1.350 ;
        RECT 3.540 0.440 3.800 1.140 ;
        RECT 14.440 0.440 14.700 1.140 ;
      LAYER Metal2 ;
        RECT 1.360 1.535 1.560 2.260 ;
        RECT 3.570 1.100 3.770 2.630 ;
        RECT 14.470 1.100 14.670 2.630 ;
        RECT 16.680 1.535 16.880 2.260 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 18.240 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.300000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 2.195 0.855 2.220 ;
        RECT 17.385 2.195 17.675 2.220 ;
        RECT 0.480 1.995 0.940 2.195 ;
        RECT 17.300 1.995 17.760 2.195 ;
      LAYER Metal2 ;
        RECT 0.610 1.970 0.810 3.085 ;
        RECT 17.430 1.970 17.630 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 18.240 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 18.240 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.625 3.145 1.915 3.355 ;
        RECT 7.605 3.330 7.895 3.355 ;
        RECT 10.345 3.330 10.635 3.355 ;
        RECT 7.605 3.170 10.635 3.330 ;
        RECT 7.605 3.145 7.895 3.170 ;
        RECT 10.345 3.145 10.635 3.170 ;
        RECT 16.325 3.145 16.615 3.355 ;
        RECT 1.020 2.405 1.280 2.755 ;
        RECT 1.640 2.405 1.900 3.145 ;
        RECT 5.070 2.605 5.330 2.965 ;
        RECT 6.090 2.790 8.390 2.950 ;
        RECT 5.565 2.605 5.855 2.610 ;
        RECT 5.070 2.405 5.855 2.605 ;
        RECT 6.090 2.405 6.350 2.790 ;
        RECT 5.565 2.290 5.855 2.405 ;
        RECT 6.585 2.290 6.875 2.610 ;
        RECT 7.095 2.290 7.385 2.605 ;
        RECT 7.605 2.290 7.895 2.610 ;
        RECT 8.130 2.405 8.390 2.790 ;
        RECT 9.850 2.790 12.150 2.950 ;
        RECT 9.850 2.405 10.110 2.790 ;
        RECT 10.345 2.290 10.635 2.610 ;
        RECT 10.855 2.290 11.145 2.605 ;
        RECT 11.365 2.290 11.655 2.610 ;
        RECT 11.890 2.405 12.150 2.790 ;
        RECT 12.385 2.605 12.675 2.610 ;
        RECT 12.910 2.605 13.170 2.965 ;
        RECT 12.385 2.405 13.170 2.605 ;
        RECT 16.340 2.405 16.600 3.145 ;
        RECT 16.960 2.405 17.220 2.755 ;
        RECT 12.385 2.290 12.675 2.405 ;
      LAYER Metal2 ;
        RECT 1.670 3.350 1.870 3.395 ;
        RECT 7.650 3.350 7.850 3.395 ;
        RECT 1.670 3.150 7.850 3.350 ;
        RECT 1.670 3.105 1.870 3.150 ;
        RECT 5.610 2.605 5.810 2.650 ;
        RECT 6.630 2.605 6.830 2.650 ;
        RECT 5.610 2.405 6.830 2.605 ;
        RECT 5.610 2.360 5.810 2.405 ;
        RECT 6.630 2.360 6.830 2.405 ;
        RECT 7.650 2.360 7.850 3.150 ;
        RECT 10.390 3.350 10.590 3.395 ;
        RECT 16.370 3.350 16.570 3.395 ;
        RECT 10.390 3.150 16.570 3.350 ;
        RECT 10.390 2.360 10.590 3.150 ;
        RECT 16.370 3.105 16.570 3.150 ;
        RECT 11.410 2.605 11.610 2.650 ;
        RECT 12.430 2.605 12.630 2.650 ;
        RECT 11.410 2.405 12.630 2.605 ;
        RECT 11.410 2.360 11.610 2.405 ;
        RECT 12.430 2.360 12.630 2.405 ;
      LAYER Metal3 ;
        RECT 0.000 2.000 18.240 2.200 ;
        RECT 0.000 1.160 18.240 1.360 ;
  END
END zu_pmaj3
END LIBRARY

