VERSION 5.8 ; 
MACRO cmim_2p4x2343p75
    CLASS BLOCK  ;
    FOREIGN cmim_2p4x2343p75 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.6 BY 2344.95 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.54 0.675 3.06 2344.275 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 3.6 2344.95 ; 
        END 
    END MINUS 
END cmim_2p4x2343p75 
END LIBRARY 

