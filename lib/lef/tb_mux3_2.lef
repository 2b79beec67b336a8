VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tb_mux3_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tb_mux3_2 0 0 ;
  SIZE 18.72 BY 3.78 ;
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
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.156 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.7 1.575 11.2 1.785 ;
        RECT 11.04 1.55 11.2 1.81 ;
    END
  END A2
  PIN S0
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
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7254 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.94 0.735 6.44 0.945 ;
        RECT 6.28 0.735 6.44 1.81 ;
        RECT 6.28 1.575 7.12 1.785 ;
        RECT 6.96 1.55 7.12 1.81 ;
        RECT 12.18 0.735 12.75 0.945 ;
        RECT 12.525 1.155 12.815 1.365 ;
        RECT 12.59 0.735 12.75 1.81 ;
        RECT 14.985 1.155 15.275 1.365 ;
        RECT 15.05 1.155 15.21 1.81 ;
        RECT 15.805 1.155 16.095 1.365 ;
        RECT 15.87 1.155 16.03 1.81 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.5284 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.94 1.13 6.1 2.625 ;
        RECT 5.94 2.415 8.14 2.625 ;
        RECT 7.3 1.13 7.46 2.625 ;
        RECT 7.98 2.39 8.14 2.65 ;
        RECT 13.82 1.13 13.98 3.045 ;
        RECT 13.82 2.415 14.39 2.625 ;
        RECT 13.82 2.835 15.62 3.045 ;
        RECT 15.46 2.81 15.62 3.07 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.72 4 ;
        RECT 0.18 2.81 0.34 4 ;
        RECT 4.28 2.39 4.44 4 ;
        RECT 9.34 2.81 9.5 4 ;
        RECT 10.7 2.39 10.86 4 ;
        RECT 12.18 2.81 12.34 4 ;
        RECT 17.1 2.81 17.26 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.18 -0.22 0.34 1.39 ;
        RECT 4.28 -0.22 4.44 1.39 ;
        RECT 9.34 -0.22 9.5 1.39 ;
        RECT 10.7 -0.22 10.86 1.39 ;
        RECT 16.28 -0.22 16.44 1.39 ;
        RECT 17.92 -0.22 18.08 1.39 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1 1.155 1.16 2.625 ;
      RECT 1 1.155 1.98 1.365 ;
      RECT 1 2.415 2.8 2.625 ;
      RECT 1 2.81 1.16 3.07 ;
      RECT 1 2.835 1.98 3.045 ;
      RECT 1.41 1.55 1.57 2.205 ;
      RECT 1.41 1.995 5.26 2.205 ;
      RECT 1.82 1.13 1.98 1.39 ;
      RECT 1.82 2.81 1.98 3.07 ;
      RECT 2.64 1.13 2.8 1.39 ;
      RECT 2.64 1.155 3.62 1.365 ;
      RECT 2.64 2.39 2.8 2.65 ;
      RECT 3.05 1.55 3.21 2.205 ;
      RECT 3.46 1.13 3.62 1.39 ;
      RECT 5.1 1.13 5.26 2.65 ;
      RECT 6.62 0.735 6.78 1.39 ;
      RECT 6.62 0.735 9.16 0.945 ;
      RECT 7.3 2.81 7.46 3.07 ;
      RECT 7.3 2.835 8.82 3.045 ;
      RECT 7.64 1.55 7.8 2.205 ;
      RECT 7.64 1.995 8.48 2.205 ;
      RECT 8.32 1.55 8.48 2.205 ;
      RECT 8.32 2.415 8.48 3.045 ;
      RECT 8.32 2.415 8.82 2.65 ;
      RECT 8.32 2.415 10.18 2.625 ;
      RECT 8.66 0.735 8.82 2.205 ;
      RECT 8.66 1.995 10.18 2.205 ;
      RECT 8.66 2.39 8.82 2.65 ;
      RECT 9.68 0.735 9.84 1.81 ;
      RECT 9.68 0.735 10.52 0.945 ;
      RECT 10.02 1.13 10.18 2.205 ;
      RECT 10.02 2.39 10.18 2.65 ;
      RECT 10.36 0.735 10.52 2.205 ;
      RECT 10.36 1.995 11.54 2.205 ;
      RECT 11.38 1.13 11.54 2.65 ;
      RECT 12.935 1.995 13.225 2.205 ;
      RECT 13 1.13 13.16 2.205 ;
      RECT 13 2.39 13.16 2.65 ;
      RECT 13 2.415 13.57 2.625 ;
      RECT 13.41 0.735 13.57 2.625 ;
      RECT 13.41 0.735 15.62 0.945 ;
      RECT 14.23 0.735 14.39 1.81 ;
      RECT 14.575 1.995 14.865 2.205 ;
      RECT 14.64 1.13 14.8 2.205 ;
      RECT 14.64 2.39 14.8 2.65 ;
      RECT 14.64 2.415 18.08 2.625 ;
      RECT 15.46 0.735 15.62 1.39 ;
      RECT 16.28 2.39 16.44 2.65 ;
      RECT 16.69 0.735 16.85 1.81 ;
      RECT 16.69 0.735 17.67 0.945 ;
      RECT 17.035 1.995 17.325 2.205 ;
      RECT 17.1 1.13 17.26 2.205 ;
      RECT 17.51 0.735 17.67 2.205 ;
      RECT 17.51 1.995 18.08 2.205 ;
      RECT 17.92 2.39 18.08 2.65 ;
    LAYER Via1 ;
      RECT 1.825 2.425 2.015 2.615 ;
      RECT 2.215 1.165 2.405 1.355 ;
      RECT 4.675 1.165 4.865 1.355 ;
      RECT 6.625 1.585 6.815 1.775 ;
      RECT 7.585 2.425 7.775 2.615 ;
      RECT 8.065 2.005 8.255 2.195 ;
      RECT 12.385 0.745 12.575 0.935 ;
      RECT 12.575 1.165 12.765 1.355 ;
      RECT 12.985 2.005 13.175 2.195 ;
      RECT 13.825 0.745 14.015 0.935 ;
      RECT 14.305 2.845 14.495 3.035 ;
      RECT 14.625 2.005 14.815 2.195 ;
      RECT 15.035 1.165 15.225 1.355 ;
      RECT 15.855 1.165 16.045 1.355 ;
      RECT 17.085 2.005 17.275 2.195 ;
      RECT 17.665 2.005 17.855 2.195 ;
    LAYER Metal2 ;
      RECT 1.775 2.42 2.065 2.92 ;
      RECT 2.165 1.16 4.915 1.36 ;
      RECT 6.575 1.28 6.865 1.78 ;
      RECT 7.535 2.42 7.825 2.62 ;
      RECT 7.535 3.065 7.825 3.265 ;
      RECT 7.58 2.42 7.78 3.265 ;
      RECT 8.015 0.515 8.305 0.715 ;
      RECT 8.015 2 8.305 2.2 ;
      RECT 8.06 0.515 8.26 2.2 ;
      RECT 12.335 0.74 12.625 0.94 ;
      RECT 12.335 1.335 12.625 1.535 ;
      RECT 12.38 0.74 12.58 1.535 ;
      RECT 12.38 1.16 16.095 1.36 ;
      RECT 12.935 2 17.325 2.2 ;
      RECT 13.775 0.44 14.065 0.94 ;
      RECT 14.255 2.84 14.545 3.34 ;
      RECT 17.615 2 17.905 2.2 ;
      RECT 17.615 2.655 17.905 2.855 ;
      RECT 17.66 2 17.86 2.855 ;
    LAYER Via2 ;
      RECT 1.825 2.66 2.015 2.85 ;
      RECT 6.625 1.34 6.815 1.53 ;
      RECT 7.585 3.07 7.775 3.26 ;
      RECT 8.065 0.52 8.255 0.71 ;
      RECT 12.385 1.34 12.575 1.53 ;
      RECT 13.825 0.52 14.015 0.71 ;
      RECT 14.305 3.07 14.495 3.26 ;
      RECT 17.665 2.66 17.855 2.85 ;
    LAYER Metal3 ;
      RECT 1.775 2.655 17.905 2.855 ;
      RECT 6.575 1.335 12.625 1.535 ;
      RECT 7.535 3.065 14.545 3.265 ;
      RECT 8.015 0.515 14.065 0.715 ;
  END
END tb_mux3_2

END LIBRARY
