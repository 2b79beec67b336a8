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
        RECT 0.59 1.995 1.57 2.205 ;
        RECT 1.41 1.55 1.57 2.205 ;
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
        RECT 3.87 2.835 4.85 3.045 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.735 0.75 0.945 ;
        RECT 0.59 0.735 0.75 1.81 ;
    END
  END A2
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 2.835 3.21 3.045 ;
        RECT 2.985 2.415 3.275 2.625 ;
        RECT 3.05 1.55 3.21 3.045 ;
        RECT 5.445 2.415 5.735 2.625 ;
        RECT 5.51 1.55 5.67 2.625 ;
      LAYER Via1 ;
        RECT 3.035 2.425 3.225 2.615 ;
        RECT 5.495 2.425 5.685 2.615 ;
      LAYER Metal2 ;
        RECT 2.985 2.42 5.735 2.62 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.79 0.735 8.95 1.81 ;
        RECT 8.79 0.735 10.18 0.945 ;
        RECT 10.02 0.735 10.18 2.625 ;
        RECT 10.02 2.415 11.41 2.625 ;
        RECT 11.25 1.55 11.41 2.625 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6194 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 2.835 6.9 3.045 ;
        RECT 6.675 1.575 6.965 1.785 ;
        RECT 6.74 1.575 6.9 3.045 ;
        RECT 9.135 1.575 9.425 1.785 ;
        RECT 9.2 1.13 9.36 1.785 ;
        RECT 11.595 1.575 11.885 1.785 ;
        RECT 11.66 1.575 11.82 2.65 ;
      LAYER Via1 ;
        RECT 6.725 1.585 6.915 1.775 ;
        RECT 9.185 1.585 9.375 1.775 ;
        RECT 11.645 1.585 11.835 1.775 ;
      LAYER Metal2 ;
        RECT 6.675 1.58 11.885 1.78 ;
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
        RECT 10.02 2.81 10.18 4 ;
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
      RECT 0.115 1.155 0.405 1.365 ;
      RECT 0.18 1.13 0.34 2.65 ;
      RECT 0.18 2.415 0.75 2.625 ;
      RECT 1.755 1.575 2.045 1.785 ;
      RECT 1.82 1.575 1.98 2.65 ;
      RECT 2.165 0.735 2.455 0.945 ;
      RECT 2.23 0.735 2.39 2.625 ;
      RECT 2.23 2.415 2.8 2.625 ;
      RECT 2.575 1.995 2.865 2.205 ;
      RECT 2.64 1.13 2.8 2.205 ;
      RECT 2.64 2.39 2.8 2.65 ;
      RECT 4.625 0.735 4.915 0.945 ;
      RECT 4.69 0.735 4.85 1.81 ;
      RECT 5.035 1.995 5.325 2.205 ;
      RECT 5.1 1.995 5.26 2.65 ;
      RECT 5.855 0.735 6.145 0.945 ;
      RECT 5.855 1.575 6.145 1.785 ;
      RECT 5.92 0.735 6.08 1.39 ;
      RECT 5.92 1.575 6.08 2.65 ;
      RECT 5.92 2.415 6.49 2.625 ;
      RECT 7.15 1.55 7.31 2.205 ;
      RECT 7.15 1.995 9.77 2.205 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 8.315 0.735 8.605 0.945 ;
      RECT 8.38 0.735 8.54 2.205 ;
      RECT 9.2 1.995 9.36 2.65 ;
      RECT 9.61 1.55 9.77 2.205 ;
      RECT 10.365 1.995 10.655 2.205 ;
      RECT 10.43 1.55 10.59 2.205 ;
      RECT 10.43 1.575 11 1.785 ;
      RECT 11.595 0.735 11.885 0.945 ;
      RECT 11.66 0.735 11.82 1.39 ;
    LAYER Via1 ;
      RECT 0.165 1.165 0.355 1.355 ;
      RECT 1.805 1.585 1.995 1.775 ;
      RECT 2.215 0.745 2.405 0.935 ;
      RECT 2.625 2.005 2.815 2.195 ;
      RECT 4.675 0.745 4.865 0.935 ;
      RECT 5.085 2.005 5.275 2.195 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.365 0.745 8.555 0.935 ;
      RECT 10.415 2.005 10.605 2.195 ;
      RECT 11.645 0.745 11.835 0.935 ;
    LAYER Metal2 ;
      RECT 0.115 1.16 8.195 1.36 ;
      RECT 1.755 1.58 6.145 1.78 ;
      RECT 2.165 0.74 6.145 0.94 ;
      RECT 2.575 2 10.655 2.2 ;
      RECT 8.315 0.74 11.885 0.94 ;
  END
END tb_mux3_1

END LIBRARY
