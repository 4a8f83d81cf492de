VERSION 5.8 ; 
MACRO hvp_w2u_l1u_ng2
    CLASS BLOCK  ;
    FOREIGN hvp_w2u_l1u_ng2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 4.3 BY 3.54 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.07 1.6 2.23 2.6 ; 
                RECT 2.07 2.6 2.23 3.54 ; 
                RECT 2.07 3.28 2.23 3.54 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.02 2.77 0.34 3.09 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.69 1.6 0.85 2.6 ; 
                RECT 0.69 0.9 0.85 1.6 ; 
                RECT 3.45 1.6 3.61 2.6 ; 
                RECT 3.45 0.9 3.61 1.6 ; 
                RECT 0.69 0.9 3.61 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.64 0.32 3.66 0.58 ; 
        END 
    END B 
END hvp_w2u_l1u_ng2 
END LIBRARY 

