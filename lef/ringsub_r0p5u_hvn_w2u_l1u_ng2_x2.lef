VERSION 5.8 ; 
MACRO ringsub_r0p5u_hvn_w2u_l1u_ng2_x2
    CLASS BLOCK  ;
    FOREIGN ringsub_r0p5u_hvn_w2u_l1u_ng2_x2 0 0 ;
    ORIGIN 0 0 ;
    SIZE 10.41 BY 4.14 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.8 1.45 2.96 2.45 ; 
                RECT 2.8 2.45 2.96 3.39 ; 
                RECT 2.8 3.13 2.96 3.39 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.75 2.62 1.07 2.94 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.42 1.45 1.58 2.45 ; 
                RECT 1.42 0.75 1.58 1.45 ; 
                RECT 4.18 1.45 4.34 2.45 ; 
                RECT 4.18 0.75 4.34 1.45 ; 
                RECT 1.42 0.75 4.34 1.01 ; 
        END 
    END S1 
    PIN D2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.73 1.45 7.89 2.45 ; 
                RECT 7.73 2.45 7.89 3.39 ; 
                RECT 7.73 3.13 7.89 3.39 ; 
        END 
    END D2 
    PIN G2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.68 2.62 6 2.94 ; 
        END 
    END G2 
    PIN S2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.35 1.45 6.51 2.45 ; 
                RECT 6.35 0.75 6.51 1.45 ; 
                RECT 9.11 1.45 9.27 2.45 ; 
                RECT 9.11 0.75 9.27 1.45 ; 
                RECT 6.35 0.75 9.27 1.01 ; 
        END 
    END S2 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 10.38 0.53 ; 
                RECT 0.03 3.61 10.38 4.11 ; 
                RECT 0.03 0.53 0.53 3.61 ; 
                RECT 9.88 0.53 10.38 3.61 ; 
        END 
    END B 
END ringsub_r0p5u_hvn_w2u_l1u_ng2_x2 
END LIBRARY 

