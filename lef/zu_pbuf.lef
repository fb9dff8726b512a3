# Written by Magic's lef write from cells/zu_pbuf.tcl (cells/lib/make_cell.tcl). Do not edit.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO zu_pbuf
  CLASS CORE ;
  FOREIGN zu_pbuf ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 1.840 7.345 2.000 ;
        RECT 7.070 1.500 7.330 1.840 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.044200 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.840 2.545 2.000 ;
        RECT 1.790 1.500 2.050 1.840 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.539000 ;
    ANTENNADIFFAREA 0.693600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.065 2.370 3.325 2.985 ;
        RECT 3.065 2.210 3.835 2.370 ;
        RECT 3.575 2.000 3.835 2.210 ;
        RECT 3.575 1.840 6.130 2.000 ;
        RECT 5.220 1.520 5.480 1.840 ;
        RECT 4.680 1.360 5.480 1.520 ;
        RECT 5.220 0.550 5.480 1.360 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.539000 ;
    ANTENNADIFFAREA 0.693600 ;
    PORT
      LAYER Metal1 ;
        RECT 3.560 2.740 3.850 2.765 ;
        RECT 3.560 2.580 5.365 2.740 ;
        RECT 3.560 2.555 3.850 2.580 ;
        RECT 5.105 2.370 5.365 2.580 ;
        RECT 5.615 2.370 5.875 2.985 ;
        RECT 5.105 2.210 5.875 2.370 ;
        RECT 2.795 1.815 3.085 2.025 ;
        RECT 2.810 1.520 3.070 1.815 ;
        RECT 2.810 1.360 4.260 1.520 ;
        RECT 3.460 0.550 3.720 1.360 ;
      LAYER Metal2 ;
        RECT 3.605 2.760 3.805 2.805 ;
        RECT 2.840 2.560 3.805 2.760 ;
        RECT 2.840 1.775 3.040 2.560 ;
        RECT 3.605 2.515 3.805 2.560 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 8.160 4.000 ;
        RECT 0.185 2.210 0.445 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 8.160 0.220 ;
    END
  END VSS
  PIN VPC
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.081600 ;
    ANTENNADIFFAREA 0.485200 ;
    PORT
      LAYER Metal1 ;
        RECT 4.325 2.370 4.615 2.395 ;
        RECT 4.085 2.210 4.855 2.370 ;
        RECT 4.325 2.185 4.615 2.210 ;
        RECT 1.210 1.815 1.500 2.025 ;
        RECT 1.225 1.500 1.485 1.815 ;
        RECT 4.340 0.550 4.600 1.150 ;
      LAYER Metal2 ;
        RECT 1.255 1.440 1.455 2.165 ;
        RECT 4.370 0.705 4.570 2.435 ;
      LAYER Metal3 ;
        RECT 0.000 1.580 8.160 1.780 ;
    END
  END VPC
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 0.119000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 2.000 0.825 2.025 ;
        RECT 0.525 1.500 0.835 2.000 ;
      LAYER Metal2 ;
        RECT 0.580 1.775 0.780 3.085 ;
      LAYER Metal3 ;
        RECT 0.000 2.840 8.160 3.040 ;
    END
  END VBP
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 0.740 8.160 0.940 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 1.535 3.165 7.585 3.325 ;
        RECT 0.915 2.210 1.175 2.740 ;
        RECT 1.535 2.210 1.795 3.165 ;
        RECT 2.555 2.410 2.815 2.985 ;
        RECT 2.045 2.210 2.815 2.410 ;
        RECT 6.125 2.410 6.385 2.985 ;
        RECT 6.125 2.210 7.075 2.410 ;
        RECT 7.325 2.210 7.585 3.165 ;
  END
END zu_pbuf
END LIBRARY

