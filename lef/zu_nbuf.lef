# Written by Magic's lef write from cells/zu_nbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_nbuf
  CLASS CORE ;
  FOREIGN zu_nbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 1.740 2.050 1.950 ;
        RECT 1.775 1.580 2.545 1.740 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.039000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.550 1.740 7.810 1.950 ;
        RECT 7.055 1.580 7.825 1.740 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378200 ;
    ANTENNADIFFAREA 0.619600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.960 2.220 4.220 2.990 ;
        RECT 2.835 2.060 4.475 2.220 ;
        RECT 2.835 1.765 3.095 2.060 ;
        RECT 2.820 1.555 3.110 1.765 ;
        RECT 5.315 1.210 6.085 1.370 ;
        RECT 3.610 1.000 3.900 1.025 ;
        RECT 5.315 1.000 5.575 1.210 ;
        RECT 3.610 0.840 5.575 1.000 ;
        RECT 3.610 0.815 3.900 0.840 ;
        RECT 5.825 0.800 6.085 1.210 ;
      LAYER Metal2 ;
        RECT 2.865 1.020 3.065 1.805 ;
        RECT 3.655 1.020 3.855 1.065 ;
        RECT 2.865 0.820 3.855 1.020 ;
        RECT 3.655 0.775 3.855 0.820 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.378200 ;
    ANTENNADIFFAREA 0.619600 ;
    PORT
      LAYER Metal1 ;
        RECT 4.980 2.220 5.240 2.990 ;
        RECT 4.725 2.060 5.495 2.220 ;
        RECT 4.980 1.740 5.240 2.060 ;
        RECT 3.625 1.580 6.365 1.740 ;
        RECT 3.625 1.370 3.885 1.580 ;
        RECT 3.115 1.210 3.885 1.370 ;
        RECT 3.115 0.800 3.375 1.210 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 0.220 0.575 1.370 ;
        RECT 0.000 -0.220 8.640 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.060000 ;
    ANTENNADIFFAREA 0.946000 ;
    PORT
      LAYER Metal1 ;
        RECT 3.450 3.170 5.750 3.330 ;
        RECT 3.450 2.430 3.710 3.170 ;
        RECT 4.470 2.430 4.730 3.170 ;
        RECT 5.490 2.430 5.750 3.170 ;
        RECT 1.245 1.765 1.505 1.950 ;
        RECT 1.230 1.555 1.520 1.765 ;
        RECT 4.455 1.370 4.745 1.395 ;
        RECT 4.215 1.210 4.985 1.370 ;
        RECT 4.455 1.185 4.745 1.210 ;
      LAYER Metal2 ;
        RECT 1.275 1.310 1.475 2.035 ;
        RECT 4.500 1.145 4.700 2.855 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 8.640 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.840 8.640 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.078000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 1.765 0.895 1.950 ;
        RECT 0.620 1.555 0.910 1.765 ;
      LAYER Metal2 ;
        RECT 0.665 0.695 0.865 1.805 ;
      LAYER Metal3 ;
        RECT 0.000 0.740 8.640 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 0.955 0.840 1.215 1.370 ;
        RECT 1.535 0.620 1.795 1.370 ;
        RECT 2.045 1.210 2.815 1.370 ;
        RECT 2.555 0.800 2.815 1.210 ;
        RECT 6.385 1.210 7.555 1.370 ;
        RECT 6.385 0.800 6.645 1.210 ;
        RECT 7.805 0.620 8.065 1.370 ;
        RECT 1.535 0.460 8.065 0.620 ;
  END
END zu_nbuf
END LIBRARY

