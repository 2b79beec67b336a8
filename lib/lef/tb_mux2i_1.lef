VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux2i_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2i_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.575 0.75 1.785 ;
        RECT 0.59 1.55 0.75 1.81 ;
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
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 1.155 2.455 1.365 ;
        RECT 2.23 1.155 2.39 1.81 ;
        RECT 2.23 1.575 2.8 1.785 ;
        RECT 4.625 1.155 4.915 1.365 ;
        RECT 4.69 1.155 4.85 1.81 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.2834 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.155 1.16 2.625 ;
        RECT 1 1.155 1.98 1.365 ;
        RECT 1 2.415 2.8 2.625 ;
        RECT 1.82 1.13 1.98 1.39 ;
        RECT 2.64 2.39 2.8 2.65 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 4.28 2.39 4.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 2.81 1.16 3.07 ;
      RECT 1 2.835 1.98 3.045 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 1.41 1.995 5.26 2.205 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 2.64 1.13 2.8 1.39 ;
      RECT 2.64 1.155 3.62 1.365 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.46 1.13 3.62 1.39 ;
      RECT 5.1 1.13 5.26 2.65 ;
    LAYER Via1 ;
      RECT 2.215 1.165 2.405 1.355 ;
      RECT 4.675 1.165 4.865 1.355 ;
    LAYER Metal2 ;
      RECT 2.165 1.16 4.915 1.36 ;
  END
END tb_mux2i_1

END LIBRARY
