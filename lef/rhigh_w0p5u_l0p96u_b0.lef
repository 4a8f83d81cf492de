VERSION 5.8 ; 
MACRO rhigh_w0p5u_l0p96u_b0
    CLASS BLOCK  ;
    FOREIGN rhigh_w0p5u_l0p96u_b0 0 0 ;
    ORIGIN 0 0 ;
    SIZE 0.96 BY 2.85 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 0.87 0.71 1.13 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 2.39 0.71 2.65 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 0.91 0.31 ; 
        END 
    END B 
END rhigh_w0p5u_l0p96u_b0 
END LIBRARY 

