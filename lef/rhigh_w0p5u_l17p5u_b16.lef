VERSION 5.8 ; 
MACRO rhigh_w0p5u_l17p5u_b16
    CLASS BLOCK  ;
    FOREIGN rhigh_w0p5u_l17p5u_b16 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.84 BY 20.75 ;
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
                RECT 11.13 20.29 11.59 20.55 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.05 0.05 11.79 0.31 ; 
        END 
    END B 
END rhigh_w0p5u_l17p5u_b16 
END LIBRARY 

