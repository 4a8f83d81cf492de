VERSION 5.8 ; 
MACRO cmim_5x5 ; 
    CLASS BLOCK  ;
    FOREIGN cmim_5x5 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.2 BY 6.2 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.58 0.58 5.62 5.62 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 6.2 6.2 ; 
        END 
    END MINUS 
END cmim_5x5 
END LIBRARY 

