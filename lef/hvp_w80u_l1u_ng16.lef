VERSION 5.8 ; 
MACRO hvp_w80u_l1u_ng16
    CLASS BLOCK  ;
    FOREIGN hvp_w80u_l1u_ng16 0 0 ;
    ORIGIN 0 0 ;
    SIZE 23.62 BY 7.54 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.07 1.6 2.23 6.6 ; 
                RECT 2.07 6.6 2.23 7.54 ; 
                RECT 4.83 1.6 4.99 6.6 ; 
                RECT 4.83 6.6 4.99 7.54 ; 
                RECT 7.59 1.6 7.75 6.6 ; 
                RECT 7.59 6.6 7.75 7.54 ; 
                RECT 10.35 1.6 10.51 6.6 ; 
                RECT 10.35 6.6 10.51 7.54 ; 
                RECT 13.11 1.6 13.27 6.6 ; 
                RECT 13.11 6.6 13.27 7.54 ; 
                RECT 15.87 1.6 16.03 6.6 ; 
                RECT 15.87 6.6 16.03 7.54 ; 
                RECT 18.63 1.6 18.79 6.6 ; 
                RECT 18.63 6.6 18.79 7.54 ; 
                RECT 21.39 1.6 21.55 6.6 ; 
                RECT 21.39 6.6 21.55 7.54 ; 
                RECT 2.07 7.28 21.55 7.54 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.02 6.77 0.34 7.09 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.69 1.6 0.85 6.6 ; 
                RECT 0.69 0.9 0.85 1.6 ; 
                RECT 3.45 1.6 3.61 6.6 ; 
                RECT 3.45 0.9 3.61 1.6 ; 
                RECT 6.21 1.6 6.37 6.6 ; 
                RECT 6.21 0.9 6.37 1.6 ; 
                RECT 8.97 1.6 9.13 6.6 ; 
                RECT 8.97 0.9 9.13 1.6 ; 
                RECT 11.73 1.6 11.89 6.6 ; 
                RECT 11.73 0.9 11.89 1.6 ; 
                RECT 14.49 1.6 14.65 6.6 ; 
                RECT 14.49 0.9 14.65 1.6 ; 
                RECT 17.25 1.6 17.41 6.6 ; 
                RECT 17.25 0.9 17.41 1.6 ; 
                RECT 20.01 1.6 20.17 6.6 ; 
                RECT 20.01 0.9 20.17 1.6 ; 
                RECT 22.77 1.6 22.93 6.6 ; 
                RECT 22.77 0.9 22.93 1.6 ; 
                RECT 0.69 0.9 22.93 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.64 0.32 22.98 0.58 ; 
        END 
    END B 
END hvp_w80u_l1u_ng16 
END LIBRARY 

