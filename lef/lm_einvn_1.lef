# lm_einvn_1: written by leakmux.layout.lef from the generated layout
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO lm_einvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lm_einvn_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.6 0.78 1.76 ;
        RECT 0.57 1.6 0.73 1.76 ;
        RECT 0.57 1.6 1.07 1.76 ;
        RECT 0.91 1.18 1.07 1.34 ;
        RECT 0.91 1.18 1.125 1.34 ;
        RECT 0.91 1.26 1.07 1.68 ;
        RECT 0.91 1.6 1.07 1.76 ;
        RECT 0.965 1.18 1.125 1.34 ;
        RECT 0.965 1.18 1.38 1.34 ;
        RECT 1.22 1.18 1.38 1.34 ;
        RECT 1.22 1.18 1.72 1.34 ;
        RECT 1.56 1.18 1.72 1.34 ;
        RECT 1.56 1.18 2.115 1.34 ;
        RECT 1.775 0.735 2.545 0.945 ;
        RECT 1.9 0.76 2.06 0.92 ;
        RECT 1.9 0.76 3.105 0.92 ;
        RECT 1.955 0.76 2.115 0.92 ;
        RECT 1.955 0.76 2.37 0.92 ;
        RECT 1.955 0.84 2.115 1.26 ;
        RECT 1.955 1.18 2.115 1.34 ;
        RECT 2.21 0.76 2.37 0.92 ;
        RECT 2.21 0.76 2.625 0.92 ;
        RECT 2.465 0.76 2.06 0.92 ;
        RECT 2.465 0.76 2.625 0.92 ;
        RECT 2.895 1.6 3.155 1.76 ;
        RECT 2.945 0.76 3.105 0.92 ;
        RECT 2.945 0.84 3.105 1.26 ;
        RECT 2.945 1.18 3.105 1.34 ;
        RECT 2.945 1.26 3.105 1.68 ;
        RECT 2.945 1.6 3.105 1.76 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 2.02 2.06 2.18 ;
        RECT 1.9 2.02 3.105 2.18 ;
        RECT 2.255 1.995 3.025 2.205 ;
        RECT 2.415 1.6 2.675 1.76 ;
        RECT 2.465 1.6 2.625 1.76 ;
        RECT 2.465 1.68 2.625 2.1 ;
        RECT 2.465 2.02 2.06 2.18 ;
        RECT 2.465 2.02 2.625 2.18 ;
        RECT 2.945 2.02 3.105 2.18 ;
        RECT 2.945 2.02 3.495 2.18 ;
        RECT 3.335 2.02 3.495 2.18 ;
        RECT 3.335 2.02 3.75 2.18 ;
        RECT 3.54 1.6 3.8 1.76 ;
        RECT 3.59 1.6 3.75 1.76 ;
        RECT 3.59 1.68 3.75 2.1 ;
        RECT 3.59 2.02 3.75 2.18 ;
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
        RECT 0.18 2.02 0.73 2.18 ;
        RECT 0.57 0.76 0.73 0.92 ;
        RECT 0.57 0.76 1.07 0.92 ;
        RECT 0.57 0.84 0.73 1.26 ;
        RECT 0.57 1.18 0.73 1.34 ;
        RECT 0.57 2.02 0.73 2.18 ;
        RECT 0.57 2.1 0.73 2.52 ;
        RECT 0.57 2.44 0.73 2.6 ;
        RECT 0.57 2.44 1.07 2.6 ;
        RECT 0.815 2.835 1.585 3.045 ;
        RECT 0.91 0.76 1.07 0.92 ;
        RECT 0.91 0.76 1.125 0.92 ;
        RECT 0.91 2.44 1.07 2.6 ;
        RECT 0.91 2.44 1.125 2.6 ;
        RECT 0.965 0.76 1.125 0.92 ;
        RECT 0.965 0.76 1.38 0.92 ;
        RECT 0.965 2.44 1.125 2.6 ;
        RECT 0.965 2.44 1.38 2.6 ;
        RECT 1.17 0.76 1.43 0.92 ;
        RECT 1.22 0.76 1.38 0.92 ;
        RECT 1.22 2.44 1.38 2.6 ;
        RECT 1.22 2.52 1.38 2.94 ;
        RECT 1.22 2.86 1.38 3.02 ;
        RECT 1.22 2.86 1.72 3.02 ;
        RECT 1.56 2.86 1.72 3.02 ;
        RECT 1.56 2.86 2.115 3.02 ;
        RECT 1.955 2.86 2.115 3.02 ;
        RECT 1.955 2.86 2.37 3.02 ;
        RECT 2.16 2.86 2.42 3.02 ;
        RECT 2.21 2.86 2.37 3.02 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.13 2.86 0.39 3.02 ;
        RECT 0.18 2.94 0.34 3.78 ;
        RECT 3.285 2.86 3.545 3.02 ;
        RECT 3.335 2.94 3.495 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.13 0.76 0.39 0.92 ;
        RECT 0.18 0 0.34 0.84 ;
        RECT 3.285 0.76 3.545 0.92 ;
        RECT 3.335 0 3.495 0.84 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.51 1.6 1.77 1.76 ;
      RECT 1.56 1.6 1.72 1.76 ;
      RECT 1.56 1.68 1.72 2.1 ;
      RECT 1.56 2.02 1.72 2.18 ;
      RECT 1.56 2.1 1.72 2.52 ;
      RECT 1.56 2.44 1.72 2.6 ;
      RECT 1.56 2.44 2.115 2.6 ;
      RECT 1.9 2.44 2.06 2.6 ;
      RECT 1.9 2.44 3.105 2.6 ;
      RECT 1.955 2.44 2.115 2.6 ;
      RECT 1.955 2.44 2.37 2.6 ;
      RECT 2.21 2.44 2.37 2.6 ;
      RECT 2.21 2.44 2.625 2.6 ;
      RECT 2.465 2.44 2.06 2.6 ;
      RECT 2.465 2.44 2.625 2.6 ;
      RECT 2.945 2.44 3.105 2.6 ;
      RECT 2.945 2.44 3.495 2.6 ;
      RECT 3.335 2.44 3.495 2.6 ;
      RECT 3.335 2.44 3.75 2.6 ;
      RECT 3.59 2.44 3.75 2.6 ;
      RECT 3.59 2.44 4.14 2.6 ;
      RECT 3.93 0.76 4.19 0.92 ;
      RECT 3.93 2.86 4.19 3.02 ;
      RECT 3.98 0.76 4.14 0.92 ;
      RECT 3.98 0.84 4.14 1.26 ;
      RECT 3.98 1.18 4.14 1.34 ;
      RECT 3.98 1.26 4.14 1.68 ;
      RECT 3.98 1.6 4.14 1.76 ;
      RECT 3.98 1.68 4.14 2.1 ;
      RECT 3.98 2.02 4.14 2.18 ;
      RECT 3.98 2.1 4.14 2.52 ;
      RECT 3.98 2.44 4.14 2.6 ;
      RECT 3.98 2.52 4.14 2.94 ;
      RECT 3.98 2.86 4.14 3.02 ;
  END
END lm_einvn_1

END LIBRARY
