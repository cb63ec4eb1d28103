VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mux2_ser
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mux2_ser 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 9.98 0.69 10.18 3.09 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 0.515 1.54 3.105 ;
    END
  END D1
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3783 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.86 0.69 1.06 3.09 ;
    END
  END CK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 8.06 0.515 8.26 3.145 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 0.55 0.435 0.83 ;
      RECT 0.09 0.83 0.25 2.71 ;
      RECT 0.09 2.71 0.435 3.21 ;
      RECT 0.25 2.33 7.025 2.49 ;
      RECT 0.43 1.04 0.815 1.2 ;
      RECT 0.685 0.22 0.945 0.83 ;
      RECT 0.685 2.71 0.945 3.56 ;
      RECT 0.815 1.015 1.105 1.225 ;
      RECT 1.105 1.04 6.115 1.2 ;
      RECT 1.22 0.46 1.48 0.86 ;
      RECT 1.22 2.71 1.48 3.21 ;
      RECT 1.48 0.515 1.545 0.805 ;
      RECT 1.48 2.815 1.545 3.105 ;
      RECT 1.73 0.525 1.99 0.83 ;
      RECT 1.73 2.71 1.99 3.235 ;
      RECT 1.775 1.455 2.065 1.665 ;
      RECT 1.99 0.525 2.5 0.735 ;
      RECT 1.99 3.025 2.5 3.235 ;
      RECT 2.065 1.48 5.095 1.64 ;
      RECT 2.775 0.485 2.81 0.775 ;
      RECT 2.775 2.985 2.81 3.275 ;
      RECT 2.81 0.43 3.07 0.83 ;
      RECT 2.81 2.93 3.07 3.33 ;
      RECT 3.095 1.85 5.615 2.01 ;
      RECT 3.38 0.22 3.64 0.71 ;
      RECT 3.38 3.05 3.64 3.56 ;
      RECT 4.07 0.22 4.33 0.78 ;
      RECT 4.07 2.79 4.33 3.56 ;
      RECT 4.58 0.46 4.84 0.86 ;
      RECT 4.58 2.79 4.84 3.21 ;
      RECT 4.655 1.825 4.945 1.85 ;
      RECT 4.655 2.01 4.945 2.035 ;
      RECT 4.84 0.515 4.905 0.805 ;
      RECT 4.84 2.855 4.905 3.145 ;
      RECT 5.09 0.22 5.35 0.78 ;
      RECT 5.09 2.79 5.35 3.56 ;
      RECT 5.6 0.46 5.86 0.86 ;
      RECT 5.6 2.71 5.86 3.21 ;
      RECT 5.615 1.825 5.905 2.035 ;
      RECT 5.86 0.515 5.865 0.805 ;
      RECT 5.86 2.815 5.865 3.105 ;
      RECT 6.095 1.455 6.385 1.665 ;
      RECT 6.11 0.46 6.37 0.86 ;
      RECT 6.11 2.71 6.37 3.21 ;
      RECT 6.385 1.48 9.535 1.64 ;
      RECT 6.575 1.825 6.865 2.01 ;
      RECT 6.575 2.01 6.865 2.035 ;
      RECT 6.615 0.515 6.62 0.805 ;
      RECT 6.615 2.815 6.62 3.105 ;
      RECT 6.62 0.46 6.88 1.04 ;
      RECT 6.62 1.04 10.04 1.2 ;
      RECT 6.62 2.71 6.88 3.21 ;
      RECT 6.865 1.85 10.04 2.01 ;
      RECT 7.49 0.22 7.75 0.78 ;
      RECT 7.49 2.79 7.75 3.56 ;
      RECT 8 0.46 8.26 0.86 ;
      RECT 8 2.79 8.26 3.21 ;
      RECT 8.015 2.305 8.305 2.33 ;
      RECT 8.015 2.33 8.975 2.49 ;
      RECT 8.015 2.49 8.305 2.515 ;
      RECT 8.26 0.515 8.265 0.805 ;
      RECT 8.26 2.855 8.265 3.145 ;
      RECT 8.51 0.22 8.77 0.78 ;
      RECT 8.51 2.79 8.77 3.56 ;
      RECT 8.975 2.305 9.265 2.515 ;
      RECT 9.015 0.515 9.02 0.805 ;
      RECT 9.015 2.855 9.02 3.145 ;
      RECT 9.02 0.46 9.28 0.86 ;
      RECT 9.02 2.79 9.28 3.21 ;
      RECT 9.53 0.22 9.79 0.78 ;
      RECT 9.53 2.79 9.79 3.56 ;
      RECT 9.785 1.48 9.935 1.64 ;
      RECT 9.935 1.455 10.225 1.665 ;
      RECT 10.04 0.55 10.3 1.2 ;
      RECT 10.04 1.85 10.3 3.21 ;
      RECT 10.225 1.48 10.555 1.64 ;
      RECT 10.55 0.22 10.81 0.78 ;
      RECT 10.55 2.79 10.81 3.56 ;
    LAYER Metal2 ;
      RECT 1.82 0.485 2.02 3.275 ;
      RECT 2.78 0.485 2.98 3.275 ;
      RECT 4.7 0.515 4.9 3.145 ;
      RECT 5.66 0.515 5.86 3.105 ;
      RECT 6.14 0.515 6.34 3.105 ;
      RECT 6.62 0.515 6.82 3.105 ;
      RECT 9.02 0.515 9.22 3.145 ;
  END
END mux2_ser

END LIBRARY
