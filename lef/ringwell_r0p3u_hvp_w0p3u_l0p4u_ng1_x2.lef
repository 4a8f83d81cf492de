VERSION 5.8 ; 
MACRO ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2
    CLASS BLOCK  ;
    FOREIGN ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.26 BY 3.39 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.28 1.43 2.44 1.73 ; 
                RECT 2.28 1.73 2.44 2.67 ; 
                RECT 2.28 2.41 2.44 2.67 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.83 1.9 1.15 2.22 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.5 1.43 1.66 1.73 ; 
                RECT 1.5 0.73 1.66 1.43 ; 
                RECT 1.5 0.73 1.66 0.99 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.6 1.43 5.76 1.73 ; 
                RECT 5.6 1.73 5.76 2.67 ; 
                RECT 5.6 2.41 5.76 2.67 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.15 1.9 4.47 2.22 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.82 1.43 4.98 1.73 ; 
                RECT 4.82 0.73 4.98 1.43 ; 
                RECT 4.82 0.73 4.98 0.99 ; 
        END 
    END S2 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 7.02 0.54 ; 
                RECT 0.24 2.85 7.02 3.15 ; 
                RECT 0.24 0.54 0.54 2.85 ; 
                RECT 6.72 0.54 7.02 2.85 ; 
        END 
    END B 
END ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2 
END LIBRARY 

