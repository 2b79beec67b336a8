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
        RECT 0.52 1.575 1.7 1.785 ;
        RECT 1.54 1.155 1.7 1.785 ;
        RECT 1.54 1.155 3.06 1.365 ;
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
      LAYER Via1 ;
        RECT 3.035 1.165 3.225 1.355 ;
        RECT 8.775 1.165 8.965 1.355 ;
        RECT 9.595 1.165 9.785 1.355 ;
      LAYER Metal2 ;
        RECT 2.985 1.16 9.835 1.36 ;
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
      LAYER Via1 ;
        RECT 3.445 1.585 3.635 1.775 ;
        RECT 4.265 1.585 4.455 1.775 ;
        RECT 5.085 1.585 5.275 1.775 ;
        RECT 5.905 1.585 6.095 1.775 ;
        RECT 6.725 1.585 6.915 1.775 ;
        RECT 7.545 1.585 7.735 1.775 ;
      LAYER Metal2 ;
        RECT 3.395 1.58 7.785 1.78 ;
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
      RECT 3.445 0.745 3.635 0.935 ;
      RECT 3.855 2.425 4.045 2.615 ;
      RECT 4.265 2.845 4.455 3.035 ;
      RECT 4.675 2.005 4.865 2.195 ;
      RECT 5.085 0.745 5.275 0.935 ;
      RECT 5.495 2.005 5.685 2.195 ;
      RECT 5.905 2.845 6.095 3.035 ;
      RECT 6.315 2.005 6.505 2.195 ;
      RECT 6.725 0.745 6.915 0.935 ;
      RECT 7.135 2.005 7.325 2.195 ;
      RECT 7.545 2.845 7.735 3.035 ;
      RECT 7.955 2.425 8.145 2.615 ;
      RECT 8.365 2.425 8.555 2.615 ;
      RECT 9.185 2.425 9.375 2.615 ;
      RECT 10.005 0.745 10.195 0.935 ;
      RECT 10.415 2.425 10.605 2.615 ;
      RECT 10.825 2.845 11.015 3.035 ;
      RECT 11.235 2.425 11.425 2.615 ;
    LAYER Metal2 ;
      RECT 0.115 2 7.375 2.2 ;
      RECT 1.755 0.74 10.245 0.94 ;
      RECT 3.805 2.42 11.475 2.62 ;
      RECT 4.215 2.84 11.065 3.04 ;
  END
END tb_ebuf_4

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
      LAYER Via1 ;
        RECT 4.265 0.745 4.455 0.935 ;
        RECT 5.905 0.745 6.095 0.935 ;
        RECT 7.545 0.745 7.735 0.935 ;
        RECT 14.515 0.745 14.705 0.935 ;
      LAYER Metal2 ;
        RECT 4.215 0.74 14.755 0.94 ;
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
      RECT 4.675 2.425 4.865 2.615 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 5.085 2.845 5.275 3.035 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 6.315 2.425 6.505 2.615 ;
      RECT 6.725 1.585 6.915 1.775 ;
      RECT 6.725 2.845 6.915 3.035 ;
      RECT 7.135 2.425 7.325 2.615 ;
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
  END
END tb_ebuf_8

MACRO tb_einv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_einv_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1 1.575 1.98 1.785 ;
        RECT 1.41 1.55 1.57 1.81 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.155 0.815 1.365 ;
        RECT 0.59 1.155 0.75 1.81 ;
        RECT 2.64 1.575 3.21 1.785 ;
        RECT 2.985 1.155 3.275 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
      LAYER Via1 ;
        RECT 0.575 1.165 0.765 1.355 ;
        RECT 3.035 1.165 3.225 1.355 ;
      LAYER Metal2 ;
        RECT 0.525 1.16 3.275 1.36 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.995 2.8 2.65 ;
        RECT 2.64 1.995 3.62 2.205 ;
        RECT 3.46 1.13 3.62 2.205 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1 2.39 1.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 1.13 0.34 2.65 ;
      RECT 0.18 1.995 2.39 2.205 ;
      RECT 1.82 1.13 1.98 1.39 ;
      RECT 1.82 1.155 2.8 1.365 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.64 1.13 2.8 1.39 ;
  END
END tb_einv_1

