# lm_mux2_1: written by leakmux.layout.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lm_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_mux2_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.995 0.73 2.205 ;
        RECT 0.57 1.995 0.985 2.205 ;
        RECT 0.57 1.995 1.585 2.205 ;
        RECT 0.825 1.995 0.985 2.205 ;
        RECT 0.825 1.995 1.585 2.205 ;
        RECT 1.375 1.6 1.635 1.76 ;
        RECT 1.425 1.6 1.585 1.76 ;
        RECT 1.425 1.68 1.585 2.1 ;
        RECT 1.425 1.995 1.585 2.205 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.7 1.575 3.86 1.785 ;
        RECT 3.7 1.575 3.95 1.785 ;
        RECT 3.7 1.575 4.945 1.785 ;
        RECT 3.74 1.6 4 1.76 ;
        RECT 3.79 1.575 3.95 1.785 ;
        RECT 3.79 1.575 4.945 1.785 ;
        RECT 4.785 1.575 4.945 1.785 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.205 1.995 2.365 2.205 ;
        RECT 2.205 1.995 2.62 2.205 ;
        RECT 2.205 1.995 3.025 2.205 ;
        RECT 2.46 1.995 2.62 2.205 ;
        RECT 2.46 1.995 2.96 2.205 ;
        RECT 2.75 1.6 3.01 1.76 ;
        RECT 2.8 1.6 2.96 1.76 ;
        RECT 2.8 1.68 2.96 2.1 ;
        RECT 2.8 1.995 2.96 2.205 ;
        RECT 2.8 2.1 2.96 2.52 ;
        RECT 2.8 2.44 2.96 2.6 ;
        RECT 2.8 2.44 3.215 2.6 ;
        RECT 3.055 2.44 3.215 2.6 ;
        RECT 3.055 2.44 3.47 2.6 ;
        RECT 3.31 2.44 3.47 2.6 ;
        RECT 3.31 2.44 3.86 2.6 ;
        RECT 3.7 2.44 3.86 2.6 ;
        RECT 3.7 2.44 3.95 2.6 ;
        RECT 3.79 2.44 3.95 2.6 ;
        RECT 3.79 2.44 4.945 2.6 ;
        RECT 4.785 2.44 4.945 2.6 ;
        RECT 4.785 2.44 5.335 2.6 ;
        RECT 5.125 1.6 5.385 1.76 ;
        RECT 5.175 1.6 5.335 1.76 ;
        RECT 5.175 1.68 5.335 2.1 ;
        RECT 5.175 2.02 5.335 2.18 ;
        RECT 5.175 2.1 5.335 2.52 ;
        RECT 5.175 2.44 5.335 2.6 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.13 0.76 0.39 0.92 ;
        RECT 0.13 2.86 0.39 3.02 ;
        RECT 0.18 0.76 0.34 0.92 ;
        RECT 0.18 0.84 0.34 1.26 ;
        RECT 0.18 1.18 0.34 1.34 ;
        RECT 0.18 1.26 0.34 1.68 ;
        RECT 0.18 1.6 0.34 1.76 ;
        RECT 0.18 1.68 0.34 2.1 ;
        RECT 0.18 2.02 0.34 2.18 ;
        RECT 0.18 2.1 0.34 2.52 ;
        RECT 0.18 2.415 0.34 2.625 ;
        RECT 0.18 2.415 0.73 2.625 ;
        RECT 0.18 2.415 1.105 2.625 ;
        RECT 0.18 2.52 0.34 2.94 ;
        RECT 0.18 2.86 0.34 3.02 ;
        RECT 0.57 2.415 0.73 2.625 ;
        RECT 0.57 2.415 0.985 2.625 ;
        RECT 0.825 2.415 0.985 2.625 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
        RECT 0.775 2.86 1.035 3.02 ;
        RECT 0.825 2.94 0.985 3.78 ;
        RECT 4.735 2.86 4.995 3.02 ;
        RECT 4.785 2.94 4.945 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.775 0.76 1.035 0.92 ;
        RECT 0.825 0 0.985 0.84 ;
        RECT 4.735 0.76 4.995 0.92 ;
        RECT 4.785 0 4.945 0.84 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.6 0.78 1.76 ;
      RECT 0.57 1.18 0.73 1.34 ;
      RECT 0.57 1.18 0.985 1.34 ;
      RECT 0.57 1.26 0.73 1.68 ;
      RECT 0.57 1.6 0.73 1.76 ;
      RECT 0.825 1.18 0.985 1.34 ;
      RECT 0.825 1.18 1.585 1.34 ;
      RECT 1.425 1.18 1.585 1.34 ;
      RECT 1.425 1.18 1.975 1.34 ;
      RECT 1.815 0.76 1.975 0.92 ;
      RECT 1.815 0.76 2.365 0.92 ;
      RECT 1.815 0.84 1.975 1.26 ;
      RECT 1.815 1.18 1.975 1.34 ;
      RECT 1.815 1.26 1.975 1.68 ;
      RECT 1.815 1.6 1.975 1.76 ;
      RECT 1.815 1.68 1.975 2.1 ;
      RECT 1.815 2.02 1.975 2.18 ;
      RECT 1.815 2.1 1.975 2.52 ;
      RECT 1.815 2.44 1.975 2.6 ;
      RECT 1.815 2.44 2.365 2.6 ;
      RECT 2.155 1.6 2.415 1.76 ;
      RECT 2.205 0.76 2.365 0.92 ;
      RECT 2.205 0.76 2.62 0.92 ;
      RECT 2.205 1.18 2.365 1.34 ;
      RECT 2.205 1.18 2.62 1.34 ;
      RECT 2.205 1.26 2.365 1.68 ;
      RECT 2.205 1.6 2.365 1.76 ;
      RECT 2.205 2.44 2.365 2.6 ;
      RECT 2.205 2.44 2.62 2.6 ;
      RECT 2.41 0.76 2.67 0.92 ;
      RECT 2.46 0.76 2.62 0.92 ;
      RECT 2.46 1.18 2.62 1.34 ;
      RECT 2.46 1.18 2.96 1.34 ;
      RECT 2.46 2.44 2.62 2.6 ;
      RECT 2.46 2.52 2.62 2.94 ;
      RECT 2.46 2.86 2.62 3.02 ;
      RECT 2.46 2.86 2.96 3.02 ;
      RECT 2.8 1.18 2.96 1.34 ;
      RECT 2.8 1.18 3.215 1.34 ;
      RECT 2.8 2.86 2.96 3.02 ;
      RECT 2.8 2.86 3.215 3.02 ;
      RECT 3.005 2.86 3.265 3.02 ;
      RECT 3.055 1.18 3.215 1.34 ;
      RECT 3.055 1.18 3.47 1.34 ;
      RECT 3.055 2.86 3.215 3.02 ;
      RECT 3.26 1.6 3.52 1.76 ;
      RECT 3.31 1.18 3.47 1.34 ;
      RECT 3.31 1.18 3.86 1.34 ;
      RECT 3.31 1.26 3.47 1.68 ;
      RECT 3.31 1.6 3.47 1.76 ;
      RECT 3.7 1.18 3.86 1.34 ;
      RECT 3.7 1.18 3.95 1.34 ;
      RECT 3.79 1.18 3.95 1.34 ;
      RECT 3.79 1.18 4.945 1.34 ;
      RECT 4.785 1.18 4.945 1.34 ;
      RECT 4.785 1.18 5.335 1.34 ;
      RECT 5.175 1.18 5.335 1.34 ;
      RECT 5.175 1.18 5.725 1.34 ;
      RECT 5.515 0.76 5.775 0.92 ;
      RECT 5.515 2.86 5.775 3.02 ;
      RECT 5.565 0.76 5.725 0.92 ;
      RECT 5.565 0.84 5.725 1.26 ;
      RECT 5.565 1.18 5.725 1.34 ;
      RECT 5.565 1.26 5.725 1.68 ;
      RECT 5.565 1.6 5.725 1.76 ;
      RECT 5.565 1.68 5.725 2.1 ;
      RECT 5.565 2.02 5.725 2.18 ;
      RECT 5.565 2.1 5.725 2.52 ;
      RECT 5.565 2.44 5.725 2.6 ;
      RECT 5.565 2.52 5.725 2.94 ;
      RECT 5.565 2.86 5.725 3.02 ;
  END
END lm_mux2_1

END LIBRARY
