VERSION 5.8 ; 
MACRO ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2
    CLASS BLOCK  ;
    FOREIGN ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 6.11 BY 2.96 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.01 1.21 2.17 1.51 ; 
                RECT 2.01 1.51 2.17 2.45 ; 
                RECT 2.01 2.19 2.17 2.45 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.51 1.68 0.83 2 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.18 1.21 1.34 1.51 ; 
                RECT 1.18 0.51 1.34 1.21 ; 
                RECT 1.18 0.51 1.34 0.77 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.01 1.21 5.17 1.51 ; 
                RECT 5.01 1.51 5.17 2.45 ; 
                RECT 5.01 2.19 5.17 2.45 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.51 1.68 3.83 2 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.18 1.21 4.34 1.51 ; 
                RECT 4.18 0.51 4.34 1.21 ; 
                RECT 4.18 0.51 4.34 0.77 ; 
        END 
    END S2 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 6.08 0.33 ; 
                RECT 0.03 2.63 6.08 2.93 ; 
                RECT 0.03 0.33 0.33 2.63 ; 
                RECT 5.78 0.33 6.08 2.63 ; 
        END 
    END B 
END ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2 
END LIBRARY 

