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
    SIZE 177.2 BY 32.75 ;
    PIN X 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 9.68 156.9 10.38 ; 
            LAYER Metal3 ;
                RECT 2.9 9.68 3.6 20.195 ; 
                RECT 68.6 9.68 69.3 20.195 ; 
                RECT 90.5 9.68 91.2 20.195 ; 
                RECT 156.2 9.68 156.9 20.195 ; 
        END 
    END X 
    PIN Z 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 26.51 135.05 29.51 ; 
            LAYER Metal3 ;
                RECT 24.8 23.75 25.55 29.51 ; 
                RECT 46.7 23.75 47.45 29.51 ; 
                RECT 112.4 23.75 113.15 29.51 ; 
                RECT 134.3 23.75 135.05 29.51 ; 
        END 
    END Z 
    PIN VB2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 10.62 135 11.32 ; 
            LAYER Metal3 ;
                RECT 24.8 10.62 25.5 20.195 ; 
                RECT 46.7 10.62 47.4 20.195 ; 
                RECT 112.4 10.62 113.1 20.195 ; 
                RECT 134.3 10.62 135 20.195 ; 
        END 
    END VB2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 11.56 158.83 14.56 ; 
            LAYER Metal3 ;
                RECT 82.86 7.13 85.86 14.56 ; 
                RECT 86.1 0.94 86.8 14.56 ; 
                RECT 4.83 11.56 5.53 18.955 ; 
                RECT 25.74 11.56 26.44 18.955 ; 
                RECT 47.64 11.56 48.34 18.955 ; 
                RECT 70.53 11.56 71.23 18.955 ; 
                RECT 92.43 11.56 93.13 18.955 ; 
                RECT 113.34 11.56 114.04 18.955 ; 
                RECT 135.24 11.56 135.94 18.955 ; 
                RECT 158.13 11.56 158.83 18.955 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 78.46 0 100.74 9.08 ; 
            RECT 2 18.4 23.9 25.91 ; 
            RECT 23.9 18.4 45.8 25.91 ; 
            RECT 45.8 18.4 67.7 25.91 ; 
            RECT 67.7 18.4 89.6 25.91 ; 
            RECT 89.6 18.4 111.5 25.91 ; 
            RECT 111.5 18.4 133.4 25.91 ; 
            RECT 133.4 18.4 155.3 25.91 ; 
            RECT 155.3 18.4 177.2 25.91 ; 
        LAYER Metal2 ;
            RECT 78.46 0 100.74 9.08 ; 
            RECT 2 18.4 23.9 25.91 ; 
            RECT 23.9 18.4 45.8 25.91 ; 
            RECT 45.8 18.4 67.7 25.91 ; 
            RECT 67.7 18.4 89.6 25.91 ; 
            RECT 89.6 18.4 111.5 25.91 ; 
            RECT 111.5 18.4 133.4 25.91 ; 
            RECT 133.4 18.4 155.3 25.91 ; 
            RECT 155.3 18.4 177.2 25.91 ; 
            RECT 2.9 29.75 156.95 32.75 ; 
            RECT 3.84 14.8 157.89 17.8 ; 
        LAYER Metal3 ;
            RECT 79.62 3.37 82.62 17.8 ; 
            RECT 2.9 23.75 3.65 32.75 ; 
            RECT 3.84 14.8 4.59 21.845 ; 
            RECT 25.79 22 26.54 32.75 ; 
            RECT 47.69 22 48.44 32.75 ; 
            RECT 68.6 23.75 69.35 32.75 ; 
            RECT 69.54 14.8 70.29 21.845 ; 
            RECT 90.5 23.75 91.25 32.75 ; 
            RECT 91.44 14.8 92.19 21.845 ; 
            RECT 113.39 22 114.14 32.75 ; 
            RECT 135.29 22 136.04 32.75 ; 
            RECT 156.2 23.75 156.95 32.75 ; 
            RECT 157.14 14.8 157.89 21.845 ; 
    END 
END aux_stage 
END LIBRARY 

