VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2_4 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.28 2.415 5.26 2.625 ;
        RECT 4.69 1.55 4.85 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.97 1.55 8.13 1.81 ;
        RECT 7.97 1.575 8.54 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.155 0.815 1.365 ;
        RECT 0.59 1.155 0.75 1.81 ;
        RECT 0.59 1.575 1.16 1.785 ;
        RECT 5.445 1.155 5.735 1.365 ;
        RECT 5.51 1.155 5.67 1.81 ;
        RECT 7.085 1.155 7.375 1.365 ;
        RECT 7.15 1.155 7.31 1.81 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 1.13 1.98 2.65 ;
        RECT 1.82 2.415 3.62 2.625 ;
        RECT 3.46 1.13 3.62 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 1 2.39 1.16 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 7.56 2.81 7.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
        RECT 2.64 -0.22 2.8 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 8.38 -0.22 8.54 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.735 0.405 0.945 ;
      RECT 0.18 0.735 0.34 2.65 ;
      RECT 1.345 1.995 1.635 2.205 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 2.165 1.995 2.455 2.205 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.985 1.995 3.275 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.805 1.995 4.095 2.205 ;
      RECT 3.87 1.55 4.03 2.205 ;
      RECT 5.1 0.735 5.26 1.39 ;
      RECT 5.1 0.735 6.08 0.945 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.92 0.735 6.08 1.39 ;
      RECT 5.92 1.995 6.08 2.65 ;
      RECT 6.265 0.735 6.555 0.945 ;
      RECT 6.33 0.735 6.49 1.81 ;
      RECT 6.675 1.995 6.965 2.205 ;
      RECT 6.74 1.13 6.9 2.205 ;
      RECT 6.74 2.39 6.9 2.65 ;
      RECT 6.74 2.415 8.54 2.625 ;
      RECT 8.38 2.39 8.54 2.65 ;
    LAYER Via1 ;
      RECT 0.165 0.745 0.355 0.935 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 1.395 2.005 1.585 2.195 ;
      RECT 2.215 2.005 2.405 2.195 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.855 2.005 4.045 2.195 ;
      RECT 5.495 1.165 5.685 1.355 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 6.315 0.745 6.505 0.935 ;
      RECT 6.725 2.005 6.915 2.195 ;
      RECT 7.135 1.165 7.325 1.355 ;
    LAYER Metal2 ;
      RECT 0.115 0.74 6.555 0.94 ;
      RECT 0.525 1.16 7.375 1.36 ;
      RECT 1.345 2 6.965 2.2 ;
  END
END tb_mux2_4

END LIBRARY
