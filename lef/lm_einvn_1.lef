# lm_einvn_1: written by leakmux.layout.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lm_einvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_einvn_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.6 0.78 1.76 ;
        RECT 0.57 1.6 0.73 1.76 ;
        RECT 0.57 1.68 0.73 2.1 ;
        RECT 0.57 1.995 0.73 2.205 ;
        RECT 0.57 1.995 1.125 2.205 ;
        RECT 0.57 1.995 1.585 2.205 ;
        RECT 0.965 1.995 1.125 2.205 ;
        RECT 0.965 2.02 1.38 2.18 ;
        RECT 1.22 1.18 1.38 1.34 ;
        RECT 1.22 1.18 1.77 1.34 ;
        RECT 1.22 1.26 1.38 1.68 ;
        RECT 1.22 1.6 1.38 1.76 ;
        RECT 1.22 1.68 1.38 2.1 ;
        RECT 1.22 2.02 1.38 2.18 ;
        RECT 1.61 0.76 1.77 0.92 ;
        RECT 1.61 0.76 2.11 0.92 ;
        RECT 1.61 0.84 1.77 1.26 ;
        RECT 1.61 1.18 1.77 1.34 ;
        RECT 1.95 0.76 2.11 0.92 ;
        RECT 1.95 0.76 2.165 0.92 ;
        RECT 2.005 0.76 2.165 0.92 ;
        RECT 2.005 0.76 2.42 0.92 ;
        RECT 2.26 0.76 2.42 0.92 ;
        RECT 2.26 0.76 2.76 0.92 ;
        RECT 2.6 0.76 2.76 0.92 ;
        RECT 2.6 0.76 3.15 0.92 ;
        RECT 2.99 0.76 3.15 0.92 ;
        RECT 2.99 0.76 3.54 0.92 ;
        RECT 3.33 1.6 3.59 1.76 ;
        RECT 3.38 0.76 3.54 0.92 ;
        RECT 3.38 0.84 3.54 1.26 ;
        RECT 3.38 1.18 3.54 1.34 ;
        RECT 3.38 1.26 3.54 1.68 ;
        RECT 3.38 1.6 3.54 1.76 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.995 2.76 2.205 ;
        RECT 2.005 1.995 2.165 2.205 ;
        RECT 2.005 1.995 2.42 2.205 ;
        RECT 2.26 1.995 2.42 2.205 ;
        RECT 2.26 1.995 2.76 2.205 ;
        RECT 2.55 1.6 2.81 1.76 ;
        RECT 2.6 1.6 2.76 1.76 ;
        RECT 2.6 1.68 2.76 2.1 ;
        RECT 2.6 1.995 2.76 2.205 ;
        RECT 2.6 2.1 2.76 2.52 ;
        RECT 2.6 2.44 2.76 2.6 ;
        RECT 2.6 2.44 3.15 2.6 ;
        RECT 2.99 2.44 3.15 2.6 ;
        RECT 2.99 2.44 3.54 2.6 ;
        RECT 3.38 2.44 3.54 2.6 ;
        RECT 3.38 2.44 3.93 2.6 ;
        RECT 3.77 2.44 3.93 2.6 ;
        RECT 3.77 2.44 4.32 2.6 ;
        RECT 4.11 1.6 4.37 1.76 ;
        RECT 4.16 1.6 4.32 1.76 ;
        RECT 4.16 1.68 4.32 2.1 ;
        RECT 4.16 2.02 4.32 2.18 ;
        RECT 4.16 2.1 4.32 2.52 ;
        RECT 4.16 2.44 4.32 2.6 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.18 0.34 1.34 ;
        RECT 0.18 1.18 0.73 1.34 ;
        RECT 0.18 1.26 0.34 1.68 ;
        RECT 0.18 1.6 0.34 1.76 ;
        RECT 0.18 1.68 0.34 2.1 ;
        RECT 0.18 2.02 0.34 2.18 ;
        RECT 0.18 2.1 0.34 2.52 ;
        RECT 0.18 2.415 0.34 2.625 ;
        RECT 0.18 2.415 0.73 2.625 ;
        RECT 0.18 2.415 1.105 2.625 ;
        RECT 0.57 0.76 0.73 0.92 ;
        RECT 0.57 0.76 1.125 0.92 ;
        RECT 0.57 0.84 0.73 1.26 ;
        RECT 0.57 1.18 0.73 1.34 ;
        RECT 0.57 2.415 0.73 2.625 ;
        RECT 0.57 2.44 1.125 2.6 ;
        RECT 0.965 0.76 1.125 0.92 ;
        RECT 0.965 0.76 1.38 0.92 ;
        RECT 0.965 2.44 1.125 2.6 ;
        RECT 0.965 2.44 1.38 2.6 ;
        RECT 1.17 0.76 1.43 0.92 ;
        RECT 1.22 0.76 1.38 0.92 ;
        RECT 1.22 2.44 1.38 2.6 ;
        RECT 1.22 2.44 1.77 2.6 ;
        RECT 1.61 2.44 1.77 2.6 ;
        RECT 1.61 2.44 2.11 2.6 ;
        RECT 1.95 2.44 2.11 2.6 ;
        RECT 1.95 2.44 2.165 2.6 ;
        RECT 2.005 2.44 2.165 2.6 ;
        RECT 2.005 2.44 2.42 2.6 ;
        RECT 2.21 2.86 2.47 3.02 ;
        RECT 2.26 2.44 2.42 2.6 ;
        RECT 2.26 2.52 2.42 2.94 ;
        RECT 2.26 2.86 2.42 3.02 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.13 2.86 0.39 3.02 ;
        RECT 0.18 2.94 0.34 3.78 ;
        RECT 3.72 2.86 3.98 3.02 ;
        RECT 3.77 2.94 3.93 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.13 0.76 0.39 0.92 ;
        RECT 0.18 0 0.34 0.84 ;
        RECT 3.72 0.76 3.98 0.92 ;
        RECT 3.77 0 3.93 0.84 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.56 1.6 1.82 1.76 ;
      RECT 1.61 1.6 1.77 1.76 ;
      RECT 1.61 1.6 2.11 1.76 ;
      RECT 1.95 1.18 2.11 1.34 ;
      RECT 1.95 1.18 2.165 1.34 ;
      RECT 1.95 1.26 2.11 1.68 ;
      RECT 1.95 1.6 2.11 1.76 ;
      RECT 2.005 1.18 2.165 1.34 ;
      RECT 2.005 1.18 2.42 1.34 ;
      RECT 2.26 1.18 2.42 1.34 ;
      RECT 2.26 1.18 2.76 1.34 ;
      RECT 2.6 1.18 2.76 1.34 ;
      RECT 2.6 1.18 3.15 1.34 ;
      RECT 2.99 1.18 3.15 1.34 ;
      RECT 2.99 1.26 3.15 1.68 ;
      RECT 2.99 1.6 3.15 1.76 ;
      RECT 2.99 1.68 3.15 2.1 ;
      RECT 2.99 2.02 3.15 2.18 ;
      RECT 2.99 2.02 3.54 2.18 ;
      RECT 3.38 2.02 3.54 2.18 ;
      RECT 3.38 2.02 3.93 2.18 ;
      RECT 3.77 1.18 3.93 1.34 ;
      RECT 3.77 1.18 4.32 1.34 ;
      RECT 3.77 1.26 3.93 1.68 ;
      RECT 3.77 1.6 3.93 1.76 ;
      RECT 3.77 1.68 3.93 2.1 ;
      RECT 3.77 2.02 3.93 2.18 ;
      RECT 4.16 1.18 4.32 1.34 ;
      RECT 4.16 1.18 4.71 1.34 ;
      RECT 4.5 0.76 4.76 0.92 ;
      RECT 4.5 2.86 4.76 3.02 ;
      RECT 4.55 0.76 4.71 0.92 ;
      RECT 4.55 0.84 4.71 1.26 ;
      RECT 4.55 1.18 4.71 1.34 ;
      RECT 4.55 1.26 4.71 1.68 ;
      RECT 4.55 1.6 4.71 1.76 ;
      RECT 4.55 1.68 4.71 2.1 ;
      RECT 4.55 2.02 4.71 2.18 ;
      RECT 4.55 2.1 4.71 2.52 ;
      RECT 4.55 2.44 4.71 2.6 ;
      RECT 4.55 2.52 4.71 2.94 ;
      RECT 4.55 2.86 4.71 3.02 ;
  END
END lm_einvn_1

END LIBRARY
