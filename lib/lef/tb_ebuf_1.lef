VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_ebuf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_ebuf_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.575 0.68 1.785 ;
        RECT 0.52 1.55 0.68 1.81 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.56 1.55 2.72 1.81 ;
        RECT 2.56 1.575 3.4 1.785 ;
        RECT 3.24 1.55 3.4 1.81 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7905 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 1.13 1.7 2.205 ;
        RECT 1.54 1.995 2.38 2.205 ;
        RECT 2.22 1.995 2.38 2.65 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.86 2.39 1.02 4 ;
        RECT 2.9 2.39 3.06 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 2.9 -0.22 3.06 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 1.995 0.34 2.65 ;
      RECT 0.18 1.995 1.02 2.205 ;
      RECT 0.86 0.735 1.02 2.205 ;
      RECT 0.86 0.735 2.04 0.945 ;
      RECT 1.2 1.55 1.36 3.045 ;
      RECT 1.2 2.835 2.72 3.045 ;
      RECT 1.88 0.735 2.04 1.81 ;
      RECT 2.56 1.995 2.72 3.045 ;
      RECT 2.56 1.995 3.74 2.205 ;
      RECT 3.58 1.13 3.74 2.65 ;
  END
END tb_ebuf_1

END LIBRARY
