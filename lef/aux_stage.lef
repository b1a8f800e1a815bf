VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO aux_stage
    CLASS BLOCK  ;
    FOREIGN aux_stage 0 0 ;
    ORIGIN 0 0 ;
    SIZE 95.08 BY 47.34 ;
    PIN X 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 24.63 75.77 25.33 ; 
            LAYER Metal3 ;
                RECT 9.37 18.735 10.07 25.33 ; 
                RECT 75.07 18.735 75.77 25.33 ; 
                RECT 33.2 24.63 33.9 41.625 ; 
                RECT 55.1 24.63 55.8 41.625 ; 
        END 
    END X 
    PIN Z 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 25.57 75.82 28.57 ; 
            LAYER Metal3 ;
                RECT 30.28 21.87 31.03 28.57 ; 
                RECT 52.18 21.87 52.93 28.57 ; 
                RECT 9.37 25.57 10.12 45.08 ; 
                RECT 75.07 25.57 75.82 45.08 ; 
        END 
    END Z 
    PIN VB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 28.81 76.76 29.51 ; 
            LAYER Metal3 ;
                RECT 31.27 18.735 31.97 29.51 ; 
                RECT 53.17 18.735 53.87 29.51 ; 
                RECT 10.36 28.81 11.06 41.625 ; 
                RECT 76.06 28.81 76.76 41.625 ; 
        END 
    END VB2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 9.68 75.77 12.68 ; 
                RECT 0 29.75 78.69 32.75 ; 
            LAYER Metal3 ;
                RECT 0 9.68 3 32.75 ; 
                RECT 44.54 7.13 47.54 12.68 ; 
                RECT 47.78 0.94 48.48 12.68 ; 
                RECT 9.37 9.68 10.07 17.075 ; 
                RECT 29.78 9.68 30.48 17.075 ; 
                RECT 51.68 9.68 52.38 17.075 ; 
                RECT 75.07 9.68 75.77 17.075 ; 
                RECT 12.29 29.75 12.99 40.385 ; 
                RECT 34.14 29.75 34.84 40.385 ; 
                RECT 56.04 29.75 56.74 40.385 ; 
                RECT 77.99 29.75 78.69 40.385 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 40.14 0 62.42 9.08 ; 
            RECT 7.48 16.52 29.38 24.03 ; 
            RECT 29.38 16.52 51.28 24.03 ; 
            RECT 51.28 16.52 73.18 24.03 ; 
            RECT 73.18 16.52 95.08 24.03 ; 
            RECT 7.48 39.83 29.38 47.34 ; 
            RECT 29.38 39.83 51.28 47.34 ; 
            RECT 51.28 39.83 73.18 47.34 ; 
            RECT 73.18 39.83 95.08 47.34 ; 
        LAYER Metal2 ;
            RECT 40.14 0 62.42 9.08 ; 
            RECT 7.48 16.52 29.38 24.03 ; 
            RECT 29.38 16.52 51.28 24.03 ; 
            RECT 51.28 16.52 73.18 24.03 ; 
            RECT 73.18 16.52 95.08 24.03 ; 
            RECT 7.48 39.83 29.38 47.34 ; 
            RECT 29.38 39.83 51.28 47.34 ; 
            RECT 51.28 39.83 73.18 47.34 ; 
            RECT 73.18 39.83 95.08 47.34 ; 
            RECT 8.38 32.99 77.75 35.99 ; 
            RECT 3.24 12.92 74.83 15.92 ; 
            RECT 3.24 36.23 53.92 39.23 ; 
        LAYER Metal3 ;
            RECT 3.24 12.92 6.24 39.23 ; 
            RECT 41.3 3.37 44.3 15.92 ; 
            RECT 8.38 21.87 9.13 35.99 ; 
            RECT 8.38 12.92 9.13 19.965 ; 
            RECT 32.21 20.12 32.96 35.99 ; 
            RECT 54.11 20.12 54.86 35.99 ; 
            RECT 74.08 21.87 74.83 35.99 ; 
            RECT 74.08 12.92 74.83 19.965 ; 
            RECT 11.3 32.99 12.05 43.275 ; 
            RECT 30.28 32.99 31.03 45.08 ; 
            RECT 31.27 36.23 32.02 43.275 ; 
            RECT 52.18 32.99 52.93 45.08 ; 
            RECT 53.17 36.23 53.92 43.275 ; 
            RECT 77 32.99 77.75 43.275 ; 
    END 
END aux_stage 
END LIBRARY 

