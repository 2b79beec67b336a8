VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux3_1 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 1.55 1.57 2.625 ;
        RECT 1.41 2.415 2.39 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 1.55 4.03 3.045 ;
        RECT 3.87 2.835 5.67 3.045 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.55 0.75 1.81 ;
        RECT 0.59 1.575 1.16 1.785 ;
    END
  END A2
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 0.735 3.275 0.945 ;
        RECT 3.05 0.735 3.21 1.81 ;
        RECT 5.445 0.735 5.735 0.945 ;
        RECT 5.51 0.735 5.67 1.81 ;
      LAYER Via1 ;
        RECT 3.035 0.745 3.225 0.935 ;
        RECT 5.495 0.745 5.685 0.935 ;
      LAYER Metal2 ;
        RECT 2.575 0.74 5.735 0.94 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.725 1.155 9.015 1.365 ;
        RECT 8.79 1.155 8.95 1.81 ;
        RECT 11.185 1.155 11.475 1.365 ;
        RECT 11.25 1.155 11.41 1.81 ;
        RECT 11.25 1.575 11.82 1.785 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6194 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.74 1.995 6.9 2.65 ;
        RECT 6.74 1.995 11.82 2.205 ;
        RECT 9.2 1.13 9.36 2.205 ;
        RECT 11.66 1.995 11.82 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 1 2.39 1.16 4 ;
        RECT 3.46 2.39 3.62 4 ;
        RECT 8.38 2.39 8.54 4 ;
        RECT 10.02 2.39 10.18 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.1 -0.22 5.26 1.39 ;
        RECT 7.56 -0.22 7.72 1.39 ;
        RECT 10.84 -0.22 11 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.735 0.34 2.65 ;
      RECT 0.18 0.735 0.75 0.945 ;
      RECT 0.525 1.155 0.815 1.365 ;
      RECT 0.59 0.735 0.75 1.365 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 1.82 2.835 3.21 3.045 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.23 1.995 3.685 2.205 ;
      RECT 2.575 1.575 2.865 1.785 ;
      RECT 2.64 1.13 2.8 1.785 ;
      RECT 2.64 1.995 2.8 2.65 ;
      RECT 2.985 2.415 3.275 2.625 ;
      RECT 3.05 2.415 3.21 3.045 ;
      RECT 4.625 1.995 4.915 2.205 ;
      RECT 4.69 1.55 4.85 2.205 ;
      RECT 5.035 1.575 5.325 1.785 ;
      RECT 5.1 1.575 5.26 2.65 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.855 2.415 6.145 2.625 ;
      RECT 5.92 1.13 6.08 2.205 ;
      RECT 5.92 2.415 6.08 3.07 ;
      RECT 6.265 0.735 6.555 0.945 ;
      RECT 6.265 2.835 6.555 3.045 ;
      RECT 6.33 0.735 6.49 3.045 ;
      RECT 7.085 0.735 7.375 0.945 ;
      RECT 7.15 0.735 7.31 1.81 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 9.135 2.835 9.425 3.045 ;
      RECT 9.2 2.39 9.36 3.045 ;
      RECT 9.545 0.735 9.835 0.945 ;
      RECT 9.61 0.735 9.77 1.81 ;
      RECT 10.365 1.575 11 1.785 ;
      RECT 10.43 1.55 10.59 1.81 ;
      RECT 11.595 0.735 11.885 0.945 ;
      RECT 11.66 0.735 11.82 1.39 ;
    LAYER Via1 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.035 2.425 3.225 2.615 ;
      RECT 3.445 2.005 3.635 2.195 ;
      RECT 4.675 2.005 4.865 2.195 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 5.905 2.425 6.095 2.615 ;
      RECT 6.315 0.745 6.505 0.935 ;
      RECT 6.315 2.845 6.505 3.035 ;
      RECT 7.135 0.745 7.325 0.935 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.775 1.165 8.965 1.355 ;
      RECT 9.185 2.845 9.375 3.035 ;
      RECT 9.595 0.745 9.785 0.935 ;
      RECT 10.415 1.585 10.605 1.775 ;
      RECT 11.235 1.165 11.425 1.355 ;
      RECT 11.645 0.745 11.835 0.935 ;
    LAYER Metal2 ;
      RECT 0.525 1.16 8.195 1.36 ;
      RECT 2.575 1.58 10.655 1.78 ;
      RECT 2.985 2.42 6.145 2.62 ;
      RECT 3.395 2 6.145 2.2 ;
      RECT 5.855 2.84 9.425 3.04 ;
      RECT 6.265 0.74 11.885 0.94 ;
      RECT 8.725 1.16 11.885 1.36 ;
  END
END tb_mux3_1

END LIBRARY
