VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO prbs_xor
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN prbs_xor 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.507 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 0.69 4.9 3.09 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.507 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 2.78 0.43 2.98 3.09 ;
    END
  END B
  PIN START
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.06 0.69 8.26 3.09 ;
    END
  END START
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8048 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 5.66 0.69 5.86 3.145 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 0.55 0.425 1.33 ;
      RECT 0.165 1.33 1.125 1.49 ;
      RECT 0.165 2.05 0.425 3.56 ;
      RECT 0.42 1.67 3.275 1.71 ;
      RECT 0.42 1.71 1.615 1.83 ;
      RECT 0.675 0.22 0.935 1.15 ;
      RECT 0.675 2.05 0.935 3.21 ;
      RECT 1.125 0.92 4.13 1.08 ;
      RECT 1.125 1.08 1.585 1.15 ;
      RECT 1.125 1.15 1.285 1.49 ;
      RECT 1.185 0.55 1.585 0.92 ;
      RECT 1.185 2.05 1.585 3.21 ;
      RECT 1.455 1.55 3.275 1.67 ;
      RECT 1.815 1.89 3.095 2.05 ;
      RECT 1.815 2.05 2.075 3.21 ;
      RECT 1.95 0.465 3.025 0.68 ;
      RECT 2.325 2.23 2.585 3.56 ;
      RECT 2.835 2.05 3.095 3.21 ;
      RECT 3.275 1.55 3.435 2.05 ;
      RECT 3.345 2.23 3.605 2.92 ;
      RECT 3.345 2.92 6.14 3.08 ;
      RECT 3.345 3.08 3.605 3.21 ;
      RECT 3.435 1.89 3.8 2.05 ;
      RECT 3.8 1.89 3.96 2.47 ;
      RECT 3.8 2.47 4.655 2.63 ;
      RECT 4.13 0.92 4.29 1.83 ;
      RECT 4.29 1.67 6.145 1.83 ;
      RECT 4.61 0.55 4.87 1.33 ;
      RECT 4.61 1.33 7.16 1.49 ;
      RECT 4.655 2.445 4.945 2.655 ;
      RECT 4.945 2.47 5.635 2.63 ;
      RECT 5.12 0.55 5.38 1.15 ;
      RECT 5.615 2.895 5.905 2.92 ;
      RECT 5.615 3.08 5.905 3.105 ;
      RECT 5.63 0.55 5.89 1.15 ;
      RECT 6.14 0.55 6.4 1.33 ;
      RECT 6.14 2.92 6.4 3.21 ;
      RECT 6.395 1.67 7.93 1.83 ;
      RECT 6.65 0.22 6.91 1.15 ;
      RECT 6.65 2.93 6.91 3.56 ;
      RECT 7.16 0.55 7.42 1.49 ;
      RECT 7.16 1.83 7.42 3.21 ;
      RECT 7.67 0.55 7.93 1.67 ;
      RECT 7.86 2.025 8.305 2.235 ;
      RECT 8.18 0.22 8.44 0.71 ;
    LAYER Metal2 ;
      RECT 1.34 0.705 1.54 2.775 ;
  END
END prbs_xor

END LIBRARY
