VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff_tspc_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff_tspc_x1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1586 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 1.34 0.69 1.54 3.09 ;
    END
  END D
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
    ANTENNADIFFAREA 0.4636 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 4.7 0.535 4.9 3.09 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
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
      RECT 0.735 1.46 1.295 1.62 ;
      RECT 0.815 1.805 1.105 2.015 ;
      RECT 0.86 2.55 1.12 3.21 ;
      RECT 1.105 1.83 3.745 1.99 ;
      RECT 1.295 1.435 1.585 1.645 ;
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
      RECT 4.695 0.535 4.76 0.825 ;
      RECT 4.695 2.735 4.76 3.025 ;
      RECT 4.76 0.48 5.02 0.88 ;
      RECT 4.76 2.55 5.02 3.21 ;
      RECT 5.27 0.22 5.53 0.83 ;
      RECT 5.27 2.55 5.53 3.56 ;
    LAYER Metal2 ;
      RECT 0.38 0.535 0.58 3.025 ;
      RECT 2.78 0.535 2.98 3.025 ;
      RECT 3.26 0.535 3.46 3.025 ;
  END
END dff_tspc_x1

END LIBRARY
