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
        RECT 0.18 2.415 0.75 2.625 ;
        RECT 0.59 1.55 0.75 2.625 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6266 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.575 3.21 1.785 ;
        RECT 1.41 1.55 1.57 1.81 ;
        RECT 2.23 1.55 2.39 1.81 ;
        RECT 2.985 1.155 3.275 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
        RECT 8.725 1.155 9.015 1.365 ;
        RECT 8.79 1.155 8.95 1.81 ;
        RECT 9.545 1.155 9.835 1.365 ;
        RECT 9.61 1.155 9.77 1.81 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.7888 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.05 2.415 3.62 2.625 ;
        RECT 3.395 1.575 3.685 1.785 ;
        RECT 3.46 1.575 3.62 2.625 ;
        RECT 4.215 1.575 4.505 1.785 ;
        RECT 4.28 1.13 4.44 1.785 ;
        RECT 5.035 1.575 5.325 1.785 ;
        RECT 5.1 1.575 5.26 2.65 ;
        RECT 5.855 1.575 6.145 1.785 ;
        RECT 5.92 1.13 6.08 1.785 ;
        RECT 6.675 1.575 6.965 1.785 ;
        RECT 6.74 1.575 6.9 2.65 ;
        RECT 7.495 1.575 7.785 1.785 ;
        RECT 7.56 1.13 7.72 1.785 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 3.46 2.81 3.62 4 ;
        RECT 8.38 2.81 8.54 4 ;
        RECT 10.02 2.81 10.18 4 ;
        RECT 11.66 2.39 11.82 4 ;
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
        RECT 2.64 -0.22 2.8 1.39 ;
        RECT 9.2 -0.22 9.36 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 1.995 0.405 2.205 ;
      RECT 0.18 1.13 0.34 2.205 ;
      RECT 0.935 1.995 1.225 2.205 ;
      RECT 1 1.995 1.16 2.65 ;
      RECT 1.755 0.735 2.045 0.945 ;
      RECT 1.82 0.735 1.98 1.39 ;
      RECT 3.395 0.735 3.685 0.945 ;
      RECT 3.46 0.735 3.62 1.39 ;
      RECT 3.805 2.415 4.095 2.625 ;
      RECT 3.87 1.55 4.03 2.625 ;
      RECT 4.215 2.835 4.505 3.045 ;
      RECT 4.28 2.39 4.44 3.045 ;
      RECT 4.625 1.995 4.915 2.205 ;
      RECT 4.69 1.55 4.85 2.205 ;
      RECT 5.035 0.735 5.325 0.945 ;
      RECT 5.1 0.735 5.26 1.39 ;
      RECT 5.445 1.995 5.735 2.205 ;
      RECT 5.51 1.55 5.67 2.205 ;
      RECT 5.855 2.835 6.145 3.045 ;
      RECT 5.92 2.39 6.08 3.045 ;
      RECT 6.265 1.995 6.555 2.205 ;
      RECT 6.33 1.55 6.49 2.205 ;
      RECT 6.675 0.735 6.965 0.945 ;
      RECT 6.74 0.735 6.9 1.39 ;
      RECT 7.085 1.995 7.375 2.205 ;
      RECT 7.15 1.55 7.31 2.205 ;
      RECT 7.495 2.835 7.785 3.045 ;
      RECT 7.56 2.39 7.72 3.045 ;
      RECT 7.905 2.415 8.605 2.625 ;
      RECT 7.97 1.55 8.13 2.625 ;
      RECT 8.38 1.13 8.54 2.625 ;
      RECT 9.135 2.415 9.425 2.625 ;
      RECT 9.2 2.415 9.36 3.07 ;
      RECT 9.955 0.735 10.245 0.945 ;
      RECT 10.02 0.735 10.18 1.39 ;
      RECT 10.365 2.415 10.655 2.625 ;
      RECT 10.43 1.55 10.59 2.625 ;
      RECT 10.775 2.835 11.065 3.045 ;
      RECT 10.84 2.39 11 3.045 ;
      RECT 11.185 2.415 11.475 2.625 ;
      RECT 11.25 1.55 11.41 2.625 ;
    LAYER Via1 ;
      RECT 0.165 2.005 0.355 2.195 ;
      RECT 0.985 2.005 1.175 2.195 ;
      RECT 1.805 0.745 1.995 0.935 ;
      RECT 3.035 1.165 3.225 1.355 ;
      RECT 3.445 0.745 3.635 0.935 ;
      RECT 3.445 1.585 3.635 1.775 ;
      RECT 3.855 2.425 4.045 2.615 ;
      RECT 4.265 1.585 4.455 1.775 ;
      RECT 4.265 2.845 4.455 3.035 ;
      RECT 4.675 2.005 4.865 2.195 ;
      RECT 5.085 0.745 5.275 0.935 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 5.495 2.005 5.685 2.195 ;
      RECT 5.905 1.585 6.095 1.775 ;
      RECT 5.905 2.845 6.095 3.035 ;
      RECT 6.315 2.005 6.505 2.195 ;
      RECT 6.725 0.745 6.915 0.935 ;
      RECT 6.725 1.585 6.915 1.775 ;
      RECT 7.135 2.005 7.325 2.195 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.545 2.845 7.735 3.035 ;
      RECT 7.955 2.425 8.145 2.615 ;
      RECT 8.365 2.425 8.555 2.615 ;
      RECT 8.775 1.165 8.965 1.355 ;
      RECT 9.185 2.425 9.375 2.615 ;
      RECT 9.595 1.165 9.785 1.355 ;
      RECT 10.005 0.745 10.195 0.935 ;
      RECT 10.415 2.425 10.605 2.615 ;
      RECT 10.825 2.845 11.015 3.035 ;
      RECT 11.235 2.425 11.425 2.615 ;
    LAYER Metal2 ;
      RECT 0.115 2 7.375 2.2 ;
      RECT 1.755 0.74 10.245 0.94 ;
      RECT 2.985 1.16 9.835 1.36 ;
      RECT 3.395 1.58 7.785 1.78 ;
      RECT 3.805 2.42 11.475 2.62 ;
      RECT 4.215 2.84 11.065 3.04 ;
  END
END tb_ebuf_4

END LIBRARY
