VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO main_stage
    CLASS BLOCK  ;
    FOREIGN main_stage 0 0 ;
    ORIGIN 0 0 ;
    SIZE 28.91 BY 22.04 ;
    PIN X 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 0 3.6 0.7 ; 
            LAYER Metal3 ;
                RECT 2.9 0 3.6 4.975 ; 
        END 
    END X 
    PIN Y 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 18.52 26.53 19.22 ; 
            LAYER Metal3 ;
                RECT 25.83 15.14 26.53 19.22 ; 
        END 
    END Y 
    PIN VB1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 0.94 17.25 1.64 ; 
            LAYER Metal3 ;
                RECT 16.55 0.94 17.25 4.975 ; 
        END 
    END VB1 
    PIN VG1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 19.46 25.29 20.16 ; 
            LAYER Metal3 ;
                RECT 24.59 16.79 25.29 20.16 ; 
        END 
    END VG1 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal2 ;
                RECT 0 1.88 24.68 2.58 ; 
            LAYER Metal3 ;
                RECT 3.84 1.88 4.54 6.625 ; 
                RECT 4.78 1.88 5.48 3.735 ; 
                RECT 17.49 1.88 18.19 3.735 ; 
                RECT 23.98 1.88 24.68 3.7 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 2 3.18 14.65 10.69 ; 
            RECT 15.65 3.18 22.75 10.69 ; 
            RECT 23.75 3.18 28.91 17.92 ; 
        LAYER Metal2 ;
            RECT 2 3.18 14.65 10.69 ; 
            RECT 15.65 3.18 22.75 10.69 ; 
            RECT 23.75 3.18 28.91 17.92 ; 
            RECT 2.9 20.4 18.19 21.1 ; 
            RECT 16.55 21.34 27.77 22.04 ; 
        LAYER Metal3 ;
            RECT 2.9 8.53 3.6 21.1 ; 
            RECT 16.55 8.52 17.25 22.04 ; 
            RECT 17.49 6.78 18.19 21.1 ; 
            RECT 27.07 15.14 27.77 22.04 ; 
    END 
END main_stage 
END LIBRARY 

