VERSION 5.8 ; 
MACRO ccpair_hvn_w1p2u_l0p45u_ng4_ab_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN ccpair_hvn_w1p2u_l0p45u_ng4_ab_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.02 BY 6.72 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.6 1.62 2.76 3.03 ; 
                RECT 2.535 2.77 4.485 3.03 ; 
                RECT 4.26 4.8 4.42 6.21 ; 
                RECT 2.535 5.95 4.485 6.21 ; 
            LAYER Metal2 ;
                RECT 2.48 2.7 2.88 3.1 ; 
                RECT 2.48 5.88 2.88 6.28 ; 
            LAYER Metal3 ;
                RECT 2.58 2.755 2.78 6.225 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.26 0.51 4.42 1.92 ; 
                RECT 2.535 0.51 4.485 0.77 ; 
                RECT 2.6 3.69 2.76 5.1 ; 
                RECT 2.535 3.69 4.485 3.95 ; 
            LAYER Metal2 ;
                RECT 4.14 0.44 4.54 0.84 ; 
                RECT 4.14 3.62 4.54 4.02 ; 
            LAYER Metal3 ;
                RECT 4.24 0.495 4.44 3.965 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 2.27 2 2.59 ; 
                RECT 1.7 5.45 2 5.77 ; 
            LAYER Metal2 ;
                RECT 1.65 2.23 2.05 2.63 ; 
                RECT 1.65 5.41 2.05 5.81 ; 
            LAYER Metal3 ;
                RECT 1.75 2.285 1.95 5.755 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.02 0.95 5.32 1.27 ; 
                RECT 5.02 4.13 5.32 4.45 ; 
            LAYER Metal2 ;
                RECT 4.97 0.91 5.37 1.31 ; 
                RECT 4.97 4.09 5.37 4.49 ; 
            LAYER Metal3 ;
                RECT 5.07 0.965 5.27 4.435 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.77 1.485 1.93 2.05 ; 
                RECT 1.745 1.625 1.955 1.915 ; 
                RECT 3.43 1.485 3.59 2.05 ; 
                RECT 3.405 1.625 3.615 1.915 ; 
                RECT 5.09 1.485 5.25 2.05 ; 
                RECT 5.065 1.625 5.275 1.915 ; 
                RECT 1.77 4.665 1.93 5.23 ; 
                RECT 1.745 4.805 1.955 5.095 ; 
                RECT 3.43 4.665 3.59 5.23 ; 
                RECT 3.405 4.805 3.615 5.095 ; 
                RECT 5.09 4.665 5.25 5.23 ; 
                RECT 5.065 4.805 5.275 5.095 ; 
            LAYER Metal2 ;
                RECT 1.705 1.67 5.315 1.87 ; 
                RECT 1.705 4.85 5.315 5.05 ; 
                RECT 3.41 1.67 3.61 5.05 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.355 0.03 1.515 1.53 ; 
                RECT 5.505 2.01 5.665 3.51 ; 
                RECT 0.94 1.62 1.1 3.51 ; 
                RECT 5.92 0.03 6.08 1.92 ; 
                RECT 1.355 3.21 1.515 4.71 ; 
                RECT 5.505 5.19 5.665 6.69 ; 
                RECT 0.94 4.8 1.1 6.69 ; 
                RECT 5.92 3.21 6.08 5.1 ; 
                RECT 0.03 0.03 6.99 0.33 ; 
                RECT 0.03 3.21 6.99 3.51 ; 
                RECT 0.03 0.33 0.33 3.21 ; 
                RECT 6.69 0.33 6.99 3.21 ; 
                RECT 0.03 6.39 6.99 6.69 ; 
                RECT 0.03 3.51 0.33 6.39 ; 
                RECT 6.69 3.51 6.99 6.39 ; 
        END 
    END B 
END ccpair_hvn_w1p2u_l0p45u_ng4_ab_d1_r0p3u 
END LIBRARY 

