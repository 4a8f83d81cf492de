VERSION 5.8 ; 
MACRO rhigh_w10u_l5p11u_b3
    CLASS BLOCK  ;
    FOREIGN rhigh_w10u_l5p11u_b3 0 0 ;
    ORIGIN 0 0 ;
    SIZE 41 BY 21.705 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 0.89 10.21 1.15 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 30.79 0.87 40.75 1.13 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 40.95 0.31 ; 
        END 
    END B 
END rhigh_w10u_l5p11u_b3 
END LIBRARY 

