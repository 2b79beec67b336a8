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
        RECT 2.23 1.155 2.39 3.045 ;
        RECT 2.23 1.155 2.8 1.365 ;
        RECT 2.23 2.835 4.44 3.045 ;
        RECT 2.64 1.13 2.8 1.39 ;
        RECT 4.28 2.39 4.44 3.045 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.575 1.575 2.865 1.785 ;
        RECT 2.64 1.575 2.8 2.65 ;
        RECT 2.64 2.415 3.21 2.625 ;
        RECT 4.215 1.575 4.505 1.785 ;
        RECT 4.28 1.13 4.44 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.995 1.635 2.205 ;
        RECT 1.41 1.55 1.57 2.205 ;
        RECT 3.805 1.995 4.095 2.205 ;
        RECT 3.87 1.55 4.03 2.205 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.13 0.34 2.65 ;
        RECT 0.18 2.415 0.75 2.625 ;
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
      RECT 0.525 0.735 0.815 0.945 ;
      RECT 0.59 0.735 0.75 1.81 ;
      RECT 1.82 0.735 1.98 2.65 ;
      RECT 1.82 0.735 3.21 0.945 ;
      RECT 3.05 0.735 3.21 1.81 ;
      RECT 3.395 0.735 3.685 0.945 ;
      RECT 3.46 0.735 3.62 2.65 ;
    LAYER Via1 ;
      RECT 0.575 0.745 0.765 0.935 ;
      RECT 1.395 2.005 1.585 2.195 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.445 0.745 3.635 0.935 ;
      RECT 3.855 2.005 4.045 2.195 ;
      RECT 4.265 1.585 4.455 1.775 ;
    LAYER Metal2 ;
      RECT 0.525 0.74 3.685 0.94 ;
      RECT 1.345 2 4.095 2.2 ;
      RECT 2.165 1.58 4.505 1.78 ;
  END
END tb_tmux2_1

END LIBRARY
