VERSION 5.8 ; 
MACRO rhigh_w9p72u_l1000u_b100
    CLASS BLOCK  ;
    FOREIGN rhigh_w9p72u_l1000u_b100 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1000.18 BY 1021.89 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.25 0.87 9.93 1.13 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 990.25 1021.43 999.93 1021.69 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 1000.13 0.31 ; 
        END 
    END B 
END rhigh_w9p72u_l1000u_b100 
END LIBRARY 

