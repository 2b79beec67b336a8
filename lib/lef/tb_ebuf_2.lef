VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_ebuf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_ebuf_2 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.33 0.735 6.49 1.81 ;
        RECT 6.33 0.735 6.9 0.945 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 1.55 4.03 1.81 ;
        RECT 3.87 1.575 6.08 1.785 ;
        RECT 4.69 1.55 4.85 1.81 ;
        RECT 5.51 1.55 5.67 1.81 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.835 1.16 3.045 ;
        RECT 1 1.13 1.16 3.07 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 5.1 2.39 5.26 4 ;
        RECT 5.92 2.81 6.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.92 -0.22 6.08 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.735 0.405 0.945 ;
      RECT 0.115 2.415 0.405 2.625 ;
      RECT 0.18 0.735 0.34 1.39 ;
      RECT 0.18 2.415 0.34 3.07 ;
      RECT 0.525 1.995 0.815 2.205 ;
      RECT 0.59 1.55 0.75 2.205 ;
      RECT 1.345 1.995 1.635 2.205 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 1.755 0.735 2.045 0.945 ;
      RECT 1.755 2.415 2.045 2.625 ;
      RECT 1.82 0.735 1.98 1.39 ;
      RECT 1.82 2.415 1.98 3.07 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.23 1.995 4.44 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.395 2.415 3.685 2.625 ;
      RECT 3.46 1.13 3.62 2.205 ;
      RECT 3.46 2.415 3.62 3.07 ;
      RECT 4.28 1.995 4.44 2.65 ;
      RECT 5.035 0.735 5.325 0.945 ;
      RECT 5.1 0.735 5.26 1.39 ;
      RECT 6.675 1.995 6.965 2.205 ;
      RECT 6.74 1.13 6.9 2.65 ;
    LAYER Via1 ;
      RECT 0.165 0.745 0.355 0.935 ;
      RECT 0.165 2.425 0.355 2.615 ;
      RECT 0.575 2.005 0.765 2.195 ;
      RECT 1.395 2.005 1.585 2.195 ;
      RECT 1.805 0.745 1.995 0.935 ;
      RECT 1.805 2.425 1.995 2.615 ;
      RECT 3.445 2.425 3.635 2.615 ;
      RECT 5.085 0.745 5.275 0.935 ;
      RECT 6.725 2.005 6.915 2.195 ;
    LAYER Metal2 ;
      RECT 0.115 0.74 5.325 0.94 ;
      RECT 0.115 2.42 3.685 2.62 ;
      RECT 0.525 2 6.965 2.2 ;
  END
END tb_ebuf_2

END LIBRARY