MACRO tb_mux2_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2_4 0 0 ;
  SIZE 9.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.28 2.415 5.26 2.625 ;
        RECT 4.69 1.55 4.85 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.97 1.55 8.13 1.81 ;
        RECT 7.97 1.575 8.54 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.155 0.815 1.365 ;
        RECT 0.59 1.155 0.75 1.81 ;
        RECT 0.59 1.575 1.16 1.785 ;
        RECT 5.445 1.155 5.735 1.365 ;
        RECT 5.51 1.155 5.67 1.81 ;
        RECT 7.085 1.155 7.375 1.365 ;
        RECT 7.15 1.155 7.31 1.81 ;
      LAYER Via1 ;
        RECT 0.575 1.165 0.765 1.355 ;
        RECT 5.495 1.165 5.685 1.355 ;
        RECT 7.135 1.165 7.325 1.355 ;
      LAYER Metal2 ;
        RECT 0.525 1.16 7.375 1.36 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5668 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.82 1.13 1.98 2.65 ;
        RECT 1.82 2.415 3.62 2.625 ;
        RECT 3.46 1.13 3.62 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 1 2.39 1.16 4 ;
        RECT 2.64 2.81 2.8 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 7.56 2.81 7.72 4 ;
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
        RECT 8.38 -0.22 8.54 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.735 0.405 0.945 ;
      RECT 0.18 0.735 0.34 2.65 ;
      RECT 1.345 1.995 1.635 2.205 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 2.165 1.995 2.455 2.205 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.985 1.995 3.275 2.205 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.805 1.995 4.095 2.205 ;
      RECT 3.87 1.55 4.03 2.205 ;
      RECT 5.1 0.735 5.26 1.39 ;
      RECT 5.1 0.735 6.08 0.945 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.92 0.735 6.08 1.39 ;
      RECT 5.92 1.995 6.08 2.65 ;
      RECT 6.265 0.735 6.555 0.945 ;
      RECT 6.33 0.735 6.49 1.81 ;
      RECT 6.675 1.995 6.965 2.205 ;
      RECT 6.74 1.13 6.9 2.205 ;
      RECT 6.74 2.39 6.9 2.65 ;
      RECT 6.74 2.415 8.54 2.625 ;
      RECT 8.38 2.39 8.54 2.65 ;
    LAYER Via1 ;
      RECT 0.165 0.745 0.355 0.935 ;
      RECT 1.395 2.005 1.585 2.195 ;
      RECT 2.215 2.005 2.405 2.195 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.855 2.005 4.045 2.195 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 6.315 0.745 6.505 0.935 ;
      RECT 6.725 2.005 6.915 2.195 ;
    LAYER Metal2 ;
      RECT 0.115 0.74 6.555 0.94 ;
      RECT 1.345 2 6.965 2.2 ;
  END
END tb_mux2_4

