# lm_mux2_1: written by leakmux.layout.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lm_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_mux2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.395 1.6 3.655 1.76 ;
        RECT 3.445 1.6 3.605 1.76 ;
        RECT 3.445 1.68 3.605 2.1 ;
        RECT 3.445 1.995 4.465 2.205 ;
        RECT 3.445 2.02 3.605 2.18 ;
        RECT 3.445 2.02 3.995 2.18 ;
        RECT 3.835 2.02 3.995 2.18 ;
        RECT 3.835 2.02 4.25 2.18 ;
        RECT 4.09 2.02 4.25 2.18 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.995 1.585 2.205 ;
        RECT 0.57 2.02 0.73 2.18 ;
        RECT 0.57 2.02 0.985 2.18 ;
        RECT 0.825 2.02 0.985 2.18 ;
        RECT 0.825 2.02 1.24 2.18 ;
        RECT 1.03 1.6 1.29 1.76 ;
        RECT 1.08 1.6 1.24 1.76 ;
        RECT 1.08 1.68 1.24 2.1 ;
        RECT 1.08 2.02 1.24 2.18 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.18 0.68 1.34 ;
        RECT 0.52 1.18 1.72 1.34 ;
        RECT 0.52 1.6 0.78 1.76 ;
        RECT 0.57 1.155 1.585 1.365 ;
        RECT 0.57 1.18 0.73 1.34 ;
        RECT 0.57 1.18 0.985 1.34 ;
        RECT 0.57 1.26 0.73 1.68 ;
        RECT 0.57 1.6 0.73 1.76 ;
        RECT 0.825 1.18 0.985 1.34 ;
        RECT 0.825 1.18 1.24 1.34 ;
        RECT 1.08 1.18 0.68 1.34 ;
        RECT 1.08 1.18 1.24 1.34 ;
        RECT 1.51 1.6 1.77 1.76 ;
        RECT 1.56 1.18 1.72 1.34 ;
        RECT 1.56 1.18 1.975 1.34 ;
        RECT 1.56 1.26 1.72 1.68 ;
        RECT 1.56 1.6 1.72 1.76 ;
        RECT 1.815 1.18 1.975 1.34 ;
        RECT 1.815 1.18 2.23 1.34 ;
        RECT 2.07 1.18 2.23 1.34 ;
        RECT 2.07 1.18 2.57 1.34 ;
        RECT 2.41 1.18 2.57 1.34 ;
        RECT 2.41 1.18 2.825 1.34 ;
        RECT 2.615 1.6 2.875 1.76 ;
        RECT 2.665 1.18 2.825 1.34 ;
        RECT 2.665 1.26 2.825 1.68 ;
        RECT 2.665 1.6 2.825 1.76 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 2.415 4.465 2.625 ;
        RECT 3.835 2.44 3.995 2.6 ;
        RECT 3.835 2.44 4.25 2.6 ;
        RECT 4.09 2.44 4.25 2.6 ;
        RECT 4.09 2.44 4.88 2.6 ;
        RECT 4.67 0.76 4.93 0.92 ;
        RECT 4.67 2.86 4.93 3.02 ;
        RECT 4.72 0.76 4.88 0.92 ;
        RECT 4.72 0.84 4.88 1.26 ;
        RECT 4.72 1.18 4.88 1.34 ;
        RECT 4.72 1.26 4.88 1.68 ;
        RECT 4.72 1.6 4.88 1.76 ;
        RECT 4.72 1.68 4.88 2.1 ;
        RECT 4.72 2.02 4.88 2.18 ;
        RECT 4.72 2.1 4.88 2.52 ;
        RECT 4.72 2.44 4.88 2.6 ;
        RECT 4.72 2.52 4.88 2.94 ;
        RECT 4.72 2.86 4.88 3.02 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.775 2.86 1.035 3.02 ;
        RECT 0.825 2.94 0.985 3.78 ;
        RECT 3.785 2.86 4.045 3.02 ;
        RECT 3.835 2.94 3.995 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.775 0.76 1.035 0.92 ;
        RECT 0.825 0 0.985 0.84 ;
        RECT 3.785 0.76 4.045 0.92 ;
        RECT 3.835 0 3.995 0.84 ;
    END
  END VSS
  OBS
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
      RECT 0.18 2.44 0.34 2.6 ;
      RECT 0.18 2.44 0.73 2.6 ;
      RECT 0.18 2.52 0.34 2.94 ;
      RECT 0.18 2.86 0.34 3.02 ;
      RECT 0.52 2.44 0.68 2.6 ;
      RECT 0.52 2.44 1.72 2.6 ;
      RECT 0.57 2.44 0.73 2.6 ;
      RECT 0.57 2.44 0.985 2.6 ;
      RECT 0.825 2.44 0.985 2.6 ;
      RECT 0.825 2.44 1.24 2.6 ;
      RECT 1.08 2.44 0.68 2.6 ;
      RECT 1.08 2.44 1.24 2.6 ;
      RECT 1.56 2.44 1.72 2.6 ;
      RECT 1.56 2.44 1.975 2.6 ;
      RECT 1.765 0.76 2.025 0.92 ;
      RECT 1.815 0.76 1.975 0.92 ;
      RECT 1.815 0.76 2.23 0.92 ;
      RECT 1.815 2.44 1.975 2.6 ;
      RECT 1.815 2.44 2.23 2.6 ;
      RECT 2.02 1.6 2.28 1.76 ;
      RECT 2.07 0.76 2.23 0.92 ;
      RECT 2.07 0.76 2.57 0.92 ;
      RECT 2.07 1.6 2.23 1.76 ;
      RECT 2.07 1.68 2.23 2.1 ;
      RECT 2.07 2.02 2.23 2.18 ;
      RECT 2.07 2.1 2.23 2.52 ;
      RECT 2.07 2.44 2.23 2.6 ;
      RECT 2.36 2.86 2.62 3.02 ;
      RECT 2.41 0.76 2.57 0.92 ;
      RECT 2.41 0.76 2.825 0.92 ;
      RECT 2.41 2.44 2.57 2.6 ;
      RECT 2.41 2.44 2.825 2.6 ;
      RECT 2.41 2.52 2.57 2.94 ;
      RECT 2.41 2.86 2.57 3.02 ;
      RECT 2.665 0.76 2.825 0.92 ;
      RECT 2.665 0.76 3.215 0.92 ;
      RECT 2.665 2.44 2.825 2.6 ;
      RECT 2.665 2.44 3.215 2.6 ;
      RECT 3.055 0.76 3.215 0.92 ;
      RECT 3.055 0.76 3.605 0.92 ;
      RECT 3.055 0.84 3.215 1.26 ;
      RECT 3.055 1.18 3.215 1.34 ;
      RECT 3.055 1.26 3.215 1.68 ;
      RECT 3.055 1.6 3.215 1.76 ;
      RECT 3.055 1.68 3.215 2.1 ;
      RECT 3.055 2.02 3.215 2.18 ;
      RECT 3.055 2.1 3.215 2.52 ;
      RECT 3.055 2.44 3.215 2.6 ;
      RECT 3.445 0.76 3.605 0.92 ;
      RECT 3.445 0.84 3.605 1.26 ;
      RECT 3.445 1.18 3.605 1.34 ;
      RECT 3.445 1.18 3.995 1.34 ;
      RECT 3.835 1.18 3.995 1.34 ;
      RECT 3.835 1.18 4.25 1.34 ;
      RECT 4.04 1.6 4.3 1.76 ;
      RECT 4.09 1.18 4.25 1.34 ;
      RECT 4.09 1.26 4.25 1.68 ;
      RECT 4.09 1.6 4.25 1.76 ;
  END
END lm_mux2_1

END LIBRARY
