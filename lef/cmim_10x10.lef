VERSION 5.8 ; 
MACRO cmim_10x10
    CLASS BLOCK  ;
    FOREIGN cmim_10x10 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.2 BY 11.2 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.56 0.56 10.64 10.64 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 11.2 11.2 ; 
        END 
    END MINUS 
END cmim_10x10 
END LIBRARY 

