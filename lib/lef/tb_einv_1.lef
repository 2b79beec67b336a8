VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_einv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_einv_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.575 1.98 1.785 ;
        RECT 1.41 1.55 1.57 1.81 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.155 0.815 1.365 ;
        RECT 0.59 1.155 0.75 1.81 ;
        RECT 2.64 1.575 3.21 1.785 ;
        RECT 2.985 1.155 3.275 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 2.39 2.8 2.65 ;
        RECT 2.64 2.415 3.62 2.625 ;
        RECT 3.46 1.13 3.62 2.625 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1 2.39 1.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 1.13 0.34 2.65 ;
      RECT 0.18 1.995 2.39 2.205 ;
      RECT 1.82 1.13 1.98 1.39 ;
      RECT 1.82 1.155 2.8 1.365 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.64 1.13 2.8 1.39 ;
    LAYER Via1 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 3.035 1.165 3.225 1.355 ;
    LAYER Metal2 ;
      RECT 0.525 1.16 3.275 1.36 ;
  END
END tb_einv_1

END LIBRARY
