VERSION 5.8 ; 
MACRO hvn_w0p3u_l0p45u_ng1
    CLASS BLOCK  ;
    FOREIGN hvn_w0p3u_l0p45u_ng1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2 BY 2.57 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.5 1.33 1.66 1.63 ; 
                RECT 1.5 1.63 1.66 2.57 ; 
                RECT 1.5 2.31 1.66 2.57 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 1.8 0.32 2.12 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.67 1.33 0.83 1.63 ; 
                RECT 0.67 0.63 0.83 1.33 ; 
                RECT 0.67 0.63 0.83 0.89 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.05 1.71 0.31 ; 
        END 
    END B 
END hvn_w0p3u_l0p45u_ng1 
END LIBRARY 

