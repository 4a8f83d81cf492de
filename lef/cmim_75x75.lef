VERSION 5.8 ; 
MACRO cmim_75x75
    CLASS BLOCK  ;
    FOREIGN cmim_75x75 0 0 ;
    ORIGIN 0 0 ;
    SIZE 76.2 BY 76.2 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.93 0.93 75.27 75.27 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 76.2 76.2 ; 
        END 
    END MINUS 
END cmim_75x75 
END LIBRARY 

