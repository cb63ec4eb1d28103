VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN div2 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3172 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0.69 1.06 3.09 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.06 0.69 8.26 3.09 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 7.1 0.69 7.3 3.09 ;
    END
  END QB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.48 0.625 0.88 ;
      RECT 0.335 1.065 0.625 1.275 ;
      RECT 0.35 2.55 0.61 3.21 ;
      RECT 0.605 1.83 0.815 1.99 ;
      RECT 0.625 0.55 1.12 0.83 ;
      RECT 0.625 1.09 2.395 1.25 ;
      RECT 0.815 1.805 1.105 2.015 ;
      RECT 0.86 2.55 1.12 3.21 ;
      RECT 1.105 1.83 3.745 1.99 ;
      RECT 1.115 1.46 3.215 1.62 ;
      RECT 1.37 0.22 1.63 0.83 ;
      RECT 1.37 2.55 1.63 3.56 ;
      RECT 1.88 0.48 2.14 0.88 ;
      RECT 1.88 2.55 3.025 3.21 ;
      RECT 2.39 0.55 2.735 0.83 ;
      RECT 2.735 0.48 3.025 0.88 ;
      RECT 2.735 1.065 3.025 1.275 ;
      RECT 3.025 1.09 4.255 1.25 ;
      RECT 3.215 1.435 3.505 1.645 ;
      RECT 3.215 2.55 4 3.21 ;
      RECT 3.23 0.48 3.49 0.88 ;
      RECT 3.505 1.46 5.275 1.62 ;
      RECT 3.74 0.48 4 0.88 ;
      RECT 4.25 0.22 4.51 0.83 ;
      RECT 4.25 2.55 4.51 3.56 ;
      RECT 4.655 1.805 4.945 2.015 ;
      RECT 4.695 0.535 4.76 0.825 ;
      RECT 4.695 2.735 4.76 3.025 ;
      RECT 4.76 0.48 5.02 0.88 ;
      RECT 4.76 2.55 5.02 3.21 ;
      RECT 4.945 1.83 7.585 1.99 ;
      RECT 5.27 0.22 5.53 0.83 ;
      RECT 5.27 2.55 5.53 3.56 ;
      RECT 6.05 0.55 6.31 1.15 ;
      RECT 6.05 2.23 6.31 3.21 ;
      RECT 6.095 1.435 6.385 1.645 ;
      RECT 6.31 0.705 6.345 0.995 ;
      RECT 6.31 2.575 6.345 2.865 ;
      RECT 6.385 1.46 8.605 1.62 ;
      RECT 6.56 0.22 6.82 1.15 ;
      RECT 6.56 2.23 6.82 3.56 ;
      RECT 7.07 0.55 7.33 1.15 ;
      RECT 7.07 2.23 7.33 3.21 ;
      RECT 7.58 0.22 7.84 1.15 ;
      RECT 7.58 2.23 7.84 3.56 ;
      RECT 8.055 0.705 8.09 0.995 ;
      RECT 8.055 2.575 8.09 2.865 ;
      RECT 8.09 0.55 8.35 1.15 ;
      RECT 8.09 2.23 8.35 3.21 ;
      RECT 8.6 0.22 8.86 1.15 ;
      RECT 8.6 2.23 8.86 3.56 ;
    LAYER Metal2 ;
      RECT 0.38 0.535 0.58 3.025 ;
      RECT 2.78 0.535 2.98 3.025 ;
      RECT 3.26 0.535 3.46 3.025 ;
      RECT 4.7 0.535 4.9 3.025 ;
      RECT 6.14 0.705 6.34 2.865 ;
  END
END div2

END LIBRARY
