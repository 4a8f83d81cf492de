VERSION 5.8 ; 
MACRO rhigh_w1000u_l1000u_b0
    CLASS BLOCK  ;
    FOREIGN rhigh_w1000u_l1000u_b0 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1000.46 BY 1001.89 ;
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
                RECT 0.25 1001.43 1000.21 1001.69 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 1000.41 0.31 ; 
        END 
    END B 
END rhigh_w1000u_l1000u_b0 
END LIBRARY 

