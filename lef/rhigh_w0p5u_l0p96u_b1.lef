VERSION 5.8 ; 
MACRO rhigh_w0p5u_l0p96u_b1
    CLASS BLOCK  ;
    FOREIGN rhigh_w0p5u_l0p96u_b1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1.64 BY 2.94 ;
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
                RECT 0.93 0.87 1.39 1.13 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 1.59 0.31 ; 
        END 
    END B 
END rhigh_w0p5u_l0p96u_b1 
END LIBRARY 

