VERSION 5.8 ; 
MACRO hvn_w2u_l1u_ng2
    CLASS BLOCK  ;
    FOREIGN hvn_w2u_l1u_ng2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.93 BY 3.27 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.05 1.33 2.21 2.33 ; 
                RECT 2.05 2.33 2.21 3.27 ; 
                RECT 2.05 3.01 2.21 3.27 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 2.5 0.32 2.82 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.67 1.33 0.83 2.33 ; 
                RECT 0.67 0.63 0.83 1.33 ; 
                RECT 3.43 1.33 3.59 2.33 ; 
                RECT 3.43 0.63 3.59 1.33 ; 
                RECT 0.67 0.63 3.59 0.89 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.05 3.64 0.31 ; 
        END 
    END B 
END hvn_w2u_l1u_ng2 
END LIBRARY 

