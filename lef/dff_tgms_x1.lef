VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dff_tgms_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dff_tgms_x1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3604 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 3.26 0.515 3.46 3.105 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0988 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.69 0.58 3.09 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal2 ;
    PORT
      LAYER Metal2 ;
        RECT 15.26 0.69 15.46 3.09 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.335 0.22 0.595 0.71 ;
      RECT 0.335 1.825 0.625 2.035 ;
      RECT 0.335 2.89 0.595 3.56 ;
      RECT 0.625 1.85 0.85 2.01 ;
      RECT 0.815 1.015 1.105 1.225 ;
      RECT 0.845 0.43 1.105 0.83 ;
      RECT 0.845 2.85 1.105 3.25 ;
      RECT 1.105 1.04 10.93 1.2 ;
      RECT 1.775 0.22 2.035 0.71 ;
      RECT 1.775 2.89 2.035 3.56 ;
      RECT 2.255 2.305 2.545 2.515 ;
      RECT 2.285 0.43 2.545 0.83 ;
      RECT 2.285 2.85 2.545 3.25 ;
      RECT 2.545 2.33 10.93 2.49 ;
      RECT 3.215 0.46 3.475 0.86 ;
      RECT 3.215 2.71 3.475 3.21 ;
      RECT 3.725 0.55 4.175 0.71 ;
      RECT 3.725 0.71 3.985 0.83 ;
      RECT 3.725 2.71 3.985 3.05 ;
      RECT 3.725 3.05 4.175 3.21 ;
      RECT 4.175 0.525 4.465 0.735 ;
      RECT 4.175 1.455 4.465 1.665 ;
      RECT 4.175 3.025 4.465 3.235 ;
      RECT 4.465 0.55 4.885 0.71 ;
      RECT 4.465 1.48 8.05 1.64 ;
      RECT 4.465 3.05 4.885 3.21 ;
      RECT 5.195 0.55 5.615 0.71 ;
      RECT 5.195 3.05 5.615 3.21 ;
      RECT 5.615 0.525 5.905 0.735 ;
      RECT 5.615 3.025 5.905 3.235 ;
      RECT 5.905 0.55 6.325 0.71 ;
      RECT 5.905 3.05 6.325 3.21 ;
      RECT 6.35 1.85 8.495 2.01 ;
      RECT 6.635 0.22 6.895 0.71 ;
      RECT 6.635 3.05 6.895 3.56 ;
      RECT 7.535 0.22 7.795 0.83 ;
      RECT 7.535 2.71 7.795 3.56 ;
      RECT 8.045 0.55 9.235 0.83 ;
      RECT 8.045 2.71 8.305 2.91 ;
      RECT 8.045 2.91 8.975 3.21 ;
      RECT 8.495 1.825 8.785 2.035 ;
      RECT 8.975 2.71 9.235 3.21 ;
      RECT 9.485 0.55 9.935 0.71 ;
      RECT 9.485 0.71 9.745 0.83 ;
      RECT 9.485 2.71 9.745 3.05 ;
      RECT 9.485 3.05 9.935 3.21 ;
      RECT 9.935 0.525 10.225 0.735 ;
      RECT 9.935 1.455 10.225 1.665 ;
      RECT 9.935 3.025 10.225 3.235 ;
      RECT 10.225 0.55 10.645 0.71 ;
      RECT 10.225 1.48 15.25 1.64 ;
      RECT 10.225 3.05 10.645 3.21 ;
      RECT 10.955 0.55 11.375 0.71 ;
      RECT 10.955 3.05 11.375 3.21 ;
      RECT 11.375 0.525 11.665 0.735 ;
      RECT 11.375 3.025 11.665 3.235 ;
      RECT 11.665 0.55 12.085 0.71 ;
      RECT 11.665 3.05 12.085 3.21 ;
      RECT 12.11 1.85 13.295 2.01 ;
      RECT 12.395 0.22 12.655 0.71 ;
      RECT 12.395 3.05 12.655 3.56 ;
      RECT 13.295 0.46 13.555 0.86 ;
      RECT 13.295 1.825 13.585 2.035 ;
      RECT 13.295 2.71 13.555 3.21 ;
      RECT 13.805 0.22 14.065 0.83 ;
      RECT 13.805 2.71 14.065 3.56 ;
      RECT 14.735 0.22 14.995 1.15 ;
      RECT 14.735 2.23 14.995 3.56 ;
      RECT 15.245 0.55 15.505 1.15 ;
      RECT 15.245 2.23 15.505 3.21 ;
    LAYER Metal2 ;
      RECT 0.86 0.485 1.06 3.195 ;
      RECT 2.3 0.485 2.5 3.195 ;
      RECT 4.22 0.485 4.42 3.275 ;
      RECT 5.66 0.485 5.86 3.275 ;
      RECT 8.54 0.545 8.74 3.205 ;
      RECT 9.98 0.485 10.18 3.275 ;
      RECT 11.42 0.485 11.62 3.275 ;
      RECT 13.34 0.515 13.54 3.105 ;
  END
END dff_tgms_x1

END LIBRARY
