VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_tmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_tmux2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.13 2.8 2.205 ;
        RECT 2.64 1.995 3.21 2.205 ;
        RECT 3.05 1.995 3.21 3.045 ;
        RECT 3.05 2.835 4.44 3.045 ;
        RECT 4.28 2.81 4.44 3.07 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 2.415 2.865 2.625 ;
        RECT 2.64 2.39 2.8 2.65 ;
        RECT 4.215 2.415 4.505 2.625 ;
        RECT 4.28 1.13 4.44 2.625 ;
      LAYER Via1 ;
        RECT 2.625 2.425 2.815 2.615 ;
        RECT 4.265 2.425 4.455 2.615 ;
      LAYER Metal2 ;
        RECT 2.575 2.42 4.505 2.62 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.345 0.735 1.635 0.945 ;
        RECT 1.41 0.735 1.57 1.81 ;
        RECT 3.395 0.735 4.03 0.945 ;
        RECT 3.87 0.735 4.03 1.81 ;
      LAYER Via1 ;
        RECT 1.395 0.745 1.585 0.935 ;
        RECT 3.445 0.745 3.635 0.935 ;
      LAYER Metal2 ;
        RECT 1.345 0.74 3.685 0.94 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.13 0.34 2.65 ;
        RECT 0.18 1.155 0.75 1.365 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1 2.39 1.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 1.995 0.815 2.205 ;
      RECT 0.59 1.55 0.75 2.205 ;
      RECT 1.82 0.735 1.98 2.65 ;
      RECT 1.82 0.735 3.21 0.945 ;
      RECT 3.05 0.735 3.21 1.81 ;
      RECT 3.395 1.995 3.685 2.205 ;
      RECT 3.46 1.13 3.62 2.65 ;
    LAYER Via1 ;
      RECT 0.575 2.005 0.765 2.195 ;
      RECT 3.445 2.005 3.635 2.195 ;
    LAYER Metal2 ;
      RECT 0.525 2 3.685 2.2 ;
  END
END tb_tmux2_1

END LIBRARY
