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
        RECT 1.41 0.735 1.57 1.81 ;
        RECT 1.41 0.735 2.8 0.945 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.46 0.735 4.03 0.945 ;
        RECT 3.87 0.735 4.03 1.81 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.835 0.75 3.045 ;
        RECT 0.59 1.55 0.75 3.045 ;
    END
  END A2
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.985 1.155 3.685 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
        RECT 3.05 1.575 3.62 1.785 ;
        RECT 3.46 1.155 3.62 1.785 ;
        RECT 5.445 1.155 5.735 1.365 ;
        RECT 5.51 1.155 5.67 1.81 ;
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
        RECT 10.84 2.835 11.82 3.045 ;
        RECT 11.185 1.155 11.475 1.365 ;
        RECT 11.25 1.155 11.41 3.045 ;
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
      RECT 0.115 1.995 0.405 2.205 ;
      RECT 0.18 1.13 0.34 2.65 ;
      RECT 1.755 1.575 2.045 1.785 ;
      RECT 1.755 2.415 2.045 2.625 ;
      RECT 1.82 1.575 1.98 2.625 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 1.82 2.835 3.275 3.045 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.23 1.995 6.08 2.205 ;
      RECT 2.575 1.575 2.865 1.785 ;
      RECT 2.64 1.13 2.8 1.785 ;
      RECT 2.64 1.995 2.8 2.65 ;
      RECT 4.28 1.575 4.44 2.205 ;
      RECT 4.28 1.575 5.26 1.785 ;
      RECT 4.69 1.55 4.85 1.81 ;
      RECT 5.035 2.415 5.325 2.625 ;
      RECT 5.1 2.415 5.26 3.07 ;
      RECT 5.855 2.835 6.145 3.045 ;
      RECT 5.92 1.13 6.08 2.205 ;
      RECT 5.92 2.39 6.08 3.045 ;
      RECT 6.265 1.155 6.555 1.365 ;
      RECT 6.265 1.995 6.555 2.205 ;
      RECT 6.33 1.155 6.49 2.205 ;
      RECT 7.085 2.835 7.375 3.045 ;
      RECT 7.15 1.55 7.31 3.045 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 9.135 2.835 9.835 3.045 ;
      RECT 9.2 2.39 9.36 3.045 ;
      RECT 9.545 0.735 9.835 0.945 ;
      RECT 9.61 0.735 9.77 3.045 ;
      RECT 10.365 2.415 10.655 2.625 ;
      RECT 10.43 1.55 10.59 2.625 ;
      RECT 11.595 0.735 11.885 0.945 ;
      RECT 11.66 0.735 11.82 1.39 ;
    LAYER Via1 ;
      RECT 0.165 2.005 0.355 2.195 ;
      RECT 1.805 1.585 1.995 1.775 ;
      RECT 1.805 2.425 1.995 2.615 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.035 1.165 3.225 1.355 ;
      RECT 3.035 2.845 3.225 3.035 ;
      RECT 3.445 1.165 3.635 1.355 ;
      RECT 5.085 2.425 5.275 2.615 ;
      RECT 5.495 1.165 5.685 1.355 ;
      RECT 5.905 2.845 6.095 3.035 ;
      RECT 6.315 1.165 6.505 1.355 ;
      RECT 6.315 2.005 6.505 2.195 ;
      RECT 6.725 1.585 6.915 1.775 ;
      RECT 7.135 2.845 7.325 3.035 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.775 1.165 8.965 1.355 ;
      RECT 9.185 1.585 9.375 1.775 ;
      RECT 9.185 2.845 9.375 3.035 ;
      RECT 9.595 0.745 9.785 0.935 ;
      RECT 9.595 2.845 9.785 3.035 ;
      RECT 10.415 2.425 10.605 2.615 ;
      RECT 11.235 1.165 11.425 1.355 ;
      RECT 11.645 0.745 11.835 0.935 ;
      RECT 11.645 1.585 11.835 1.775 ;
    LAYER Metal2 ;
      RECT 0.115 2 6.555 2.2 ;
      RECT 1.345 1.58 2.865 1.78 ;
      RECT 1.345 2.84 6.145 3.04 ;
      RECT 1.755 2.42 10.655 2.62 ;
      RECT 2.575 1.16 5.735 1.36 ;
      RECT 5.855 1.58 11.885 1.78 ;
      RECT 6.265 1.16 8.195 1.36 ;
      RECT 7.085 2.84 9.835 3.04 ;
      RECT 8.725 1.16 11.475 1.36 ;
      RECT 9.545 0.74 11.885 0.94 ;
  END
END tb_mux3_1

END LIBRARY
