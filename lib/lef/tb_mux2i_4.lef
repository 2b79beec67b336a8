VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2i_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2i_4 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.645 0.735 13.935 0.945 ;
        RECT 13.71 0.735 13.87 3.045 ;
        RECT 13.71 2.835 14.69 3.045 ;
        RECT 14.53 1.55 14.69 3.045 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.15 1.995 12.23 2.205 ;
        RECT 7.97 1.55 8.13 2.205 ;
        RECT 8.79 1.55 8.95 2.205 ;
        RECT 9.61 1.55 9.77 2.205 ;
        RECT 10.43 1.55 10.59 2.205 ;
        RECT 12.07 1.995 12.23 3.045 ;
        RECT 12.07 2.835 13.05 3.045 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.4508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.105 1.155 16.395 1.365 ;
        RECT 16.17 1.155 16.33 1.81 ;
        RECT 16.17 1.575 16.74 1.785 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.6916 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.13 0.34 3.045 ;
        RECT 0.18 2.835 6.9 3.045 ;
        RECT 1.41 0.735 7.31 0.945 ;
        RECT 1.82 0.735 1.98 3.045 ;
        RECT 3.46 0.735 3.62 1.39 ;
        RECT 3.46 2.81 3.62 3.07 ;
        RECT 5.1 0.735 5.26 1.39 ;
        RECT 5.1 2.81 5.26 3.07 ;
        RECT 6.74 0.735 6.9 1.39 ;
        RECT 6.74 2.81 6.9 3.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.76 4 ;
        RECT 8.38 2.81 8.54 4 ;
        RECT 10.02 2.81 10.18 4 ;
        RECT 11.66 2.81 11.82 4 ;
        RECT 13.3 2.81 13.46 4 ;
        RECT 14.94 2.81 15.1 4 ;
        RECT 16.58 2.81 16.74 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 8.38 -0.22 8.54 1.39 ;
        RECT 10.02 -0.22 10.18 1.39 ;
        RECT 11.66 -0.22 11.82 1.39 ;
        RECT 13.3 -0.22 13.46 1.39 ;
        RECT 14.94 -0.22 15.1 1.39 ;
        RECT 16.58 -0.22 16.74 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 1.155 0.815 1.365 ;
      RECT 0.59 1.155 0.75 1.81 ;
      RECT 0.935 0.735 1.225 0.945 ;
      RECT 0.935 1.575 1.225 1.785 ;
      RECT 0.935 1.995 1.225 2.205 ;
      RECT 1 0.735 1.16 1.785 ;
      RECT 1 1.995 1.16 2.65 ;
      RECT 1.345 1.155 1.635 1.365 ;
      RECT 1.41 1.155 1.57 1.81 ;
      RECT 2.165 1.155 2.455 1.365 ;
      RECT 2.23 1.155 2.39 1.81 ;
      RECT 2.23 2.415 3.62 2.625 ;
      RECT 2.575 1.575 2.865 1.785 ;
      RECT 2.64 1.13 2.8 1.785 ;
      RECT 2.64 2.39 2.8 2.65 ;
      RECT 2.985 1.155 3.275 1.365 ;
      RECT 3.05 1.155 3.21 1.81 ;
      RECT 3.395 1.995 3.685 2.205 ;
      RECT 3.46 1.995 3.62 2.625 ;
      RECT 3.805 2.415 4.095 2.625 ;
      RECT 3.87 1.55 4.03 2.625 ;
      RECT 3.87 1.995 6.9 2.205 ;
      RECT 4.215 1.575 4.505 1.785 ;
      RECT 4.28 1.13 4.44 1.785 ;
      RECT 4.28 2.39 4.44 2.65 ;
      RECT 4.28 2.415 11 2.625 ;
      RECT 4.69 1.55 4.85 2.205 ;
      RECT 5.51 1.55 5.67 2.205 ;
      RECT 5.855 1.575 6.145 1.785 ;
      RECT 5.92 1.13 6.08 1.785 ;
      RECT 5.92 2.39 6.08 2.65 ;
      RECT 6.33 1.55 6.49 2.205 ;
      RECT 7.15 2.835 7.72 3.045 ;
      RECT 7.495 0.735 7.785 0.945 ;
      RECT 7.56 0.735 7.72 1.39 ;
      RECT 7.56 2.39 7.72 3.045 ;
      RECT 9.135 0.735 9.425 0.945 ;
      RECT 9.2 0.735 9.36 1.39 ;
      RECT 9.2 2.415 9.36 3.07 ;
      RECT 10.775 0.735 11.065 0.945 ;
      RECT 10.84 0.735 11 1.39 ;
      RECT 10.84 2.39 11 2.65 ;
      RECT 12.005 0.735 12.295 0.945 ;
      RECT 12.07 0.735 12.23 1.81 ;
      RECT 12.415 1.575 12.705 1.785 ;
      RECT 12.415 1.995 12.705 2.205 ;
      RECT 12.48 1.13 12.64 1.785 ;
      RECT 12.48 1.995 12.64 2.65 ;
      RECT 12.825 0.735 13.115 0.945 ;
      RECT 12.89 0.735 13.05 1.81 ;
      RECT 14.055 1.575 14.345 1.785 ;
      RECT 14.055 1.995 14.345 2.205 ;
      RECT 14.12 1.13 14.28 1.785 ;
      RECT 14.12 1.995 14.28 2.65 ;
      RECT 15.285 1.155 15.575 1.365 ;
      RECT 15.35 1.155 15.51 1.81 ;
      RECT 15.695 2.415 15.985 2.625 ;
      RECT 15.76 1.13 15.92 3.07 ;
    LAYER Via1 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 0.985 0.745 1.175 0.935 ;
      RECT 0.985 1.585 1.175 1.775 ;
      RECT 0.985 2.005 1.175 2.195 ;
      RECT 1.395 1.165 1.585 1.355 ;
      RECT 2.215 1.165 2.405 1.355 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.035 1.165 3.225 1.355 ;
      RECT 3.445 2.005 3.635 2.195 ;
      RECT 3.855 2.425 4.045 2.615 ;
      RECT 4.265 1.585 4.455 1.775 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 7.545 0.745 7.735 0.935 ;
      RECT 9.185 0.745 9.375 0.935 ;
      RECT 10.825 0.745 11.015 0.935 ;
      RECT 12.055 0.745 12.245 0.935 ;
      RECT 12.465 1.585 12.655 1.775 ;
      RECT 12.465 2.005 12.655 2.195 ;
      RECT 12.875 0.745 13.065 0.935 ;
      RECT 13.695 0.745 13.885 0.935 ;
      RECT 14.105 1.585 14.295 1.775 ;
      RECT 14.105 2.005 14.295 2.195 ;
      RECT 15.335 1.165 15.525 1.355 ;
      RECT 15.745 2.425 15.935 2.615 ;
      RECT 16.155 1.165 16.345 1.355 ;
    LAYER Metal2 ;
      RECT 0.115 0.74 11.065 0.94 ;
      RECT 0.115 1.16 16.395 1.36 ;
      RECT 0.115 1.58 2.865 1.78 ;
      RECT 0.115 2 15.165 2.2 ;
      RECT 1.345 2.42 15.985 2.62 ;
      RECT 3.395 1.58 14.345 1.78 ;
      RECT 11.595 0.74 14.345 0.94 ;
  END
END tb_mux2i_4

END LIBRARY
