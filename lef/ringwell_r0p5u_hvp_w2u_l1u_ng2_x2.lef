VERSION 5.8 ; 
MACRO ringwell_r0p5u_hvp_w2u_l1u_ng2_x2
    CLASS BLOCK  ;
    FOREIGN ringwell_r0p5u_hvp_w2u_l1u_ng2_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.62 BY 4.56 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.08 1.66 3.24 2.66 ; 
                RECT 3.08 2.66 3.24 3.6 ; 
                RECT 3.08 3.34 3.24 3.6 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.03 2.83 1.35 3.15 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 1.66 1.86 2.66 ; 
                RECT 1.7 0.96 1.86 1.66 ; 
                RECT 4.46 1.66 4.62 2.66 ; 
                RECT 4.46 0.96 4.62 1.66 ; 
                RECT 1.7 0.96 4.62 1.22 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.38 1.66 8.54 2.66 ; 
                RECT 8.38 2.66 8.54 3.6 ; 
                RECT 8.38 3.34 8.54 3.6 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.33 2.83 6.65 3.15 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7 1.66 7.16 2.66 ; 
                RECT 7 0.96 7.16 1.66 ; 
                RECT 9.76 1.66 9.92 2.66 ; 
                RECT 9.76 0.96 9.92 1.66 ; 
                RECT 7 0.96 9.92 1.22 ; 
        END 
    END S2 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 11.38 0.74 ; 
                RECT 0.24 3.82 11.38 4.32 ; 
                RECT 0.24 0.74 0.74 3.82 ; 
                RECT 10.88 0.74 11.38 3.82 ; 
        END 
    END B 
END ringwell_r0p5u_hvp_w2u_l1u_ng2_x2 
END LIBRARY 