MACRO tb_mux2_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux2_8 0 0 ;
  SIZE 15.36 BY 3.78 ;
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
        RECT 2.165 1.155 2.455 1.365 ;
        RECT 2.23 1.155 2.39 1.81 ;
        RECT 2.985 1.155 3.275 1.365 ;
        RECT 3.05 1.155 3.21 1.81 ;
        RECT 14.12 1.995 14.69 2.205 ;
        RECT 14.465 1.155 14.755 1.365 ;
        RECT 14.53 1.155 14.69 2.205 ;
      LAYER Via1 ;
        RECT 2.215 1.165 2.405 1.355 ;
        RECT 3.035 1.165 3.225 1.355 ;
        RECT 14.515 1.165 14.705 1.355 ;
      LAYER Metal2 ;
        RECT 2.165 1.16 15.165 1.36 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 5.1336 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.905 0.735 8.95 0.945 ;
        RECT 8.38 0.735 8.54 3.07 ;
        RECT 9.955 0.735 10.245 0.945 ;
        RECT 10.02 0.735 10.18 2.65 ;
        RECT 11.595 0.735 11.885 0.945 ;
        RECT 11.66 0.735 11.82 2.65 ;
        RECT 13.235 0.735 13.525 0.945 ;
        RECT 13.3 0.735 13.46 3.07 ;
      LAYER Via1 ;
        RECT 7.955 0.745 8.145 0.935 ;
        RECT 10.005 0.745 10.195 0.935 ;
        RECT 11.645 0.745 11.835 0.935 ;
        RECT 13.285 0.745 13.475 0.935 ;
      LAYER Metal2 ;
        RECT 7.905 0.74 13.935 0.94 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.36 4 ;
        RECT 4.28 2.81 4.44 4 ;
        RECT 5.92 2.81 6.08 4 ;
        RECT 7.56 2.81 7.72 4 ;
        RECT 9.2 2.81 9.36 4 ;
        RECT 10.84 2.81 11 4 ;
        RECT 12.48 2.81 12.64 4 ;
        RECT 14.12 2.81 14.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.92 -0.22 6.08 1.39 ;
        RECT 7.56 -0.22 7.72 1.39 ;
        RECT 9.2 -0.22 9.36 1.39 ;
        RECT 10.84 -0.22 11 1.39 ;
        RECT 12.48 -0.22 12.64 1.39 ;
        RECT 14.12 -0.22 14.28 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 1.995 0.405 2.205 ;
      RECT 0.18 1.13 0.34 3.07 ;
      RECT 0.525 2.835 0.815 3.045 ;
      RECT 0.59 1.55 0.75 3.045 ;
      RECT 0.935 1.575 1.225 1.785 ;
      RECT 1 0.735 1.16 1.39 ;
      RECT 1 0.735 4.03 0.945 ;
      RECT 1 1.575 1.16 2.65 ;
      RECT 1.345 2.835 1.635 3.045 ;
      RECT 1.41 1.55 1.57 3.045 ;
      RECT 1.755 1.995 2.045 2.205 ;
      RECT 1.82 1.13 1.98 2.65 ;
      RECT 2.575 2.415 2.865 2.625 ;
      RECT 2.64 1.13 2.8 2.625 ;
      RECT 2.64 2.81 2.8 3.07 ;
      RECT 2.64 2.835 4.03 3.045 ;
      RECT 2.985 1.995 3.685 2.205 ;
      RECT 3.05 1.995 3.21 2.625 ;
      RECT 3.05 2.415 3.62 2.625 ;
      RECT 3.46 1.13 3.62 2.65 ;
      RECT 3.87 0.735 4.03 2.205 ;
      RECT 3.87 1.995 5.26 2.205 ;
      RECT 3.87 2.415 4.03 3.045 ;
      RECT 3.87 2.415 5.26 2.625 ;
      RECT 5.1 1.13 5.26 2.205 ;
      RECT 5.1 2.39 5.26 2.65 ;
      RECT 5.445 2.415 5.735 2.625 ;
      RECT 5.51 1.995 5.67 2.625 ;
      RECT 5.51 1.995 7.31 2.205 ;
      RECT 6.74 1.13 6.9 2.205 ;
      RECT 6.74 2.415 6.9 3.07 ;
      RECT 6.74 2.415 7.72 2.625 ;
      RECT 7.495 1.575 7.785 1.785 ;
      RECT 7.56 1.575 7.72 2.625 ;
      RECT 7.905 1.995 8.195 2.205 ;
      RECT 7.97 1.55 8.13 2.205 ;
      RECT 8.725 1.995 9.015 2.205 ;
      RECT 8.79 1.55 8.95 2.205 ;
      RECT 9.545 1.995 9.835 2.205 ;
      RECT 9.61 1.55 9.77 2.205 ;
      RECT 10.365 1.995 10.655 2.205 ;
      RECT 10.43 1.55 10.59 2.205 ;
      RECT 11.185 1.995 11.475 2.205 ;
      RECT 11.25 1.55 11.41 2.205 ;
      RECT 12.005 1.995 12.295 2.205 ;
      RECT 12.07 1.55 12.23 2.205 ;
      RECT 12.825 1.995 13.115 2.205 ;
      RECT 12.89 1.55 13.05 2.205 ;
      RECT 13.645 1.995 13.935 2.205 ;
      RECT 13.71 1.55 13.87 2.205 ;
      RECT 14.465 2.835 15.1 3.045 ;
      RECT 14.94 1.13 15.1 3.045 ;
    LAYER Via1 ;
      RECT 0.165 2.005 0.355 2.195 ;
      RECT 0.575 2.845 0.765 3.035 ;
      RECT 0.985 1.585 1.175 1.775 ;
      RECT 1.395 2.845 1.585 3.035 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 2.625 2.425 2.815 2.615 ;
      RECT 3.035 2.005 3.225 2.195 ;
      RECT 3.445 2.005 3.635 2.195 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.955 2.005 8.145 2.195 ;
      RECT 8.775 2.005 8.965 2.195 ;
      RECT 9.595 2.005 9.785 2.195 ;
      RECT 10.415 2.005 10.605 2.195 ;
      RECT 11.235 2.005 11.425 2.195 ;
      RECT 12.055 2.005 12.245 2.195 ;
      RECT 12.875 2.005 13.065 2.195 ;
      RECT 13.695 2.005 13.885 2.195 ;
      RECT 14.515 2.845 14.705 3.035 ;
    LAYER Metal2 ;
      RECT 0.115 1.58 7.785 1.78 ;
      RECT 0.115 2 13.935 2.2 ;
      RECT 0.115 2.42 15.165 2.62 ;
      RECT 0.115 2.84 14.755 3.04 ;
  END
