VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2i_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2i_2 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 2.835 2.39 3.045 ;
        RECT 2.23 1.995 2.39 3.045 ;
        RECT 2.23 1.995 4.03 2.205 ;
        RECT 3.05 1.55 3.21 2.205 ;
        RECT 3.87 1.55 4.03 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.735 0.815 0.945 ;
        RECT 1.345 0.735 1.635 0.945 ;
        RECT 1.41 0.735 1.57 1.81 ;
        RECT 2.165 0.735 2.455 0.945 ;
        RECT 2.23 0.735 2.39 1.81 ;
      LAYER Via1 ;
        RECT 0.575 0.745 0.765 0.935 ;
        RECT 1.395 0.745 1.585 0.935 ;
        RECT 2.215 0.745 2.405 0.935 ;
      LAYER Metal2 ;
        RECT 0.525 0.74 2.455 0.94 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.155 0.815 1.365 ;
        RECT 0.59 1.155 0.75 1.81 ;
        RECT 6.265 1.155 6.555 1.365 ;
        RECT 6.33 0.735 6.49 1.365 ;
        RECT 6.33 0.735 6.9 0.945 ;
        RECT 7.085 1.155 7.375 1.365 ;
        RECT 7.15 1.155 7.31 1.81 ;
        RECT 7.905 1.155 8.195 1.365 ;
        RECT 7.97 1.155 8.13 1.81 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.1 1.13 5.26 3.07 ;
        RECT 5.1 2.835 6.9 3.045 ;
        RECT 6.74 1.13 6.9 3.07 ;
        RECT 6.74 1.995 8.54 2.205 ;
        RECT 8.38 1.13 8.54 2.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 1 2.81 1.16 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 4.28 2.81 4.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
        RECT 2.64 -0.22 2.8 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.415 0.405 2.625 ;
      RECT 0.18 1.13 0.34 3.07 ;
      RECT 1.755 1.575 2.045 1.785 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.82 1.13 1.98 1.785 ;
      RECT 1.82 1.995 1.98 2.65 ;
      RECT 3.395 0.735 3.685 0.945 ;
      RECT 3.395 2.835 3.685 3.045 ;
      RECT 3.46 0.735 3.62 1.39 ;
      RECT 3.46 2.39 3.62 3.045 ;
      RECT 5.445 2.415 5.735 2.625 ;
      RECT 5.51 1.55 5.67 2.625 ;
      RECT 5.855 0.735 6.145 0.945 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.92 0.735 6.08 1.39 ;
      RECT 5.92 1.995 6.08 2.65 ;
      RECT 6.265 2.415 6.555 2.625 ;
      RECT 6.33 1.55 6.49 2.625 ;
      RECT 7.495 1.575 7.785 1.785 ;
      RECT 7.495 2.835 7.785 3.045 ;
      RECT 7.56 1.13 7.72 1.785 ;
      RECT 7.56 2.39 7.72 3.045 ;
    LAYER Via1 ;
      RECT 0.165 2.425 0.355 2.615 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 1.805 1.585 1.995 1.775 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 3.445 0.745 3.635 0.935 ;
      RECT 3.445 2.845 3.635 3.035 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 6.315 1.165 6.505 1.355 ;
      RECT 6.315 2.425 6.505 2.615 ;
      RECT 7.135 1.165 7.325 1.355 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.545 2.845 7.735 3.035 ;
      RECT 7.955 1.165 8.145 1.355 ;
    LAYER Metal2 ;
      RECT 0.115 2.42 6.555 2.62 ;
      RECT 0.525 1.16 8.195 1.36 ;
      RECT 1.755 1.58 7.785 1.78 ;
      RECT 1.755 2 6.145 2.2 ;
      RECT 3.395 0.74 6.145 0.94 ;
      RECT 3.395 2.84 7.785 3.04 ;
  END
END tb_mux2i_2

END LIBRARY
