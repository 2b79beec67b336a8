VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_buskeep_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_buskeep_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Z
    DIRECTION INOUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    ANTENNADIFFAREA 0.402 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.55 0.68 1.81 ;
        RECT 0.52 1.575 1.36 1.785 ;
        RECT 1.2 1.155 1.36 1.785 ;
        RECT 1.2 1.155 3.06 1.365 ;
        RECT 2.9 1.13 3.06 2.65 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.86 2.39 1.02 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.86 -0.22 1.02 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 1.13 0.34 2.65 ;
      RECT 0.18 1.995 2.04 2.205 ;
      RECT 1.88 1.55 2.04 2.205 ;
  END
END tb_buskeep_1

END LIBRARY