END tb_mux2_8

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
      LAYER Via1 ;
        RECT 2.215 1.165 2.405 1.355 ;
        RECT 4.675 1.165 4.865 1.355 ;
      LAYER Metal2 ;
        RECT 2.165 1.16 4.915 1.36 ;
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
        RECT 0.18 2.39 0.34 4 ;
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
  END
END tb_mux2i_1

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
        RECT 7.085 1.155 7.375 1.365 ;
        RECT 7.15 0.735 7.31 1.81 ;
        RECT 7.15 0.735 8.13 0.945 ;
        RECT 7.97 0.735 8.13 1.81 ;
      LAYER Via1 ;
        RECT 0.575 1.165 0.765 1.355 ;
        RECT 7.135 1.165 7.325 1.355 ;
      LAYER Metal2 ;
        RECT 0.525 1.16 7.375 1.36 ;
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
      RECT 1.805 1.585 1.995 1.775 ;
      RECT 1.805 2.005 1.995 2.195 ;
      RECT 3.445 0.745 3.635 0.935 ;
      RECT 3.445 2.845 3.635 3.035 ;
      RECT 5.495 2.425 5.685 2.615 ;
      RECT 5.905 0.745 6.095 0.935 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 6.315 2.425 6.505 2.615 ;
      RECT 7.545 1.585 7.735 1.775 ;
      RECT 7.545 2.845 7.735 3.035 ;
    LAYER Metal2 ;
      RECT 0.115 2.42 6.555 2.62 ;
      RECT 1.755 1.58 7.785 1.78 ;
      RECT 1.755 2 6.145 2.2 ;
      RECT 3.395 0.74 6.145 0.94 ;
      RECT 3.395 2.84 7.785 3.04 ;
  END
END tb_mux2i_2

MACRO tb_mux3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux3_1 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.41 1.55 1.57 2.625 ;
        RECT 1.41 2.415 2.39 2.625 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 1.55 4.03 3.045 ;
        RECT 3.87 2.835 5.67 3.045 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.55 0.75 1.81 ;
        RECT 0.59 1.575 1.16 1.785 ;
    END
  END A2
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 0.735 3.275 0.945 ;
        RECT 3.05 0.735 3.21 1.81 ;
        RECT 5.445 0.735 5.735 0.945 ;
        RECT 5.51 0.735 5.67 1.81 ;
      LAYER Via1 ;
        RECT 3.035 0.745 3.225 0.935 ;
        RECT 5.495 0.745 5.685 0.935 ;
      LAYER Metal2 ;
        RECT 2.575 0.74 5.735 0.94 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.725 1.155 9.015 1.365 ;
        RECT 8.79 1.155 8.95 1.81 ;
        RECT 11.185 1.155 11.475 1.365 ;
        RECT 11.25 1.155 11.41 1.81 ;
        RECT 11.25 1.575 11.82 1.785 ;
      LAYER Via1 ;
        RECT 8.775 1.165 8.965 1.355 ;
        RECT 11.235 1.165 11.425 1.355 ;
      LAYER Metal2 ;
        RECT 8.725 1.16 11.885 1.36 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.6194 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.74 1.995 6.9 2.65 ;
        RECT 6.74 1.995 11.82 2.205 ;
        RECT 9.2 1.13 9.36 2.205 ;
        RECT 11.66 1.995 11.82 2.65 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
        RECT 1 2.39 1.16 4 ;
        RECT 3.46 2.39 3.62 4 ;
        RECT 8.38 2.39 8.54 4 ;
        RECT 10.02 2.39 10.18 4 ;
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
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 5.1 -0.22 5.26 1.39 ;
        RECT 7.56 -0.22 7.72 1.39 ;
        RECT 10.84 -0.22 11 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.735 0.34 2.65 ;
      RECT 0.18 0.735 0.75 0.945 ;
      RECT 0.525 1.155 0.815 1.365 ;
      RECT 0.59 0.735 0.75 1.365 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 1.82 2.835 3.21 3.045 ;
      RECT 2.23 1.55 2.39 2.205 ;
      RECT 2.23 1.995 3.685 2.205 ;
      RECT 2.575 1.575 2.865 1.785 ;
      RECT 2.64 1.13 2.8 1.785 ;
      RECT 2.64 1.995 2.8 2.65 ;
      RECT 2.985 2.415 3.275 2.625 ;
      RECT 3.05 2.415 3.21 3.045 ;
      RECT 4.625 1.995 4.915 2.205 ;
      RECT 4.69 1.55 4.85 2.205 ;
      RECT 5.035 1.575 5.325 1.785 ;
      RECT 5.1 1.575 5.26 2.65 ;
      RECT 5.855 1.995 6.145 2.205 ;
      RECT 5.855 2.415 6.145 2.625 ;
      RECT 5.92 1.13 6.08 2.205 ;
      RECT 5.92 2.415 6.08 3.07 ;
      RECT 6.265 0.735 6.555 0.945 ;
      RECT 6.265 2.835 6.555 3.045 ;
      RECT 6.33 0.735 6.49 3.045 ;
      RECT 7.085 0.735 7.375 0.945 ;
      RECT 7.15 0.735 7.31 1.81 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 7.97 1.155 8.13 1.81 ;
      RECT 9.135 2.835 9.425 3.045 ;
      RECT 9.2 2.39 9.36 3.045 ;
      RECT 9.545 0.735 9.835 0.945 ;
      RECT 9.61 0.735 9.77 1.81 ;
      RECT 10.365 1.575 11 1.785 ;
      RECT 10.43 1.55 10.59 1.81 ;
      RECT 11.595 0.735 11.885 0.945 ;
      RECT 11.66 0.735 11.82 1.39 ;
    LAYER Via1 ;
      RECT 0.575 1.165 0.765 1.355 ;
      RECT 2.625 1.585 2.815 1.775 ;
      RECT 3.035 2.425 3.225 2.615 ;
      RECT 3.445 2.005 3.635 2.195 ;
      RECT 4.675 2.005 4.865 2.195 ;
      RECT 5.085 1.585 5.275 1.775 ;
      RECT 5.905 2.005 6.095 2.195 ;
      RECT 5.905 2.425 6.095 2.615 ;
      RECT 6.315 0.745 6.505 0.935 ;
      RECT 6.315 2.845 6.505 3.035 ;
      RECT 7.135 0.745 7.325 0.935 ;
      RECT 7.955 1.165 8.145 1.355 ;
      RECT 9.185 2.845 9.375 3.035 ;
      RECT 9.595 0.745 9.785 0.935 ;
      RECT 10.415 1.585 10.605 1.775 ;
      RECT 11.645 0.745 11.835 0.935 ;
    LAYER Metal2 ;
      RECT 0.525 1.16 8.195 1.36 ;
      RECT 2.575 1.58 10.655 1.78 ;
      RECT 2.985 2.42 6.145 2.62 ;
      RECT 3.395 2 6.145 2.2 ;
      RECT 5.855 2.84 9.425 3.04 ;
      RECT 6.265 0.74 11.885 0.94 ;
  END
