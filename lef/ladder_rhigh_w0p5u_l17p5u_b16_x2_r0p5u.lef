VERSION 5.8 ; 
MACRO ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u
    CLASS BLOCK  ;
    FOREIGN ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 50.12 BY 22.1 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.29 1.21 13.75 1.47 ; 
        END 
    END PLUS 
    PIN T1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 24.17 20.63 24.63 20.89 ; 
                RECT 25.49 1.21 25.95 1.47 ; 
                RECT 25.49 0.75 25.95 1.21 ; 
                RECT 24.17 20.89 24.63 21.35 ; 
                RECT 24.17 21.09 25.19 21.35 ; 
                RECT 24.93 0.75 25.19 21.35 ; 
                RECT 24.93 0.75 25.95 1.01 ; 
        END 
    END T1 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 36.37 20.63 36.83 20.89 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 50.09 0.53 ; 
                RECT 0.03 21.57 50.09 22.07 ; 
                RECT 0.03 0.53 0.53 21.57 ; 
                RECT 49.59 0.53 50.09 21.57 ; 
                RECT 1.09 1.21 1.55 1.47 ; 
                RECT 1.09 0.03 1.55 1.21 ; 
                RECT 37.69 1.21 38.15 1.47 ; 
                RECT 37.69 0.03 38.15 1.21 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 11.97 20.63 12.43 20.89 ; 
            RECT 48.57 20.63 49.03 20.89 ; 
    END 
END ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u 
END LIBRARY 

