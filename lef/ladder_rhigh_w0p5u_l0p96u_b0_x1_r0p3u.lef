VERSION 5.8 ; 
MACRO ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u
    CLASS BLOCK  ;
    FOREIGN ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.88 BY 3.52 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.21 0.87 2.67 1.13 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.21 2.39 2.67 2.65 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 4.85 0.33 ; 
                RECT 0.03 3.19 4.85 3.49 ; 
                RECT 0.03 0.33 0.33 3.19 ; 
                RECT 4.55 0.33 4.85 3.19 ; 
                RECT 0.89 0.87 1.35 1.13 ; 
                RECT 0.89 0.03 1.35 0.87 ; 
                RECT 3.53 0.87 3.99 1.13 ; 
                RECT 3.53 0.03 3.99 0.87 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 0.89 2.39 1.35 2.65 ; 
            RECT 3.53 2.39 3.99 2.65 ; 
    END 
END ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u 
END LIBRARY 