END tb_mux3_1

MACRO tb_tmux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_tmux2_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.13 2.8 2.205 ;
        RECT 2.64 1.995 3.21 2.205 ;
        RECT 3.05 1.995 3.21 3.045 ;
        RECT 3.05 2.835 4.44 3.045 ;
        RECT 4.28 2.81 4.44 3.07 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.23 2.415 2.865 2.625 ;
        RECT 2.64 2.39 2.8 2.65 ;
        RECT 4.215 2.415 4.505 2.625 ;
        RECT 4.28 1.13 4.44 2.625 ;
      LAYER Via1 ;
        RECT 2.625 2.425 2.815 2.615 ;
        RECT 4.265 2.425 4.455 2.615 ;
      LAYER Metal2 ;
        RECT 2.575 2.42 4.505 2.62 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.345 0.735 1.635 0.945 ;
        RECT 1.41 0.735 1.57 1.81 ;
        RECT 3.395 0.735 4.03 0.945 ;
        RECT 3.87 0.735 4.03 1.81 ;
      LAYER Via1 ;
        RECT 1.395 0.745 1.585 0.935 ;
        RECT 3.445 0.745 3.635 0.935 ;
      LAYER Metal2 ;
        RECT 1.345 0.74 3.685 0.94 ;
    END
  END S
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9207 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.13 0.34 2.65 ;
        RECT 0.18 1.155 0.75 1.365 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1 2.39 1.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1 -0.22 1.16 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.525 1.995 0.815 2.205 ;
      RECT 0.59 1.55 0.75 2.205 ;
      RECT 1.82 0.735 1.98 2.65 ;
      RECT 1.82 0.735 3.21 0.945 ;
      RECT 3.05 0.735 3.21 1.81 ;
      RECT 3.395 1.995 3.685 2.205 ;
      RECT 3.46 1.13 3.62 2.65 ;
    LAYER Via1 ;
      RECT 0.575 2.005 0.765 2.195 ;
      RECT 3.445 2.005 3.635 2.195 ;
    LAYER Metal2 ;
      RECT 0.525 2 3.685 2.2 ;
  END
END tb_tmux2_1

END LIBRARY
