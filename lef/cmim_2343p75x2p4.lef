VERSION 5.8 ; 
MACRO cmim_2343p75x2p4
    CLASS BLOCK  ;
    FOREIGN cmim_2343p75x2p4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2344.95 BY 3.6 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.675 0.54 2344.275 3.06 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 2344.95 3.6 ; 
        END 
    END MINUS 
END cmim_2343p75x2p4 
END LIBRARY 

