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
        RECT 9.2 0.735 9.77 0.945 ;
        RECT 9.545 1.155 9.835 1.365 ;
        RECT 9.61 0.735 9.77 1.81 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.1 1.13 5.26 2.65 ;
        RECT 5.1 1.155 5.67 1.365 ;
        RECT 5.51 0.735 5.67 1.365 ;
        RECT 5.51 0.735 8.13 0.945 ;
        RECT 6.74 0.735 6.9 3.07 ;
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
        RECT 3.46 2.81 3.62 4 ;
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
      RECT 1.755 1.995 2.455 2.205 ;
      RECT 1.82 1.13 1.98 2.205 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.575 2.835 2.865 3.045 ;
      RECT 2.64 2.39 2.8 3.045 ;
      RECT 2.985 1.995 3.275 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.805 1.155 4.095 1.365 ;
      RECT 3.87 1.155 4.03 1.81 ;
      RECT 4.215 1.575 4.505 1.785 ;
      RECT 4.215 2.835 4.505 3.045 ;
      RECT 4.28 1.13 4.44 1.785 ;
      RECT 4.28 2.39 4.44 3.045 ;
      RECT 4.625 2.415 4.915 2.625 ;
      RECT 4.69 1.55 4.85 2.625 ;
      RECT 5.445 2.415 5.735 2.625 ;
      RECT 5.51 1.55 5.67 2.625 ;
      RECT 5.855 1.575 6.145 1.785 ;
      RECT 5.855 2.835 6.145 3.045 ;
      RECT 5.92 1.13 6.08 1.785 ;
      RECT 5.92 2.39 6.08 3.045 ;
      RECT 6.265 2.415 6.555 2.625 ;
      RECT 6.33 1.55 6.49 2.625 ;
      RECT 7.085 2.415 7.375 2.625 ;
      RECT 7.15 1.55 7.31 2.625 ;
      RECT 7.495 1.575 7.785 1.785 ;
      RECT 7.495 2.835 7.785 3.045 ;
      RECT 7.56 1.13 7.72 1.785 ;
      RECT 7.56 2.39 7.72 3.045 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 8.315 2.835 8.605 3.045 ;
      RECT 8.38 2.39 8.54 3.045 ;
      RECT 8.725 1.995 9.015 2.205 ;
      RECT 8.79 1.55 8.95 2.205 ;
      RECT 9.135 1.575 9.425 1.785 ;
      RECT 9.2 1.13 9.36 1.785 ;
      RECT 9.955 2.835 10.245 3.045 ;
      RECT 10.02 2.39 10.18 3.045 ;
      RECT 10.365 1.995 10.655 2.205 ;
      RECT 10.43 1.55 10.59 2.205 ;
      RECT 11.595 2.415 11.885 2.625 ;
      RECT 11.66 1.13 11.82 3.07 ;
    LAYER Via1 ;
      RECT 0.165 1.585 0.355 1.775 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 0.985 2.005 1.175 2.195 ;
      RECT 1.395 1.165 1.585 1.355 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 2.215 2.005 2.405 2.195 ;
      RECT 2.625 2.845 2.815 3.035 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.855 1.165 4.045 1.355 ;
      RECT 4.265 1.585 4.455 1.775 ;
      RECT 4.265 2.845 4.455 3.035 ;
      RECT 4.675 2.425 4.865 2.615 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 5.905 2.845 6.095 3.035 ;
      RECT 6.315 2.425 6.505 2.615 ;
      RECT 7.135 2.425 7.325 2.615 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.545 2.845 7.735 3.035 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.365 2.845 8.555 3.035 ;
      RECT 8.775 2.005 8.965 2.195 ;
      RECT 9.185 1.585 9.375 1.775 ;
      RECT 9.595 1.165 9.785 1.355 ;
      RECT 10.005 2.845 10.195 3.035 ;
      RECT 10.415 2.005 10.605 2.195 ;
      RECT 11.645 2.425 11.835 2.615 ;
    LAYER Metal2 ;
      RECT 0.115 1.58 9.425 1.78 ;
      RECT 0.525 1.16 10.245 1.36 ;
      RECT 0.935 2 10.655 2.2 ;
      RECT 2.575 2.84 10.245 3.04 ;
      RECT 4.625 2.42 11.885 2.62 ;
  END
END tb_ebuf_4

END LIBRARY
