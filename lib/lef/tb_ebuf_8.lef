VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_ebuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_ebuf_8 0 0 ;
  SIZE 23.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.735 0.75 1.81 ;
        RECT 0.59 0.735 1.57 0.945 ;
        RECT 1.41 0.735 1.57 1.81 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.0114 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 1.155 2.455 1.365 ;
        RECT 2.23 1.155 2.39 1.81 ;
        RECT 8.725 1.155 9.015 1.365 ;
        RECT 8.79 1.155 8.95 1.81 ;
        RECT 10.365 1.155 10.655 1.365 ;
        RECT 10.43 1.155 10.59 1.81 ;
        RECT 11.185 1.155 11.475 1.365 ;
        RECT 11.25 1.155 11.41 1.81 ;
        RECT 13.645 1.155 13.935 1.365 ;
        RECT 13.71 1.155 13.87 1.81 ;
        RECT 14.465 1.155 14.755 1.365 ;
        RECT 14.53 1.155 14.69 1.81 ;
        RECT 16.17 1.155 16.805 1.365 ;
        RECT 19.385 1.155 19.675 1.365 ;
        RECT 19.45 1.155 19.61 1.81 ;
        RECT 20.205 1.155 20.495 1.365 ;
        RECT 20.27 1.155 20.43 1.81 ;
        RECT 21.845 1.155 22.135 1.365 ;
        RECT 21.91 1.155 22.07 1.81 ;
      LAYER Via1 ;
        RECT 2.215 1.165 2.405 1.355 ;
        RECT 8.775 1.165 8.965 1.355 ;
        RECT 10.415 1.165 10.605 1.355 ;
        RECT 11.235 1.165 11.425 1.355 ;
        RECT 13.695 1.165 13.885 1.355 ;
        RECT 14.515 1.165 14.705 1.355 ;
        RECT 16.565 1.165 16.755 1.355 ;
        RECT 19.435 1.165 19.625 1.355 ;
        RECT 20.255 1.165 20.445 1.355 ;
        RECT 21.895 1.165 22.085 1.355 ;
      LAYER Metal2 ;
        RECT 2.165 1.16 22.135 1.36 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.1336 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 0.735 4.505 0.945 ;
        RECT 4.28 0.735 4.44 2.65 ;
        RECT 5.855 0.735 6.145 0.945 ;
        RECT 5.92 0.735 6.08 2.65 ;
        RECT 7.495 0.735 7.785 0.945 ;
        RECT 7.56 0.735 7.72 2.65 ;
        RECT 14.465 0.735 18.38 0.945 ;
        RECT 18.22 0.735 18.38 2.65 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 23.04 4 ;
        RECT 1 2.81 1.16 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 10.02 2.39 10.18 4 ;
        RECT 12.48 2.39 12.64 4 ;
        RECT 14.94 2.81 15.1 4 ;
        RECT 16.58 2.81 16.74 4 ;
        RECT 21.5 2.81 21.66 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.04 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 1.82 -0.22 1.98 1.39 ;
        RECT 9.2 -0.22 9.36 1.39 ;
        RECT 10.02 -0.22 10.18 1.39 ;
        RECT 11.66 -0.22 11.82 1.39 ;
        RECT 14.12 -0.22 14.28 1.39 ;
        RECT 19.86 -0.22 20.02 1.39 ;
        RECT 21.5 -0.22 21.66 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.415 0.405 2.625 ;
      RECT 0.18 2.415 0.34 3.07 ;
      RECT 0.935 2.415 1.225 2.625 ;
      RECT 1 1.13 1.16 2.625 ;
      RECT 1.755 2.415 2.045 2.625 ;
      RECT 1.82 2.415 1.98 3.07 ;
      RECT 2.575 1.575 2.865 1.785 ;
      RECT 2.64 1.13 2.8 1.785 ;
      RECT 2.985 1.995 3.275 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.395 1.575 3.685 1.785 ;
      RECT 3.395 2.835 3.685 3.045 ;
      RECT 3.46 1.13 3.62 1.785 ;
      RECT 3.46 2.39 3.62 3.045 ;
      RECT 3.805 2.415 4.095 2.625 ;
      RECT 3.87 1.55 4.03 2.625 ;
      RECT 4.625 2.415 4.915 2.625 ;
      RECT 4.69 1.55 4.85 2.625 ;
      RECT 5.035 1.575 5.325 1.785 ;
      RECT 5.035 2.835 5.325 3.045 ;
      RECT 5.1 1.13 5.26 1.785 ;
      RECT 5.1 2.39 5.26 3.045 ;
      RECT 5.445 2.415 5.735 2.625 ;
      RECT 5.51 1.55 5.67 2.625 ;
      RECT 6.265 2.415 6.555 2.625 ;
      RECT 6.33 1.55 6.49 2.625 ;
      RECT 6.675 1.575 6.965 1.785 ;
      RECT 6.675 2.835 6.965 3.045 ;
      RECT 6.74 1.13 6.9 1.785 ;
      RECT 6.74 2.39 6.9 3.045 ;
      RECT 7.085 2.415 7.375 2.625 ;
      RECT 7.15 1.55 7.31 2.625 ;
      RECT 7.905 2.415 8.195 2.625 ;
      RECT 7.97 1.55 8.13 2.625 ;
      RECT 8.315 1.575 8.605 1.785 ;
      RECT 8.315 2.835 8.605 3.045 ;
      RECT 8.38 1.13 8.54 1.785 ;
      RECT 8.38 2.39 8.54 3.045 ;
      RECT 9.135 2.835 9.425 3.045 ;
      RECT 9.2 2.39 9.36 3.045 ;
      RECT 9.545 1.995 9.835 2.205 ;
      RECT 9.61 1.55 9.77 2.205 ;
      RECT 10.775 1.575 11.065 1.785 ;
      RECT 10.84 1.13 11 1.785 ;
      RECT 11.595 2.835 11.885 3.045 ;
      RECT 11.66 2.39 11.82 3.045 ;
      RECT 12.005 1.995 12.295 2.205 ;
      RECT 12.07 1.55 12.23 2.205 ;
      RECT 12.825 1.995 13.115 2.205 ;
      RECT 12.89 1.55 13.05 2.205 ;
      RECT 13.235 1.575 13.525 1.785 ;
      RECT 13.235 2.835 13.525 3.045 ;
      RECT 13.3 1.13 13.46 1.785 ;
      RECT 13.3 2.39 13.46 3.045 ;
      RECT 14.875 1.575 15.165 1.785 ;
      RECT 14.94 1.13 15.1 1.785 ;
      RECT 15.285 1.995 15.575 2.205 ;
      RECT 15.35 1.55 15.51 2.205 ;
      RECT 15.695 2.835 15.985 3.045 ;
      RECT 15.76 2.39 15.92 3.045 ;
      RECT 16.105 1.995 16.395 2.205 ;
      RECT 16.17 1.55 16.33 2.205 ;
      RECT 16.925 1.995 17.215 2.205 ;
      RECT 16.99 1.55 17.15 2.205 ;
      RECT 17.335 1.575 17.625 1.785 ;
      RECT 17.335 2.835 17.625 3.045 ;
      RECT 17.4 1.13 17.56 1.785 ;
      RECT 17.4 2.39 17.56 3.045 ;
      RECT 17.745 2.415 18.035 2.625 ;
      RECT 17.81 1.55 17.97 2.625 ;
      RECT 18.565 2.415 18.855 2.625 ;
      RECT 18.63 1.55 18.79 2.625 ;
      RECT 18.975 1.575 19.265 1.785 ;
      RECT 18.975 2.835 19.265 3.045 ;
      RECT 19.04 1.13 19.2 1.785 ;
      RECT 19.04 2.39 19.2 3.045 ;
      RECT 20.615 1.575 20.905 1.785 ;
      RECT 20.615 2.835 20.905 3.045 ;
      RECT 20.68 1.13 20.84 1.785 ;
      RECT 20.68 2.39 20.84 3.045 ;
      RECT 21.025 1.995 21.315 2.205 ;
      RECT 21.09 1.55 21.25 2.205 ;
      RECT 22.255 1.995 22.545 2.205 ;
      RECT 22.32 1.13 22.48 2.65 ;
    LAYER Via1 ;
      RECT 0.165 2.425 0.355 2.615 ;
      RECT 0.985 2.425 1.175 2.615 ;
      RECT 1.805 2.425 1.995 2.615 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.445 1.585 3.635 1.775 ;
      RECT 3.445 2.845 3.635 3.035 ;
      RECT 3.855 2.425 4.045 2.615 ;
      RECT 4.265 0.745 4.455 0.935 ;
      RECT 4.675 2.425 4.865 2.615 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 5.085 2.845 5.275 3.035 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 6.315 2.425 6.505 2.615 ;
      RECT 6.725 1.585 6.915 1.775 ;
      RECT 6.725 2.845 6.915 3.035 ;
      RECT 7.135 2.425 7.325 2.615 ;
      RECT 7.545 0.745 7.735 0.935 ;
      RECT 7.955 2.425 8.145 2.615 ;
      RECT 8.365 1.585 8.555 1.775 ;
      RECT 8.365 2.845 8.555 3.035 ;
      RECT 9.185 2.845 9.375 3.035 ;
      RECT 9.595 2.005 9.785 2.195 ;
      RECT 10.825 1.585 11.015 1.775 ;
      RECT 11.645 2.845 11.835 3.035 ;
      RECT 12.055 2.005 12.245 2.195 ;
      RECT 12.875 2.005 13.065 2.195 ;
      RECT 13.285 1.585 13.475 1.775 ;
      RECT 13.285 2.845 13.475 3.035 ;
      RECT 14.515 0.745 14.705 0.935 ;
      RECT 14.925 1.585 15.115 1.775 ;
      RECT 15.335 2.005 15.525 2.195 ;
      RECT 15.745 2.845 15.935 3.035 ;
      RECT 16.155 2.005 16.345 2.195 ;
      RECT 16.975 2.005 17.165 2.195 ;
      RECT 17.385 1.585 17.575 1.775 ;
      RECT 17.385 2.845 17.575 3.035 ;
      RECT 17.795 2.425 17.985 2.615 ;
      RECT 18.615 2.425 18.805 2.615 ;
      RECT 19.025 1.585 19.215 1.775 ;
      RECT 19.025 2.845 19.215 3.035 ;
      RECT 20.665 1.585 20.855 1.775 ;
      RECT 20.665 2.845 20.855 3.035 ;
      RECT 21.075 2.005 21.265 2.195 ;
      RECT 22.305 2.005 22.495 2.195 ;
    LAYER Metal2 ;
      RECT 0.115 2.42 18.855 2.62 ;
      RECT 2.575 1.58 20.905 1.78 ;
      RECT 2.985 2 22.545 2.2 ;
      RECT 3.395 2.84 20.905 3.04 ;
      RECT 4.215 0.74 14.755 0.94 ;
  END
END tb_ebuf_8

END LIBRARY
