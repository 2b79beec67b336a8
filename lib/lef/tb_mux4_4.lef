VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux4_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux4_4 0 0 ;
  SIZE 34.08 BY 3.78 ;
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
        RECT 8.81 1.995 9.79 2.205 ;
        RECT 9.63 1.55 9.79 2.205 ;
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
        RECT 1.41 0.735 4.03 0.945 ;
        RECT 2.23 0.735 2.39 1.81 ;
        RECT 3.805 1.155 4.095 1.365 ;
        RECT 3.87 0.735 4.03 1.365 ;
        RECT 4.625 1.155 4.915 1.365 ;
        RECT 4.69 1.155 4.85 1.81 ;
        RECT 7.99 0.735 8.15 1.81 ;
        RECT 7.99 0.735 9.79 0.945 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.4508 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.085 1.155 11.375 1.365 ;
        RECT 11.15 1.155 11.31 2.625 ;
        RECT 11.15 2.415 11.72 2.625 ;
        RECT 12.725 1.155 13.015 1.365 ;
        RECT 12.79 1.155 12.95 1.81 ;
        RECT 14.365 1.155 14.655 1.365 ;
        RECT 14.43 1.155 14.59 1.81 ;
        RECT 17.645 1.155 17.935 1.365 ;
        RECT 17.71 1.155 17.87 1.81 ;
        RECT 18.465 1.155 18.755 1.365 ;
        RECT 18.53 1.155 18.69 1.81 ;
        RECT 19.285 1.155 19.575 1.365 ;
        RECT 19.35 1.155 19.51 1.81 ;
        RECT 26.57 0.735 26.73 1.81 ;
        RECT 26.57 0.735 30.42 0.945 ;
        RECT 28.21 0.735 28.37 1.81 ;
        RECT 29.03 0.735 29.19 1.81 ;
        RECT 29.85 0.735 30.01 1.81 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 6.2496 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.135 1.575 13.425 1.785 ;
        RECT 13.2 1.575 13.36 2.65 ;
        RECT 13.955 1.575 14.245 1.785 ;
        RECT 14.02 1.13 14.18 1.785 ;
        RECT 17.71 2.835 22.38 3.045 ;
        RECT 18.12 2.81 18.28 3.07 ;
        RECT 19.695 1.575 19.985 1.785 ;
        RECT 19.76 1.575 19.92 3.045 ;
        RECT 20.515 1.575 20.805 1.785 ;
        RECT 20.58 1.13 20.74 1.785 ;
        RECT 22.22 1.13 22.38 3.045 ;
        RECT 23.635 1.575 23.925 1.785 ;
        RECT 23.7 1.575 23.86 3.07 ;
        RECT 23.7 2.835 27.96 3.045 ;
        RECT 25.34 2.81 25.5 3.07 ;
        RECT 26.915 1.575 27.205 1.785 ;
        RECT 26.98 1.13 27.14 1.785 ;
        RECT 27.735 1.575 28.025 1.785 ;
        RECT 27.8 1.13 27.96 1.785 ;
        RECT 27.8 2.81 27.96 3.07 ;
        RECT 29.375 1.575 29.665 1.785 ;
        RECT 29.44 1.13 29.6 1.785 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 34.08 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 4.28 2.39 4.44 4 ;
        RECT 5.94 2.39 6.1 4 ;
        RECT 9.22 2.81 9.38 4 ;
        RECT 11.56 2.81 11.72 4 ;
        RECT 14.84 2.81 15 4 ;
        RECT 16.48 2.81 16.64 4 ;
        RECT 31.08 2.81 31.24 4 ;
        RECT 32.72 2.81 32.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.08 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.94 -0.22 6.1 1.39 ;
        RECT 10.04 -0.22 10.2 1.39 ;
        RECT 12.38 -0.22 12.54 1.39 ;
        RECT 15.66 -0.22 15.82 1.39 ;
        RECT 17.3 -0.22 17.46 1.39 ;
        RECT 18.94 -0.22 19.1 1.39 ;
        RECT 31.08 -0.22 31.24 1.39 ;
        RECT 32.72 -0.22 32.88 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 1.155 1.16 2.625 ;
      RECT 1 1.155 1.98 1.365 ;
      RECT 1 2.415 3.21 2.625 ;
      RECT 1 2.81 1.16 3.07 ;
      RECT 1 2.835 1.98 3.045 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 1.41 1.995 5.26 2.205 ;
      RECT 1.82 1.13 1.98 1.39 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 2.64 1.13 2.8 1.39 ;
      RECT 2.64 1.155 3.62 1.365 ;
      RECT 2.64 2.415 2.8 3.07 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.46 1.13 3.62 1.39 ;
      RECT 4.69 0.735 5.26 0.945 ;
      RECT 5.1 0.735 5.26 3.07 ;
      RECT 6.76 0.735 6.92 1.39 ;
      RECT 6.76 0.735 7.74 0.945 ;
      RECT 6.76 1.575 7.74 1.785 ;
      RECT 7.105 1.155 7.395 1.365 ;
      RECT 7.17 1.155 7.33 1.81 ;
      RECT 7.17 2.415 7.74 2.625 ;
      RECT 7.58 0.735 7.74 1.39 ;
      RECT 7.58 1.995 7.74 2.65 ;
      RECT 7.58 1.995 8.56 2.205 ;
      RECT 8.4 1.13 8.56 2.205 ;
      RECT 8.4 2.39 8.56 2.65 ;
      RECT 8.4 2.415 10.2 2.625 ;
      RECT 8.745 1.155 9.035 1.365 ;
      RECT 8.81 1.155 8.97 1.81 ;
      RECT 10.04 2.39 10.2 2.65 ;
      RECT 10.675 1.995 10.965 2.205 ;
      RECT 10.74 1.995 10.9 2.65 ;
      RECT 11.495 0.735 11.785 0.945 ;
      RECT 11.56 0.735 11.72 1.39 ;
      RECT 11.905 2.415 12.195 2.625 ;
      RECT 11.97 1.55 12.13 2.625 ;
      RECT 12.315 2.835 12.605 3.045 ;
      RECT 12.38 2.39 12.54 3.045 ;
      RECT 13.135 0.735 13.425 0.945 ;
      RECT 13.2 0.735 13.36 1.39 ;
      RECT 13.545 1.995 14.245 2.205 ;
      RECT 13.61 1.55 13.77 2.205 ;
      RECT 14.02 1.995 14.18 2.65 ;
      RECT 14.775 0.735 15.065 0.945 ;
      RECT 14.84 0.735 15 1.39 ;
      RECT 15.185 2.415 15.475 2.625 ;
      RECT 15.25 1.55 15.41 2.625 ;
      RECT 15.595 2.835 15.885 3.045 ;
      RECT 15.66 2.39 15.82 3.045 ;
      RECT 16.005 2.415 16.295 2.625 ;
      RECT 16.07 1.55 16.23 2.625 ;
      RECT 16.415 0.735 16.705 0.945 ;
      RECT 16.48 0.735 16.64 1.39 ;
      RECT 16.825 2.415 17.115 2.625 ;
      RECT 16.89 1.55 17.05 2.625 ;
      RECT 17.235 2.835 17.525 3.045 ;
      RECT 17.3 2.39 17.46 3.045 ;
      RECT 17.3 2.415 19.51 2.625 ;
      RECT 18.055 1.995 18.345 2.205 ;
      RECT 18.12 1.13 18.28 2.205 ;
      RECT 18.94 2.39 19.1 2.65 ;
      RECT 19.695 0.735 19.985 0.945 ;
      RECT 19.76 0.735 19.92 1.39 ;
      RECT 20.105 1.995 20.395 2.205 ;
      RECT 20.17 1.55 20.33 2.205 ;
      RECT 20.58 1.995 21.97 2.205 ;
      RECT 20.925 0.735 21.215 0.945 ;
      RECT 20.99 0.735 21.15 1.365 ;
      RECT 20.99 1.155 21.56 1.365 ;
      RECT 20.99 1.55 21.15 2.205 ;
      RECT 21.4 0.735 23.2 0.945 ;
      RECT 21.4 1.13 21.56 1.39 ;
      RECT 21.81 1.55 21.97 2.205 ;
      RECT 22.565 2.415 22.855 2.625 ;
      RECT 22.63 0.735 22.79 2.625 ;
      RECT 24.045 1.155 24.335 1.365 ;
      RECT 24.11 1.155 24.27 1.81 ;
      RECT 24.52 2.39 24.68 2.65 ;
      RECT 24.52 2.415 33.7 2.625 ;
      RECT 24.865 1.155 25.155 1.365 ;
      RECT 24.93 1.155 25.09 1.81 ;
      RECT 25.685 1.155 25.975 1.365 ;
      RECT 25.75 0.735 25.91 1.81 ;
      RECT 25.75 0.735 26.32 0.945 ;
      RECT 26.16 1.13 26.32 2.205 ;
      RECT 26.16 1.995 33.7 2.205 ;
      RECT 26.16 2.39 26.32 2.65 ;
      RECT 26.98 2.39 27.14 2.65 ;
      RECT 27.325 1.155 27.615 1.365 ;
      RECT 27.39 1.155 27.55 1.81 ;
      RECT 28.62 1.13 28.78 2.205 ;
      RECT 30.26 1.13 30.42 2.205 ;
      RECT 30.26 2.39 30.42 2.65 ;
      RECT 30.605 1.155 30.895 1.365 ;
      RECT 30.67 1.155 30.83 1.81 ;
      RECT 31.425 1.155 31.715 1.365 ;
      RECT 31.49 1.155 31.65 1.81 ;
      RECT 31.9 0.735 32.47 0.945 ;
      RECT 31.9 1.13 32.06 2.205 ;
      RECT 31.9 2.39 32.06 2.65 ;
      RECT 32.245 1.155 32.535 1.365 ;
      RECT 32.31 0.735 32.47 1.81 ;
      RECT 33.065 1.155 33.355 1.365 ;
      RECT 33.13 1.155 33.29 1.81 ;
      RECT 33.54 1.13 33.7 2.205 ;
      RECT 33.54 2.39 33.7 2.65 ;
    LAYER Via1 ;
      RECT 2.305 0.745 2.495 0.935 ;
      RECT 2.785 2.425 2.975 2.615 ;
      RECT 3.855 1.165 4.045 1.355 ;
      RECT 4.225 2.005 4.415 2.195 ;
      RECT 4.675 1.165 4.865 1.355 ;
      RECT 7.105 1.585 7.295 1.775 ;
      RECT 7.155 1.165 7.345 1.355 ;
      RECT 8.065 2.005 8.255 2.195 ;
      RECT 8.545 0.745 8.735 0.935 ;
      RECT 8.795 1.165 8.985 1.355 ;
      RECT 10.725 2.005 10.915 2.195 ;
      RECT 11.135 1.165 11.325 1.355 ;
      RECT 11.545 0.745 11.735 0.935 ;
      RECT 11.955 2.425 12.145 2.615 ;
      RECT 12.365 2.845 12.555 3.035 ;
      RECT 12.775 1.165 12.965 1.355 ;
      RECT 13.185 0.745 13.375 0.935 ;
      RECT 13.185 1.585 13.375 1.775 ;
      RECT 13.595 2.005 13.785 2.195 ;
      RECT 14.005 1.585 14.195 1.775 ;
      RECT 14.005 2.005 14.195 2.195 ;
      RECT 14.415 1.165 14.605 1.355 ;
      RECT 14.825 0.745 15.015 0.935 ;
      RECT 15.235 2.425 15.425 2.615 ;
      RECT 15.645 2.845 15.835 3.035 ;
      RECT 16.055 2.425 16.245 2.615 ;
      RECT 16.465 0.745 16.655 0.935 ;
      RECT 16.875 2.425 17.065 2.615 ;
      RECT 17.285 2.845 17.475 3.035 ;
      RECT 17.695 1.165 17.885 1.355 ;
      RECT 18.105 2.005 18.295 2.195 ;
      RECT 18.515 1.165 18.705 1.355 ;
      RECT 19.335 1.165 19.525 1.355 ;
      RECT 19.745 0.745 19.935 0.935 ;
      RECT 19.745 1.585 19.935 1.775 ;
      RECT 20.155 2.005 20.345 2.195 ;
      RECT 20.565 1.585 20.755 1.775 ;
      RECT 20.975 0.745 21.165 0.935 ;
      RECT 20.975 2.005 21.165 2.195 ;
      RECT 21.985 2.845 22.175 3.035 ;
      RECT 22.615 2.425 22.805 2.615 ;
      RECT 23.685 1.585 23.875 1.775 ;
      RECT 23.905 2.845 24.095 3.035 ;
      RECT 24.095 1.165 24.285 1.355 ;
      RECT 24.915 1.165 25.105 1.355 ;
      RECT 25.735 1.165 25.925 1.355 ;
      RECT 26.965 1.585 27.155 1.775 ;
      RECT 27.375 1.165 27.565 1.355 ;
      RECT 27.785 1.585 27.975 1.775 ;
      RECT 29.425 1.585 29.615 1.775 ;
      RECT 30.145 0.745 30.335 0.935 ;
      RECT 30.655 1.165 30.845 1.355 ;
      RECT 31.475 1.165 31.665 1.355 ;
      RECT 32.295 1.165 32.485 1.355 ;
      RECT 33.115 1.165 33.305 1.355 ;
    LAYER Metal2 ;
      RECT 2.255 0.44 2.545 0.94 ;
      RECT 2.735 2.42 3.025 2.62 ;
      RECT 2.735 3.475 3.025 3.675 ;
      RECT 2.78 2.42 2.98 3.675 ;
      RECT 3.805 1.16 4.915 1.36 ;
      RECT 4.175 2 4.465 2.2 ;
      RECT 4.175 2.42 4.465 2.62 ;
      RECT 4.22 2 4.42 2.64 ;
      RECT 7.055 1.58 7.345 1.78 ;
      RECT 7.055 2.42 7.345 2.62 ;
      RECT 7.1 1.58 7.3 2.62 ;
      RECT 7.105 1.16 9.035 1.36 ;
      RECT 8.015 1.7 8.305 2.2 ;
      RECT 8.495 0.44 8.785 0.94 ;
      RECT 10.675 0.74 21.215 0.94 ;
      RECT 10.675 1.58 21.215 1.78 ;
      RECT 10.675 2 22.855 2.2 ;
      RECT 11.085 1.16 21.215 1.36 ;
      RECT 11.905 2.42 23.265 2.62 ;
      RECT 11.905 2.84 17.525 3.04 ;
      RECT 19.055 3.475 19.345 3.675 ;
      RECT 19.1 2.42 19.3 3.675 ;
      RECT 21.935 2.84 22.225 3.04 ;
      RECT 21.935 3.26 22.225 3.46 ;
      RECT 21.98 2.84 22.18 3.48 ;
      RECT 22.415 0.515 22.705 0.715 ;
      RECT 22.46 0.515 22.66 2.2 ;
      RECT 23.635 1.58 29.665 1.78 ;
      RECT 23.855 2.84 24.145 3.04 ;
      RECT 23.855 3.26 24.145 3.46 ;
      RECT 23.9 2.84 24.1 3.48 ;
      RECT 24.045 1.16 27.615 1.36 ;
      RECT 24.335 0.515 24.625 0.715 ;
      RECT 24.38 0.515 24.58 1.36 ;
      RECT 30.095 0.74 30.385 0.94 ;
      RECT 30.095 1.16 30.385 1.36 ;
      RECT 30.14 0.74 30.34 1.38 ;
      RECT 30.605 1.16 33.355 1.36 ;
      RECT 31.055 1.745 31.345 1.945 ;
      RECT 31.1 1.16 31.3 1.945 ;
    LAYER Via2 ;
      RECT 2.305 0.52 2.495 0.71 ;
      RECT 2.785 3.48 2.975 3.67 ;
      RECT 4.225 2.425 4.415 2.615 ;
      RECT 7.105 2.425 7.295 2.615 ;
      RECT 8.065 1.75 8.255 1.94 ;
      RECT 8.545 0.52 8.735 0.71 ;
      RECT 19.105 3.48 19.295 3.67 ;
      RECT 20.545 1.165 20.735 1.355 ;
      RECT 21.985 3.265 22.175 3.455 ;
      RECT 22.465 0.52 22.655 0.71 ;
      RECT 23.905 3.265 24.095 3.455 ;
      RECT 24.385 0.52 24.575 0.71 ;
      RECT 30.145 1.165 30.335 1.355 ;
      RECT 31.105 1.75 31.295 1.94 ;
    LAYER Metal3 ;
      RECT 2.255 0.515 8.785 0.715 ;
      RECT 2.735 3.475 19.345 3.675 ;
      RECT 4.175 2.42 7.345 2.62 ;
      RECT 8.015 1.745 31.345 1.945 ;
      RECT 20.495 1.16 30.385 1.36 ;
      RECT 21.935 3.26 24.145 3.46 ;
      RECT 22.415 0.515 24.625 0.715 ;
  END
END tb_mux4_4

END LIBRARY
