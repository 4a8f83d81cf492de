VERSION 5.8 ; 
MACRO rhigh_w10u_l6p81u_b2
    CLASS BLOCK  ;
    FOREIGN rhigh_w10u_l6p81u_b2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 30.82 BY 22.31 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 0.87 10.21 1.13 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 20.61 21.85 30.57 22.11 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 30.77 0.31 ; 
        END 
    END B 
END rhigh_w10u_l6p81u_b2 
END LIBRARY 

