VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2_8 0 0 ;
  SIZE 15.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.28 1.575 4.85 1.785 ;
        RECT 4.69 0.735 4.85 1.81 ;
        RECT 4.69 0.735 5.67 0.945 ;
        RECT 5.51 0.735 5.67 1.81 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 0.735 6.49 1.81 ;
        RECT 6.33 0.735 7.31 0.945 ;
        RECT 7.15 0.735 7.31 1.81 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 1.155 2.455 1.365 ;
        RECT 2.23 1.155 2.39 1.81 ;
        RECT 2.985 1.155 3.275 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
        RECT 14.12 1.995 14.69 2.205 ;
        RECT 14.465 1.155 14.755 1.365 ;
        RECT 14.53 1.155 14.69 2.205 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.1336 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.905 0.735 8.95 0.945 ;
        RECT 8.38 0.735 8.54 3.07 ;
        RECT 9.955 0.735 10.245 0.945 ;
        RECT 10.02 0.735 10.18 2.65 ;
        RECT 11.595 0.735 11.885 0.945 ;
        RECT 11.66 0.735 11.82 2.65 ;
        RECT 13.235 0.735 13.525 0.945 ;
        RECT 13.3 0.735 13.46 3.07 ;
      LAYER Via1 ;
        RECT 7.955 0.745 8.145 0.935 ;
        RECT 10.005 0.745 10.195 0.935 ;
        RECT 11.645 0.745 11.835 0.935 ;
        RECT 13.285 0.745 13.475 0.935 ;
      LAYER Metal2 ;
        RECT 7.905 0.74 13.935 0.94 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.36 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 5.92 2.81 6.08 4 ;
        RECT 7.56 2.81 7.72 4 ;
        RECT 9.2 2.81 9.36 4 ;
        RECT 10.84 2.81 11 4 ;
        RECT 12.48 2.81 12.64 4 ;
        RECT 14.12 2.81 14.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.92 -0.22 6.08 1.39 ;
        RECT 7.56 -0.22 7.72 1.39 ;
        RECT 9.2 -0.22 9.36 1.39 ;
        RECT 10.84 -0.22 11 1.39 ;
        RECT 12.48 -0.22 12.64 1.39 ;
        RECT 14.12 -0.22 14.28 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 1.995 0.405 2.205 ;
      RECT 0.18 1.13 0.34 3.07 ;
      RECT 0.525 2.835 0.815 3.045 ;
      RECT 0.59 1.55 0.75 3.045 ;
      RECT 0.935 1.575 1.225 1.785 ;
      RECT 1 0.735 1.16 1.39 ;
      RECT 1 0.735 4.03 0.945 ;
      RECT 1 1.575 1.16 2.65 ;
      RECT 1.345 2.835 1.635 3.045 ;
      RECT 1.41 1.55 1.57 3.045 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.82 1.13 1.98 2.65 ;
      RECT 2.575 2.415 2.865 2.625 ;
      RECT 2.64 1.13 2.8 2.625 ;
      RECT 2.64 2.81 2.8 3.07 ;
      RECT 2.64 2.835 4.03 3.045 ;
      RECT 2.985 1.995 3.685 2.205 ;
      RECT 3.05 1.995 3.21 2.625 ;
      RECT 3.05 2.415 3.62 2.625 ;
      RECT 3.46 1.13 3.62 2.65 ;
      RECT 3.87 0.735 4.03 2.205 ;
      RECT 3.87 1.995 5.26 2.205 ;
      RECT 3.87 2.415 4.03 3.045 ;
      RECT 3.87 2.415 5.26 2.625 ;
      RECT 5.1 1.13 5.26 2.205 ;
      RECT 5.1 2.39 5.26 2.65 ;
      RECT 5.445 2.415 5.735 2.625 ;
      RECT 5.51 1.995 5.67 2.625 ;
      RECT 5.51 1.995 7.31 2.205 ;
      RECT 6.74 1.13 6.9 2.205 ;
      RECT 6.74 2.415 6.9 3.07 ;
      RECT 6.74 2.415 7.72 2.625 ;
      RECT 7.495 1.575 7.785 1.785 ;
      RECT 7.56 1.575 7.72 2.625 ;
      RECT 7.905 1.995 8.195 2.205 ;
      RECT 7.97 1.55 8.13 2.205 ;
      RECT 8.725 1.995 9.015 2.205 ;
      RECT 8.79 1.55 8.95 2.205 ;
      RECT 9.545 1.995 9.835 2.205 ;
      RECT 9.61 1.55 9.77 2.205 ;
      RECT 10.365 1.995 10.655 2.205 ;
      RECT 10.43 1.55 10.59 2.205 ;
      RECT 11.185 1.995 11.475 2.205 ;
      RECT 11.25 1.55 11.41 2.205 ;
      RECT 12.005 1.995 12.295 2.205 ;
      RECT 12.07 1.55 12.23 2.205 ;
      RECT 12.825 1.995 13.115 2.205 ;
      RECT 12.89 1.55 13.05 2.205 ;
      RECT 13.645 1.995 13.935 2.205 ;
      RECT 13.71 1.55 13.87 2.205 ;
      RECT 14.465 2.835 15.1 3.045 ;
      RECT 14.94 1.13 15.1 3.045 ;
    LAYER Via1 ;
      RECT 0.165 2.005 0.355 2.195 ;
      RECT 0.575 2.845 0.765 3.035 ;
      RECT 0.985 1.585 1.175 1.775 ;
      RECT 1.395 2.845 1.585 3.035 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 2.215 1.165 2.405 1.355 ;
      RECT 2.625 2.425 2.815 2.615 ;
      RECT 3.035 1.165 3.225 1.355 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.445 2.005 3.635 2.195 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.955 2.005 8.145 2.195 ;
      RECT 8.775 2.005 8.965 2.195 ;
      RECT 9.595 2.005 9.785 2.195 ;
      RECT 10.415 2.005 10.605 2.195 ;
      RECT 11.235 2.005 11.425 2.195 ;
      RECT 12.055 2.005 12.245 2.195 ;
      RECT 12.875 2.005 13.065 2.195 ;
      RECT 13.695 2.005 13.885 2.195 ;
      RECT 14.515 1.165 14.705 1.355 ;
      RECT 14.515 2.845 14.705 3.035 ;
    LAYER Metal2 ;
      RECT 0.115 1.58 7.785 1.78 ;
      RECT 0.115 2 13.935 2.2 ;
      RECT 0.115 2.42 15.165 2.62 ;
      RECT 0.115 2.84 14.755 3.04 ;
      RECT 2.165 1.16 15.165 1.36 ;
  END
END tb_mux2_8

END LIBRARY
