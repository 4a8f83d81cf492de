VERSION 5.8 ; 
MACRO cmim_2p4x2p4
    CLASS BLOCK  ;
    FOREIGN cmim_2p4x2p4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.6 BY 3.6 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.54 0.54 3.06 3.06 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 3.6 3.6 ; 
        END 
    END MINUS 
END cmim_2p4x2p4 
END LIBRARY 

