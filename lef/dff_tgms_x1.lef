VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff_tgms_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff_tgms_x1 0 0 ;
  SIZE 11.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 2.3 0.515 2.5 3.105 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 0.69 1.54 3.09 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 10.46 0.515 10.66 3.145 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.52 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.52 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.24 0.55 0.595 0.83 ;
      RECT 0.24 0.83 0.4 2.01 ;
      RECT 0.24 2.01 0.4 2.71 ;
      RECT 0.24 2.71 0.595 3.21 ;
      RECT 0.4 1.85 2.03 2.01 ;
      RECT 0.59 1.04 8.035 1.2 ;
      RECT 0.59 2.33 1.615 2.49 ;
      RECT 0.845 0.22 1.105 0.83 ;
      RECT 0.845 2.71 1.105 3.56 ;
      RECT 1.1 1.48 1.295 1.64 ;
      RECT 1.295 1.455 1.585 1.665 ;
      RECT 1.355 0.55 1.615 1.04 ;
      RECT 1.355 2.49 1.615 3.21 ;
      RECT 1.87 2.01 2.03 2.49 ;
      RECT 2.03 2.33 8.035 2.49 ;
      RECT 2.27 0.46 2.53 0.86 ;
      RECT 2.27 2.71 2.53 3.21 ;
      RECT 2.78 0.525 3.04 0.83 ;
      RECT 2.78 2.71 3.04 3.235 ;
      RECT 3.04 0.525 3.55 0.735 ;
      RECT 3.04 3.025 3.55 3.235 ;
      RECT 3.215 1.455 3.505 1.665 ;
      RECT 3.505 1.48 5.965 1.64 ;
      RECT 3.86 0.525 4.63 0.735 ;
      RECT 3.86 3.025 4.63 3.235 ;
      RECT 4.655 1.85 6.095 2.01 ;
      RECT 4.94 0.22 5.2 0.71 ;
      RECT 4.94 3.05 5.2 3.56 ;
      RECT 5.45 0.22 5.71 0.83 ;
      RECT 5.45 2.71 5.71 3.56 ;
      RECT 5.96 0.55 6.73 0.83 ;
      RECT 5.96 2.71 6.22 2.91 ;
      RECT 5.96 2.91 6.47 3.21 ;
      RECT 6.095 1.825 6.385 2.035 ;
      RECT 6.47 2.71 6.73 3.21 ;
      RECT 6.98 0.525 7.24 0.83 ;
      RECT 6.98 2.71 7.24 3.235 ;
      RECT 7.055 1.455 7.345 1.665 ;
      RECT 7.24 0.525 7.75 0.735 ;
      RECT 7.24 3.025 7.75 3.235 ;
      RECT 7.345 1.48 10.945 1.64 ;
      RECT 8.055 0.485 8.06 0.775 ;
      RECT 8.055 2.985 8.06 3.275 ;
      RECT 8.06 0.43 8.32 0.83 ;
      RECT 8.06 2.93 8.32 3.33 ;
      RECT 8.345 1.04 9.41 1.2 ;
      RECT 8.345 2.33 9.67 2.49 ;
      RECT 8.63 0.22 8.89 0.71 ;
      RECT 8.63 3.05 8.89 3.56 ;
      RECT 9.41 0.55 9.67 1.2 ;
      RECT 9.41 2.49 9.67 3.21 ;
      RECT 9.92 0.22 10.18 0.78 ;
      RECT 9.92 2.79 10.18 3.56 ;
      RECT 10.43 0.46 10.69 0.86 ;
      RECT 10.43 2.79 10.69 3.21 ;
      RECT 10.94 0.22 11.2 0.78 ;
      RECT 10.94 2.79 11.2 3.56 ;
    LAYER Metal2 ;
      RECT 3.26 0.485 3.46 3.275 ;
      RECT 4.22 0.485 4.42 3.275 ;
      RECT 6.14 0.545 6.34 3.205 ;
      RECT 7.1 0.485 7.3 3.275 ;
      RECT 8.06 0.485 8.26 3.275 ;
  END
END dff_tgms_x1

END LIBRARY
