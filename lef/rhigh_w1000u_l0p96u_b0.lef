VERSION 5.8 ; 
MACRO rhigh_w1000u_l0p96u_b0
    CLASS BLOCK  ;
    FOREIGN rhigh_w1000u_l0p96u_b0 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1000.46 BY 2.85 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 0.87 1000.21 1.13 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 2.39 1000.21 2.65 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 1000.41 0.31 ; 
        END 
    END B 
END rhigh_w1000u_l0p96u_b0 
END LIBRARY 

