VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_ebuf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_ebuf_4 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.84 1.575 11.41 1.785 ;
        RECT 11.25 1.55 11.41 1.81 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 1.155 2.865 1.365 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.1 1.13 5.26 2.65 ;
        RECT 5.1 1.995 6.9 2.205 ;
        RECT 6.33 2.835 6.9 3.045 ;
        RECT 6.74 1.13 6.9 3.07 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 1.82 2.81 1.98 4 ;
        RECT 3.46 2.39 3.62 4 ;
        RECT 9.2 2.39 9.36 4 ;
        RECT 10.84 2.81 11 4 ;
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
        RECT 3.46 -0.22 3.62 1.39 ;
        RECT 8.38 -0.22 8.54 1.39 ;
        RECT 10.02 -0.22 10.18 1.39 ;
        RECT 10.84 -0.22 11 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 1.575 0.405 1.785 ;
      RECT 0.18 1.13 0.34 1.785 ;
      RECT 0.525 1.155 0.815 1.365 ;
      RECT 0.59 1.155 0.75 1.81 ;
      RECT 0.935 1.995 1.225 2.205 ;
      RECT 1 1.995 1.16 2.65 ;
      RECT 1.345 1.155 1.635 1.365 ;
      RECT 1.41 1.155 1.57 1.81 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.82 1.13 1.98 2.205 ;
      RECT 2.165 1.995 2.455 2.205 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.575 2.415 2.865 2.625 ;
      RECT 2.64 2.415 2.8 3.07 ;
      RECT 2.985 1.995 3.275 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.805 1.155 4.095 1.365 ;
      RECT 3.87 1.155 4.03 1.81 ;
      RECT 4.215 1.575 4.505 1.785 ;
      RECT 4.215 2.415 4.505 2.625 ;
      RECT 4.28 1.13 4.44 1.785 ;
      RECT 4.28 2.415 4.44 3.07 ;
      RECT 4.625 0.735 4.915 0.945 ;
      RECT 4.69 0.735 4.85 1.81 ;
      RECT 5.445 0.735 5.735 0.945 ;
      RECT 5.51 0.735 5.67 1.81 ;
      RECT 5.855 1.575 6.145 1.785 ;
      RECT 5.855 2.415 6.145 2.625 ;
      RECT 5.92 1.13 6.08 1.785 ;
      RECT 5.92 2.415 6.08 3.07 ;
      RECT 6.265 0.735 6.555 0.945 ;
      RECT 6.33 0.735 6.49 1.81 ;
      RECT 7.085 0.735 7.375 0.945 ;
      RECT 7.15 0.735 7.31 1.81 ;
      RECT 7.495 1.575 7.785 1.785 ;
      RECT 7.495 2.415 7.785 2.625 ;
      RECT 7.56 1.13 7.72 1.785 ;
      RECT 7.56 2.415 7.72 3.07 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 8.315 2.415 8.605 2.625 ;
      RECT 8.38 2.415 8.54 3.07 ;
      RECT 8.725 1.995 9.015 2.205 ;
      RECT 8.79 1.55 8.95 2.205 ;
      RECT 9.135 1.575 9.425 1.785 ;
      RECT 9.2 1.13 9.36 1.785 ;
      RECT 9.545 1.155 9.835 1.365 ;
      RECT 9.61 1.155 9.77 1.81 ;
      RECT 9.955 2.415 10.245 2.625 ;
      RECT 10.02 2.415 10.18 3.07 ;
      RECT 10.365 1.995 10.655 2.205 ;
      RECT 10.43 1.55 10.59 2.205 ;
      RECT 11.595 0.735 11.885 0.945 ;
      RECT 11.66 0.735 11.82 2.65 ;
    LAYER Via1 ;
      RECT 0.165 1.585 0.355 1.775 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 0.985 2.005 1.175 2.195 ;
      RECT 1.395 1.165 1.585 1.355 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 2.215 2.005 2.405 2.195 ;
      RECT 2.625 1.165 2.815 1.355 ;
      RECT 2.625 2.425 2.815 2.615 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.855 1.165 4.045 1.355 ;
      RECT 4.265 1.585 4.455 1.775 ;
      RECT 4.265 2.425 4.455 2.615 ;
      RECT 4.675 0.745 4.865 0.935 ;
      RECT 5.495 0.745 5.685 0.935 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 5.905 2.425 6.095 2.615 ;
      RECT 6.315 0.745 6.505 0.935 ;
      RECT 7.135 0.745 7.325 0.935 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.545 2.425 7.735 2.615 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.365 2.425 8.555 2.615 ;
      RECT 8.775 2.005 8.965 2.195 ;
      RECT 9.185 1.585 9.375 1.775 ;
      RECT 9.595 1.165 9.785 1.355 ;
      RECT 10.005 2.425 10.195 2.615 ;
      RECT 10.415 2.005 10.605 2.195 ;
      RECT 11.645 0.745 11.835 0.935 ;
    LAYER Metal2 ;
      RECT 0.115 1.58 9.425 1.78 ;
      RECT 0.525 1.16 9.835 1.36 ;
      RECT 0.935 2 10.655 2.2 ;
      RECT 2.575 2.42 10.245 2.62 ;
      RECT 4.625 0.74 11.885 0.94 ;
  END
END tb_ebuf_4

END LIBRARY
