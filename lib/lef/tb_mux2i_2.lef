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
        RECT 7.905 1.155 8.195 1.365 ;
        RECT 7.97 0.735 8.13 1.81 ;
        RECT 7.97 0.735 8.54 0.945 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.1248 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.735 0.34 3.07 ;
        RECT 0.18 0.735 4.03 0.945 ;
        RECT 1.82 0.735 1.98 3.045 ;
        RECT 1.82 2.835 3.62 3.045 ;
        RECT 3.46 0.735 3.62 1.39 ;
        RECT 3.46 2.81 3.62 3.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 5.92 2.39 6.08 4 ;
        RECT 7.56 2.39 7.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.92 -0.22 6.08 1.39 ;
        RECT 7.56 -0.22 7.72 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 1.995 0.815 2.205 ;
      RECT 0.59 1.55 0.75 2.205 ;
      RECT 0.935 1.575 1.225 1.785 ;
      RECT 0.935 2.415 1.225 2.625 ;
      RECT 1 1.13 1.16 1.785 ;
      RECT 1 2.415 1.16 3.07 ;
      RECT 1.345 1.995 1.635 2.205 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 2.165 1.155 2.455 1.365 ;
      RECT 2.23 1.155 2.39 1.81 ;
      RECT 2.64 1.13 2.8 2.205 ;
      RECT 2.64 1.995 6.9 2.205 ;
      RECT 2.64 2.39 2.8 2.65 ;
      RECT 2.64 2.415 5.26 2.625 ;
      RECT 2.985 1.155 3.275 1.365 ;
      RECT 3.05 1.155 3.21 1.81 ;
      RECT 5.035 1.575 5.325 1.785 ;
      RECT 5.1 1.13 5.26 1.785 ;
      RECT 5.1 2.39 5.26 2.65 ;
      RECT 6.675 2.415 6.965 2.625 ;
      RECT 6.74 1.13 6.9 2.205 ;
      RECT 6.74 2.415 6.9 3.07 ;
      RECT 8.315 1.995 8.605 2.205 ;
      RECT 8.38 1.13 8.54 2.65 ;
    LAYER Via1 ;
      RECT 0.575 2.005 0.765 2.195 ;
      RECT 0.985 1.585 1.175 1.775 ;
      RECT 0.985 2.425 1.175 2.615 ;
      RECT 1.395 2.005 1.585 2.195 ;
      RECT 2.215 1.165 2.405 1.355 ;
      RECT 3.035 1.165 3.225 1.355 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 6.725 2.425 6.915 2.615 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 8.365 2.005 8.555 2.195 ;
    LAYER Metal2 ;
      RECT 0.525 2 8.605 2.2 ;
      RECT 0.935 1.58 5.325 1.78 ;
      RECT 0.935 2.42 6.965 2.62 ;
      RECT 2.165 1.16 8.195 1.36 ;
  END
END tb_mux2i_2

END LIBRARY
