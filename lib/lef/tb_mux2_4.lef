VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2_4 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 0.735 4.85 0.945 ;
        RECT 4.69 0.735 4.85 1.81 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 0.735 3.21 1.81 ;
        RECT 3.05 0.735 3.62 0.945 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.38 1.995 8.95 2.205 ;
        RECT 8.725 1.155 9.015 1.365 ;
        RECT 8.79 1.155 8.95 2.205 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.92 1.13 6.08 2.65 ;
        RECT 5.92 2.415 7.72 2.625 ;
        RECT 7.15 0.735 8.13 0.945 ;
        RECT 7.56 0.735 7.72 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.6 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 5.1 2.81 5.26 4 ;
        RECT 6.74 2.81 6.9 4 ;
        RECT 8.38 2.39 8.54 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 2.64 -0.22 2.8 1.39 ;
        RECT 5.1 -0.22 5.26 1.39 ;
        RECT 6.74 -0.22 6.9 1.39 ;
        RECT 8.38 -0.22 8.54 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 1.575 0.405 1.785 ;
      RECT 0.115 2.415 0.405 2.625 ;
      RECT 0.18 1.13 0.34 1.785 ;
      RECT 0.18 2.415 0.34 3.07 ;
      RECT 0.525 1.155 0.815 1.365 ;
      RECT 0.59 1.155 0.75 1.81 ;
      RECT 0.935 1.995 1.225 2.205 ;
      RECT 1 1.13 1.16 2.65 ;
      RECT 1.345 2.835 1.635 3.045 ;
      RECT 1.41 1.55 1.57 3.045 ;
      RECT 1.82 1.13 1.98 2.205 ;
      RECT 1.82 1.995 4.44 2.205 ;
      RECT 1.82 2.39 1.98 2.65 ;
      RECT 1.82 2.415 3.62 2.625 ;
      RECT 3.395 1.575 3.685 1.785 ;
      RECT 3.46 1.13 3.62 1.785 ;
      RECT 3.46 2.39 3.62 2.65 ;
      RECT 4.215 2.415 4.505 2.625 ;
      RECT 4.28 1.13 4.44 2.205 ;
      RECT 4.28 2.415 4.44 3.07 ;
      RECT 5.445 1.995 5.735 2.205 ;
      RECT 5.51 1.55 5.67 2.205 ;
      RECT 6.265 1.995 6.555 2.205 ;
      RECT 6.33 1.55 6.49 2.205 ;
      RECT 7.085 1.995 7.375 2.205 ;
      RECT 7.15 1.55 7.31 2.205 ;
      RECT 7.905 1.995 8.195 2.205 ;
      RECT 7.97 1.55 8.13 2.205 ;
      RECT 9.135 2.835 9.425 3.045 ;
      RECT 9.2 1.13 9.36 3.045 ;
    LAYER Via1 ;
      RECT 0.165 1.585 0.355 1.775 ;
      RECT 0.165 2.425 0.355 2.615 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 0.985 2.005 1.175 2.195 ;
      RECT 1.395 2.845 1.585 3.035 ;
      RECT 3.445 1.585 3.635 1.775 ;
      RECT 4.265 2.425 4.455 2.615 ;
      RECT 5.495 2.005 5.685 2.195 ;
      RECT 6.315 2.005 6.505 2.195 ;
      RECT 7.135 2.005 7.325 2.195 ;
      RECT 7.955 2.005 8.145 2.195 ;
      RECT 8.775 1.165 8.965 1.355 ;
      RECT 9.185 2.845 9.375 3.035 ;
    LAYER Metal2 ;
      RECT 0.115 1.58 3.685 1.78 ;
      RECT 0.115 2.42 4.505 2.62 ;
      RECT 0.525 1.16 9.015 1.36 ;
      RECT 0.935 2 8.195 2.2 ;
      RECT 1.345 2.84 9.425 3.04 ;
  END
END tb_mux2_4

END LIBRARY
