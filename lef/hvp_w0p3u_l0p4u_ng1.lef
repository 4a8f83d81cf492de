VERSION 5.8 ; 
MACRO hvp_w0p3u_l0p4u_ng1
    CLASS BLOCK  ;
    FOREIGN hvp_w0p3u_l0p4u_ng1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.32 BY 2.84 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.47 1.6 1.63 1.9 ; 
                RECT 1.47 1.9 1.63 2.84 ; 
                RECT 1.47 2.58 1.63 2.84 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.02 2.07 0.34 2.39 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.69 1.6 0.85 1.9 ; 
                RECT 0.69 0.9 0.85 1.6 ; 
                RECT 0.69 0.9 0.85 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.64 0.32 1.68 0.58 ; 
        END 
    END B 
END hvp_w0p3u_l0p4u_ng1 
END LIBRARY 

