# Level check case: cml_buf_1's LEF with no DIRECTION on pin A
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cml_buf_1 0 0 ;
  SIZE 14.4 BY 30.24 ;
  SYMMETRY X ;
  SITE CmlSite ;
  PIN A
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.11 18.38 2.95 18.58 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.11 18.8 2.95 19 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.15 18.38 14.29 18.58 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.15 18.8 14.29 19 ;
    END
  END Y_N
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal2 ;
        RECT 0 28.24 14.4 30.24 ;
      LAYER TopMetal1 ;
        RECT 0 28.24 14.4 30.24 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER TopMetal1 ;
        RECT 0 0 14.4 2 ;
    END
  END VEE
  PIN VB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0 3.7 14.4 4.7 ;
    END
  END VB
  OBS
    LAYER Metal1 ;
      RECT 10.95 0.43 12.68 0.73 ;
      RECT 10.25 0.43 10.95 1.35 ;
      RECT 11.72 2.655 12.68 2.955 ;
      RECT 0.75 2.39 1.25 2.99 ;
      RECT 0.85 1.35 1.15 2.39 ;
      RECT 0.65 0.65 1.35 1.35 ;
      RECT 8.45 4.35 8.75 5.98 ;
      RECT 8.75 5.74 11.775 5.98 ;
      RECT 8.35 4.05 8.85 4.35 ;
      RECT 3.25 6.215 3.95 7.77 ;
      RECT 10.45 6.215 11.15 7.77 ;
      RECT 8.65 6.85 8.95 8.25 ;
      RECT 8.95 8.01 11.725 8.25 ;
      RECT 8.42 14.09 10.65 14.39 ;
      RECT 2.675 8.01 5.05 8.25 ;
      RECT 4.95 14.45 5.45 14.75 ;
      RECT 5.05 5.98 5.35 14.45 ;
      RECT 2.625 5.74 5.35 5.98 ;
      RECT 3.25 13.815 3.95 15.37 ;
      RECT 1.85 13.34 4.575 13.58 ;
      RECT 1.85 13.58 2.15 18.33 ;
      RECT 1.75 18.33 2.25 18.63 ;
      RECT 12.15 18.75 12.65 19.05 ;
      RECT 12.25 15.61 12.55 18.75 ;
      RECT 2.675 15.61 12.25 15.85 ;
      RECT 8.42 15.55 9.38 15.61 ;
      RECT 8.42 21.77 9.38 21.83 ;
      RECT 3.375 21.53 12.95 21.77 ;
      RECT 12.95 18.63 13.25 21.77 ;
      RECT 12.85 18.33 13.35 18.63 ;
      RECT 8.42 22.99 10.65 23.29 ;
      RECT 3.95 22.01 4.65 23.565 ;
      RECT 2.55 19.05 2.85 23.8 ;
      RECT 2.45 18.75 2.95 19.05 ;
      RECT 2.55 23.8 5.275 24.04 ;
      RECT 10.05 28.89 10.75 29.59 ;
    LAYER Metal2 ;
      RECT 0.65 0.65 1.35 1.35 ;
      RECT 10.25 0.65 10.95 1.35 ;
      RECT 8.45 3.95 8.75 4.45 ;
      RECT 2.675 6.215 4.525 7.77 ;
      RECT 4.525 6.75 8.95 7.25 ;
      RECT 9.875 6.215 11.725 6.25 ;
      RECT 9.875 6.25 12.35 6.55 ;
      RECT 12.05 2.655 12.35 6.25 ;
      RECT 9.875 6.55 11.725 7.77 ;
      RECT 1.85 18.23 2.15 18.73 ;
      RECT 12.95 18.23 13.25 18.73 ;
      RECT 2.55 18.65 2.85 19.15 ;
      RECT 12.25 18.65 12.55 19.15 ;
      RECT 3.9 15.37 4.5 18.89 ;
      RECT 2.675 13.815 4.525 15.37 ;
      RECT 4.525 14.45 5.45 14.75 ;
      RECT 5.225 22.63 6.15 22.93 ;
      RECT 3.375 22.01 5.225 23.565 ;
      RECT 4.6 18.89 5.2 22.01 ;
      RECT 4.5 18.49 5.2 18.89 ;
      RECT 10.05 28.89 10.75 29.59 ;
      RECT 10.25 13.99 10.55 28.89 ;
    LAYER Metal3 ;
      RECT 0.65 0.65 1.35 1.35 ;
      RECT 10.25 0.65 10.95 1.35 ;
      RECT 8.35 4.05 8.85 4.35 ;
      RECT 10.05 28.89 10.75 29.59 ;
    LAYER Metal4 ;
      RECT 0.65 0.65 1.35 1.35 ;
      RECT 10.25 0.65 10.95 1.35 ;
      RECT 8.45 3.95 8.75 4.45 ;
      RECT 10.05 28.89 10.75 29.59 ;
    LAYER Metal5 ;
      RECT 0.65 0.65 1.35 1.35 ;
      RECT 10.25 0.65 10.95 1.35 ;
      RECT 10.05 28.89 10.75 29.59 ;
  END
END cml_buf_1

END LIBRARY
