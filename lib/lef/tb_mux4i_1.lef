VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux4i_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux4i_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.415 0.75 2.625 ;
        RECT 0.59 1.55 0.75 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.46 1.575 4.03 1.785 ;
        RECT 3.87 1.55 4.03 1.81 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.22 1.155 9.79 1.365 ;
        RECT 9.63 1.155 9.79 1.81 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.94 1.575 6.51 1.785 ;
        RECT 6.35 1.55 6.51 1.81 ;
    END
  END A3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 0.735 2.39 1.81 ;
        RECT 2.23 0.735 4.03 0.945 ;
        RECT 3.805 1.155 4.095 1.365 ;
        RECT 3.87 0.735 4.03 1.365 ;
        RECT 4.625 1.155 4.915 1.365 ;
        RECT 4.69 1.155 4.85 1.81 ;
        RECT 6.76 0.735 8.15 0.945 ;
        RECT 7.99 0.735 8.15 1.81 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.725 1.155 13.015 1.365 ;
        RECT 12.79 1.155 12.95 1.81 ;
        RECT 12.79 1.575 13.36 1.785 ;
        RECT 14.365 1.155 14.655 1.365 ;
        RECT 14.43 1.155 14.59 1.81 ;
        RECT 16.005 1.155 16.295 1.365 ;
        RECT 16.07 1.155 16.23 1.81 ;
    END
  END S1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.74 1.13 10.9 2.65 ;
        RECT 10.74 1.155 11.31 1.365 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 5.94 2.81 6.1 4 ;
        RECT 9.22 2.81 9.38 4 ;
        RECT 11.56 2.81 11.72 4 ;
        RECT 15.66 2.39 15.82 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.94 -0.22 6.1 1.39 ;
        RECT 10.04 -0.22 10.2 1.39 ;
        RECT 11.56 -0.22 11.72 1.39 ;
        RECT 15.66 -0.22 15.82 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.59 0.735 1.98 0.945 ;
      RECT 1 0.735 1.16 2.625 ;
      RECT 1 2.415 4.85 2.625 ;
      RECT 1 2.81 1.16 3.07 ;
      RECT 1 2.835 1.98 3.045 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 1.41 1.995 5.26 2.205 ;
      RECT 1.82 0.735 1.98 1.39 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 2.64 1.13 2.8 1.39 ;
      RECT 2.64 1.155 3.62 1.365 ;
      RECT 2.64 2.415 2.8 3.07 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.46 1.13 3.62 1.39 ;
      RECT 4.69 0.735 5.26 0.945 ;
      RECT 5.1 0.735 5.26 2.65 ;
      RECT 6.76 1.13 6.92 1.39 ;
      RECT 6.76 1.155 7.74 1.365 ;
      RECT 7.17 1.55 7.33 3.045 ;
      RECT 7.17 2.835 8.15 3.045 ;
      RECT 7.515 1.575 7.805 1.785 ;
      RECT 7.58 1.13 7.74 1.39 ;
      RECT 7.58 1.575 7.74 2.65 ;
      RECT 7.99 1.995 8.15 3.045 ;
      RECT 7.99 1.995 9.38 2.205 ;
      RECT 8.335 1.575 8.625 1.785 ;
      RECT 8.4 1.13 8.56 1.785 ;
      RECT 8.4 1.155 8.97 1.365 ;
      RECT 8.4 2.39 8.56 2.65 ;
      RECT 8.4 2.415 10.2 2.625 ;
      RECT 8.81 1.55 8.97 2.205 ;
      RECT 10.04 2.415 10.2 3.07 ;
      RECT 11.15 1.55 11.31 2.625 ;
      RECT 11.15 2.415 14.18 2.625 ;
      RECT 11.56 1.575 12.54 1.785 ;
      RECT 11.97 1.55 12.13 1.81 ;
      RECT 12.38 0.735 12.54 1.39 ;
      RECT 12.38 0.735 13.36 0.945 ;
      RECT 13.2 0.735 13.36 1.39 ;
      RECT 13.2 2.39 13.36 2.65 ;
      RECT 13.545 1.995 13.835 2.205 ;
      RECT 13.61 1.55 13.77 2.205 ;
      RECT 14.02 1.13 14.18 2.625 ;
      RECT 14.02 2.81 14.18 3.07 ;
      RECT 14.02 2.835 15 3.045 ;
      RECT 14.43 0.735 15.41 0.945 ;
      RECT 14.84 2.81 15 3.07 ;
      RECT 15.25 0.735 15.41 1.81 ;
      RECT 16.415 1.995 16.705 2.205 ;
      RECT 16.48 1.13 16.64 2.65 ;
    LAYER Via1 ;
      RECT 3.265 2.425 3.455 2.615 ;
      RECT 3.855 1.165 4.045 1.355 ;
      RECT 4.675 1.165 4.865 1.355 ;
      RECT 4.705 2.005 4.895 2.195 ;
      RECT 7.105 0.745 7.295 0.935 ;
      RECT 7.565 1.585 7.755 1.775 ;
      RECT 7.585 2.845 7.775 3.035 ;
      RECT 8.385 1.585 8.575 1.775 ;
      RECT 8.545 1.165 8.735 1.355 ;
      RECT 11.905 1.585 12.095 1.775 ;
      RECT 12.775 1.165 12.965 1.355 ;
      RECT 13.595 2.005 13.785 2.195 ;
      RECT 14.415 1.165 14.605 1.355 ;
      RECT 14.785 0.745 14.975 0.935 ;
      RECT 16.055 1.165 16.245 1.355 ;
      RECT 16.465 2.005 16.655 2.195 ;
    LAYER Metal2 ;
      RECT 2.575 1.16 4.915 1.36 ;
      RECT 3.215 2.12 3.505 2.62 ;
      RECT 4.175 1.015 4.465 1.36 ;
      RECT 4.655 2 4.945 2.2 ;
      RECT 4.655 2.565 4.945 2.765 ;
      RECT 4.7 2 4.9 2.765 ;
      RECT 7.055 0.74 7.345 1.24 ;
      RECT 7.515 1.58 8.625 1.78 ;
      RECT 7.535 2.54 7.825 3.04 ;
      RECT 8.495 0.515 8.785 0.715 ;
      RECT 8.495 1.16 8.785 1.36 ;
      RECT 8.54 0.515 8.74 1.36 ;
      RECT 11.855 1.58 12.145 1.78 ;
      RECT 11.855 2.155 12.145 2.355 ;
      RECT 11.9 1.58 12.1 2.355 ;
      RECT 12.725 1.16 16.295 1.36 ;
      RECT 13.545 2 16.705 2.2 ;
      RECT 14.735 0.44 15.025 0.94 ;
    LAYER Via2 ;
      RECT 3.265 2.16 3.455 2.35 ;
      RECT 4.225 1.02 4.415 1.21 ;
      RECT 4.705 2.57 4.895 2.76 ;
      RECT 7.105 1.02 7.295 1.21 ;
      RECT 7.585 2.57 7.775 2.76 ;
      RECT 8.545 0.52 8.735 0.71 ;
      RECT 11.905 2.16 12.095 2.35 ;
      RECT 14.785 0.52 14.975 0.71 ;
    LAYER Metal3 ;
      RECT 3.215 2.155 12.145 2.355 ;
      RECT 4.175 1.015 7.345 1.215 ;
      RECT 4.655 2.565 7.825 2.765 ;
      RECT 8.495 0.515 15.025 0.715 ;
  END
END tb_mux4i_1

END LIBRARY
