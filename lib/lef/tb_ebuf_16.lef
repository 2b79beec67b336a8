VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_ebuf_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_ebuf_16 0 0 ;
  SIZE 48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 0.735 2.455 0.945 ;
        RECT 2.23 0.735 2.39 1.81 ;
        RECT 2.985 0.735 3.275 0.945 ;
        RECT 3.05 0.735 3.21 1.81 ;
        RECT 3.87 0.735 4.03 1.81 ;
        RECT 3.87 0.735 4.915 0.945 ;
        RECT 4.69 0.735 4.85 1.81 ;
      LAYER Via1 ;
        RECT 2.215 0.745 2.405 0.935 ;
        RECT 3.035 0.745 3.225 0.935 ;
        RECT 4.675 0.745 4.865 0.935 ;
      LAYER Metal2 ;
        RECT 2.165 0.74 4.915 0.94 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 2.0228 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.735 0.75 1.81 ;
        RECT 0.59 0.735 1.57 0.945 ;
        RECT 1.41 0.735 1.57 1.81 ;
        RECT 12.09 0.735 12.25 1.81 ;
        RECT 12.09 0.735 13.89 0.945 ;
        RECT 13.73 0.735 13.89 3.045 ;
        RECT 13.73 2.835 15.53 3.045 ;
        RECT 14.55 1.55 14.71 3.045 ;
        RECT 15.37 1.55 15.53 3.045 ;
        RECT 21.42 0.735 21.99 0.945 ;
        RECT 21.765 1.155 22.055 1.365 ;
        RECT 21.83 0.735 21.99 1.365 ;
        RECT 22.585 1.155 22.875 1.365 ;
        RECT 22.65 1.155 22.81 1.81 ;
        RECT 24.225 1.155 24.515 1.365 ;
        RECT 24.29 1.155 24.45 1.81 ;
        RECT 25.045 1.155 25.335 1.365 ;
        RECT 25.11 1.155 25.27 1.81 ;
        RECT 25.865 1.155 26.155 1.365 ;
        RECT 25.93 1.155 26.09 1.81 ;
        RECT 33.21 0.735 33.37 1.81 ;
        RECT 33.21 0.735 35.01 0.945 ;
        RECT 34.85 0.735 35.01 2.205 ;
        RECT 34.85 1.995 36.65 2.205 ;
        RECT 35.67 1.55 35.83 2.205 ;
        RECT 36.49 1.55 36.65 2.205 ;
        RECT 43.77 0.735 43.93 1.81 ;
        RECT 43.77 0.735 45.57 0.945 ;
        RECT 45.41 0.735 45.57 2.205 ;
        RECT 45.41 1.995 47.21 2.205 ;
        RECT 46.23 1.55 46.39 2.205 ;
        RECT 47.05 1.55 47.21 2.205 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 11.1552 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.94 0.735 6.1 1.39 ;
        RECT 5.94 0.735 9.38 0.945 ;
        RECT 6.76 1.995 6.92 2.65 ;
        RECT 6.76 1.995 8.56 2.205 ;
        RECT 7.58 0.735 7.74 2.205 ;
        RECT 8.4 1.995 8.56 2.65 ;
        RECT 9.22 0.735 9.38 1.39 ;
        RECT 16.435 0.735 16.725 0.945 ;
        RECT 16.5 0.735 16.66 2.205 ;
        RECT 16.5 1.995 19.12 2.205 ;
        RECT 17.32 1.995 17.48 2.65 ;
        RECT 18.14 1.13 18.3 2.205 ;
        RECT 18.96 1.995 19.12 2.65 ;
        RECT 19.715 0.735 20.005 0.945 ;
        RECT 19.78 0.735 19.94 1.39 ;
        RECT 27.06 1.13 27.22 2.205 ;
        RECT 27.06 1.995 29.68 2.205 ;
        RECT 27.88 1.995 28.04 2.65 ;
        RECT 28.7 1.13 28.86 2.205 ;
        RECT 29.52 1.995 29.68 2.65 ;
        RECT 30.275 1.995 30.565 2.205 ;
        RECT 30.34 1.13 30.5 2.205 ;
        RECT 37.62 0.735 37.78 1.39 ;
        RECT 37.62 0.735 41.88 0.945 ;
        RECT 38.375 2.415 38.665 2.625 ;
        RECT 38.44 2.415 38.6 3.07 ;
        RECT 39.26 0.735 39.42 1.39 ;
        RECT 40.015 2.415 40.305 2.625 ;
        RECT 40.08 2.415 40.24 3.07 ;
        RECT 40.9 0.735 41.06 1.39 ;
        RECT 41.655 2.415 41.945 2.625 ;
        RECT 41.72 0.735 41.88 2.625 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 48 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 1.82 2.81 1.98 4 ;
        RECT 3.46 2.81 3.62 4 ;
        RECT 5.1 2.39 5.26 4 ;
        RECT 10.04 2.39 10.2 4 ;
        RECT 11.68 2.39 11.84 4 ;
        RECT 13.32 2.39 13.48 4 ;
        RECT 20.6 2.81 20.76 4 ;
        RECT 22.24 2.81 22.4 4 ;
        RECT 23.88 2.39 24.04 4 ;
        RECT 31.16 2.81 31.32 4 ;
        RECT 32.8 2.81 32.96 4 ;
        RECT 34.44 2.81 34.6 4 ;
        RECT 41.72 2.81 41.88 4 ;
        RECT 43.36 2.81 43.52 4 ;
        RECT 45 2.39 45.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 48 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 1.82 -0.22 1.98 1.39 ;
        RECT 3.46 -0.22 3.62 1.39 ;
        RECT 5.1 -0.22 5.26 1.39 ;
        RECT 11.68 -0.22 11.84 1.39 ;
        RECT 14.14 -0.22 14.3 1.39 ;
        RECT 15.78 -0.22 15.94 1.39 ;
        RECT 22.24 -0.22 22.4 1.39 ;
        RECT 24.7 -0.22 24.86 1.39 ;
        RECT 26.34 -0.22 26.5 1.39 ;
        RECT 32.8 -0.22 32.96 1.39 ;
        RECT 35.26 -0.22 35.42 1.39 ;
        RECT 36.9 -0.22 37.06 1.39 ;
        RECT 43.36 -0.22 43.52 1.39 ;
        RECT 45.82 -0.22 45.98 1.39 ;
        RECT 47.46 -0.22 47.62 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 1.13 1.16 2.65 ;
      RECT 1 1.995 1.98 2.205 ;
      RECT 2.64 1.13 2.8 2.65 ;
      RECT 2.64 1.995 4.44 2.205 ;
      RECT 4.28 1.13 4.44 3.07 ;
      RECT 4.28 2.415 4.85 2.625 ;
      RECT 5.875 2.415 6.165 2.625 ;
      RECT 5.94 2.415 6.1 3.07 ;
      RECT 6.285 1.155 6.575 1.365 ;
      RECT 6.35 1.155 6.51 3.045 ;
      RECT 6.35 2.835 6.92 3.045 ;
      RECT 6.695 1.575 6.985 1.785 ;
      RECT 6.76 1.13 6.92 1.785 ;
      RECT 7.105 1.155 7.395 1.365 ;
      RECT 7.17 1.155 7.33 1.81 ;
      RECT 7.515 2.415 7.805 2.625 ;
      RECT 7.58 2.415 7.74 3.07 ;
      RECT 7.925 1.155 8.215 1.365 ;
      RECT 7.99 1.155 8.15 1.81 ;
      RECT 8.335 1.575 8.625 1.785 ;
      RECT 8.4 1.13 8.56 1.785 ;
      RECT 8.4 2.835 8.97 3.045 ;
      RECT 8.745 1.155 9.035 1.365 ;
      RECT 8.81 1.155 8.97 1.81 ;
      RECT 8.81 1.995 8.97 3.045 ;
      RECT 8.81 1.995 13.07 2.205 ;
      RECT 9.155 2.415 9.445 2.625 ;
      RECT 9.22 2.415 9.38 3.07 ;
      RECT 9.63 1.55 9.79 2.205 ;
      RECT 10.45 1.55 10.61 2.205 ;
      RECT 10.795 2.415 11.085 2.625 ;
      RECT 10.86 2.415 11.02 3.07 ;
      RECT 11.27 1.55 11.43 2.205 ;
      RECT 12.435 1.575 12.725 1.785 ;
      RECT 12.435 2.415 12.725 2.625 ;
      RECT 12.5 1.13 12.66 1.785 ;
      RECT 12.5 2.415 12.66 3.07 ;
      RECT 12.91 1.55 13.07 2.205 ;
      RECT 13.255 1.575 13.545 1.785 ;
      RECT 13.32 1.13 13.48 1.785 ;
      RECT 14.895 1.575 15.185 1.785 ;
      RECT 14.96 1.13 15.12 1.785 ;
      RECT 16.435 2.415 16.725 2.625 ;
      RECT 16.5 2.415 16.66 3.07 ;
      RECT 16.91 0.735 17.07 1.81 ;
      RECT 16.91 0.735 19.53 0.945 ;
      RECT 17.255 1.575 17.545 1.785 ;
      RECT 17.32 1.13 17.48 1.785 ;
      RECT 17.73 0.735 17.89 1.81 ;
      RECT 18.075 2.415 18.365 2.625 ;
      RECT 18.14 2.415 18.3 3.07 ;
      RECT 18.55 0.735 18.71 1.81 ;
      RECT 18.895 1.575 19.185 1.785 ;
      RECT 18.96 1.13 19.12 1.785 ;
      RECT 18.96 2.835 19.53 3.045 ;
      RECT 19.37 0.735 19.53 3.045 ;
      RECT 19.715 2.415 20.005 2.625 ;
      RECT 19.78 2.415 19.94 3.07 ;
      RECT 20.19 1.55 20.35 2.205 ;
      RECT 20.19 1.995 24.45 2.205 ;
      RECT 21.01 1.55 21.17 2.205 ;
      RECT 21.355 2.415 21.645 2.625 ;
      RECT 21.42 2.415 21.58 3.07 ;
      RECT 21.83 1.55 21.99 2.625 ;
      RECT 21.83 2.415 22.4 2.625 ;
      RECT 22.995 1.575 23.285 1.785 ;
      RECT 22.995 2.415 23.285 2.625 ;
      RECT 23.06 1.13 23.22 1.785 ;
      RECT 23.06 2.415 23.22 3.07 ;
      RECT 23.47 1.55 23.63 2.205 ;
      RECT 23.815 1.575 24.105 1.785 ;
      RECT 23.88 1.13 24.04 1.785 ;
      RECT 25.455 1.575 25.745 1.785 ;
      RECT 25.52 1.13 25.68 1.785 ;
      RECT 26.995 2.415 27.285 2.625 ;
      RECT 27.06 2.415 27.22 3.07 ;
      RECT 27.47 0.735 27.63 1.81 ;
      RECT 27.47 0.735 30.5 0.945 ;
      RECT 27.815 1.575 28.105 1.785 ;
      RECT 27.88 1.13 28.04 1.785 ;
      RECT 28.29 0.735 28.45 1.81 ;
      RECT 28.635 2.415 28.925 2.625 ;
      RECT 28.7 2.415 28.86 3.07 ;
      RECT 29.11 0.735 29.27 1.81 ;
      RECT 29.455 1.575 29.745 1.785 ;
      RECT 29.52 1.13 29.68 1.785 ;
      RECT 29.52 2.835 30.09 3.045 ;
      RECT 29.93 0.735 30.09 3.045 ;
      RECT 30.275 2.415 30.565 2.625 ;
      RECT 30.34 2.415 30.5 3.07 ;
      RECT 30.685 2.835 30.975 3.045 ;
      RECT 30.75 1.55 30.91 3.045 ;
      RECT 31.505 2.835 31.795 3.045 ;
      RECT 31.57 1.55 31.73 3.045 ;
      RECT 31.915 2.415 32.205 2.625 ;
      RECT 31.98 2.415 32.14 3.07 ;
      RECT 32.325 2.835 32.615 3.045 ;
      RECT 32.39 1.55 32.55 3.045 ;
      RECT 33.555 1.575 33.845 1.785 ;
      RECT 33.555 2.415 33.845 2.625 ;
      RECT 33.62 1.13 33.78 1.785 ;
      RECT 33.62 2.415 33.78 3.07 ;
      RECT 33.965 2.835 34.255 3.045 ;
      RECT 34.03 1.55 34.19 3.045 ;
      RECT 34.375 1.575 34.665 1.785 ;
      RECT 34.44 1.13 34.6 1.785 ;
      RECT 34.785 2.835 36.24 3.045 ;
      RECT 36.015 1.575 36.305 1.785 ;
      RECT 36.08 1.13 36.24 1.785 ;
      RECT 37.555 1.995 37.845 2.205 ;
      RECT 37.62 1.995 37.78 2.65 ;
      RECT 37.62 2.835 38.19 3.045 ;
      RECT 37.965 1.155 38.255 1.365 ;
      RECT 38.03 1.155 38.19 3.045 ;
      RECT 38.375 1.575 38.665 1.785 ;
      RECT 38.44 1.13 38.6 1.785 ;
      RECT 38.785 1.155 39.075 1.365 ;
      RECT 38.85 1.155 39.01 1.81 ;
      RECT 39.195 1.995 39.485 2.205 ;
      RECT 39.26 1.995 39.42 2.65 ;
      RECT 39.605 1.155 39.895 1.365 ;
      RECT 39.67 1.155 39.83 1.81 ;
      RECT 40.015 1.575 40.305 1.785 ;
      RECT 40.08 1.13 40.24 1.785 ;
      RECT 40.425 1.155 40.715 1.365 ;
      RECT 40.49 1.155 40.65 1.81 ;
      RECT 40.835 1.995 41.125 2.205 ;
      RECT 40.9 1.995 41.06 2.65 ;
      RECT 41.245 1.155 41.535 1.365 ;
      RECT 41.31 1.155 41.47 1.81 ;
      RECT 42.065 1.155 42.355 1.365 ;
      RECT 42.13 1.155 42.29 1.81 ;
      RECT 42.475 1.995 42.765 2.205 ;
      RECT 42.54 1.995 42.7 2.65 ;
      RECT 42.885 1.155 43.175 1.365 ;
      RECT 42.95 1.155 43.11 2.625 ;
      RECT 42.95 2.415 43.52 2.625 ;
      RECT 44.115 1.575 44.405 1.785 ;
      RECT 44.115 1.995 44.405 2.205 ;
      RECT 44.18 1.13 44.34 1.785 ;
      RECT 44.18 1.995 44.34 2.65 ;
      RECT 44.525 1.155 44.815 1.365 ;
      RECT 44.59 1.155 44.75 1.81 ;
      RECT 44.935 1.575 45.225 1.785 ;
      RECT 45 1.13 45.16 1.785 ;
      RECT 46.575 1.575 46.865 1.785 ;
      RECT 46.64 1.13 46.8 1.785 ;
    LAYER Via1 ;
      RECT 0.865 0.745 1.055 0.935 ;
      RECT 1.345 2.005 1.535 2.195 ;
      RECT 3.745 2.005 3.935 2.195 ;
      RECT 5.925 2.425 6.115 2.615 ;
      RECT 6.335 1.165 6.525 1.355 ;
      RECT 6.625 2.845 6.815 3.035 ;
      RECT 6.745 1.585 6.935 1.775 ;
      RECT 7.155 1.165 7.345 1.355 ;
      RECT 7.565 2.425 7.755 2.615 ;
      RECT 7.975 1.165 8.165 1.355 ;
      RECT 8.385 1.585 8.575 1.775 ;
      RECT 8.545 2.845 8.735 3.035 ;
      RECT 8.795 1.165 8.985 1.355 ;
      RECT 9.025 0.745 9.215 0.935 ;
      RECT 9.205 2.425 9.395 2.615 ;
      RECT 10.845 2.425 11.035 2.615 ;
      RECT 12.385 0.745 12.575 0.935 ;
      RECT 12.485 1.585 12.675 1.775 ;
      RECT 12.485 2.425 12.675 2.615 ;
      RECT 13.305 1.585 13.495 1.775 ;
      RECT 14.945 1.585 15.135 1.775 ;
      RECT 16.485 0.745 16.675 0.935 ;
      RECT 16.485 2.425 16.675 2.615 ;
      RECT 17.305 1.585 17.495 1.775 ;
      RECT 18.125 2.425 18.315 2.615 ;
      RECT 18.945 1.585 19.135 1.775 ;
      RECT 19.105 2.845 19.295 3.035 ;
      RECT 19.765 0.745 19.955 0.935 ;
      RECT 19.765 2.425 19.955 2.615 ;
      RECT 21.405 2.425 21.595 2.615 ;
      RECT 21.505 0.745 21.695 0.935 ;
      RECT 21.815 1.165 22.005 1.355 ;
      RECT 22.635 1.165 22.825 1.355 ;
      RECT 23.045 1.585 23.235 1.775 ;
      RECT 23.045 2.425 23.235 2.615 ;
      RECT 23.865 1.585 24.055 1.775 ;
      RECT 23.905 2.005 24.095 2.195 ;
      RECT 24.275 1.165 24.465 1.355 ;
      RECT 25.095 1.165 25.285 1.355 ;
      RECT 25.505 1.585 25.695 1.775 ;
      RECT 25.915 1.165 26.105 1.355 ;
      RECT 27.045 2.425 27.235 2.615 ;
      RECT 27.265 2.005 27.455 2.195 ;
      RECT 27.865 1.585 28.055 1.775 ;
      RECT 28.275 2.005 28.465 2.195 ;
      RECT 28.685 2.425 28.875 2.615 ;
      RECT 29.505 1.585 29.695 1.775 ;
      RECT 29.665 2.845 29.855 3.035 ;
      RECT 30.325 2.005 30.515 2.195 ;
      RECT 30.325 2.425 30.515 2.615 ;
      RECT 30.735 2.845 30.925 3.035 ;
      RECT 31.555 2.845 31.745 3.035 ;
      RECT 31.965 2.425 32.155 2.615 ;
      RECT 32.375 2.845 32.565 3.035 ;
      RECT 33.505 0.745 33.695 0.935 ;
      RECT 33.605 1.585 33.795 1.775 ;
      RECT 33.605 2.425 33.795 2.615 ;
      RECT 34.015 2.845 34.205 3.035 ;
      RECT 34.425 1.585 34.615 1.775 ;
      RECT 34.835 2.845 35.025 3.035 ;
      RECT 36.065 1.585 36.255 1.775 ;
      RECT 37.605 2.005 37.795 2.195 ;
      RECT 37.825 0.745 38.015 0.935 ;
      RECT 37.825 2.845 38.015 3.035 ;
      RECT 38.015 1.165 38.205 1.355 ;
      RECT 38.425 1.585 38.615 1.775 ;
      RECT 38.425 2.425 38.615 2.615 ;
      RECT 38.835 1.165 39.025 1.355 ;
      RECT 39.245 2.005 39.435 2.195 ;
      RECT 39.655 1.165 39.845 1.355 ;
      RECT 40.065 1.585 40.255 1.775 ;
      RECT 40.065 2.425 40.255 2.615 ;
      RECT 40.475 1.165 40.665 1.355 ;
      RECT 40.885 2.005 41.075 2.195 ;
      RECT 41.295 1.165 41.485 1.355 ;
      RECT 41.705 2.425 41.895 2.615 ;
      RECT 42.115 1.165 42.305 1.355 ;
      RECT 42.525 2.005 42.715 2.195 ;
      RECT 42.935 1.165 43.125 1.355 ;
      RECT 43.105 2.425 43.295 2.615 ;
      RECT 44.065 0.745 44.255 0.935 ;
      RECT 44.165 1.585 44.355 1.775 ;
      RECT 44.165 2.005 44.355 2.195 ;
      RECT 44.575 1.165 44.765 1.355 ;
      RECT 44.985 1.585 45.175 1.775 ;
      RECT 46.625 1.585 46.815 1.775 ;
    LAYER Metal2 ;
      RECT 0.815 0.44 1.105 0.94 ;
      RECT 1.295 2 1.585 2.2 ;
      RECT 1.295 3.475 1.585 3.675 ;
      RECT 1.34 2 1.54 3.675 ;
      RECT 3.695 2 3.985 2.2 ;
      RECT 3.695 3.065 3.985 3.265 ;
      RECT 3.74 2 3.94 3.265 ;
      RECT 5.875 1.16 9.035 1.36 ;
      RECT 5.875 2.42 12.725 2.62 ;
      RECT 6.575 2.84 6.865 3.34 ;
      RECT 6.695 1.58 15.185 1.78 ;
      RECT 8.495 2.84 8.785 3.04 ;
      RECT 8.495 3.475 8.785 3.675 ;
      RECT 8.54 2.84 8.74 3.675 ;
      RECT 8.975 0.105 9.265 0.305 ;
      RECT 8.975 0.74 9.265 0.94 ;
      RECT 9.02 0.105 9.22 0.94 ;
      RECT 12.335 0.44 12.625 0.94 ;
      RECT 16.435 0.74 20.005 0.94 ;
      RECT 16.435 2.42 23.285 2.62 ;
      RECT 16.655 0.105 16.945 0.305 ;
      RECT 16.7 0.105 16.9 0.94 ;
      RECT 17.255 1.58 25.745 1.78 ;
      RECT 19.055 2.84 19.345 3.34 ;
      RECT 21.455 0.44 21.745 0.94 ;
      RECT 21.765 1.16 26.155 1.36 ;
      RECT 23.855 2 24.145 2.2 ;
      RECT 23.855 3.475 24.145 3.675 ;
      RECT 23.9 2 24.1 3.675 ;
      RECT 26.995 2.42 33.845 2.62 ;
      RECT 27.215 0.105 27.505 0.305 ;
      RECT 27.215 2 27.505 2.2 ;
      RECT 27.26 0.105 27.46 2.2 ;
      RECT 27.815 1.58 36.305 1.78 ;
      RECT 28.225 2 30.565 2.2 ;
      RECT 29.615 2.84 29.905 3.34 ;
      RECT 30.685 2.84 35.075 3.04 ;
      RECT 33.455 0.44 33.745 0.94 ;
      RECT 33.935 3.475 34.225 3.675 ;
      RECT 33.98 2.84 34.18 3.675 ;
      RECT 37.555 2 44.405 2.2 ;
      RECT 37.775 0.105 38.065 0.305 ;
      RECT 37.775 0.74 38.065 0.94 ;
      RECT 37.775 2.84 38.065 3.34 ;
      RECT 37.82 0.105 38.02 0.94 ;
      RECT 37.965 1.16 40.715 1.36 ;
      RECT 38.375 1.58 46.865 1.78 ;
      RECT 38.375 2.42 41.945 2.62 ;
      RECT 41.245 1.16 44.815 1.36 ;
      RECT 43.055 2.42 43.345 2.62 ;
      RECT 43.055 3.475 43.345 3.675 ;
      RECT 43.1 2.42 43.3 3.675 ;
      RECT 44.015 0.44 44.305 0.94 ;
    LAYER Via2 ;
      RECT 0.865 0.52 1.055 0.71 ;
      RECT 1.345 3.48 1.535 3.67 ;
      RECT 3.745 3.07 3.935 3.26 ;
      RECT 6.625 3.07 6.815 3.26 ;
      RECT 8.545 3.48 8.735 3.67 ;
      RECT 9.025 0.11 9.215 0.3 ;
      RECT 12.385 0.52 12.575 0.71 ;
      RECT 16.705 0.11 16.895 0.3 ;
      RECT 19.105 3.07 19.295 3.26 ;
      RECT 21.505 0.52 21.695 0.71 ;
      RECT 23.905 3.48 24.095 3.67 ;
      RECT 27.265 0.11 27.455 0.3 ;
      RECT 29.665 3.07 29.855 3.26 ;
      RECT 33.505 0.52 33.695 0.71 ;
      RECT 33.985 3.48 34.175 3.67 ;
      RECT 37.825 0.11 38.015 0.3 ;
      RECT 37.825 3.07 38.015 3.26 ;
      RECT 43.105 3.48 43.295 3.67 ;
      RECT 44.065 0.52 44.255 0.71 ;
    LAYER Metal3 ;
      RECT 0.815 0.515 44.305 0.715 ;
      RECT 1.295 3.475 43.345 3.675 ;
      RECT 3.695 3.065 38.065 3.265 ;
      RECT 8.975 0.105 38.065 0.305 ;
  END
END tb_ebuf_16

END LIBRARY
