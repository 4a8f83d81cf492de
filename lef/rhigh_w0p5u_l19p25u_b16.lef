VERSION 5.8 ; 
MACRO rhigh_w0p5u_l19p25u_b16
    CLASS BLOCK  ;
    FOREIGN rhigh_w0p5u_l19p25u_b16 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.84 BY 22.5 ;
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
                RECT 11.13 22.04 11.59 22.3 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 11.79 0.31 ; 
        END 
    END B 
END rhigh_w0p5u_l19p25u_b16 
END LIBRARY 

