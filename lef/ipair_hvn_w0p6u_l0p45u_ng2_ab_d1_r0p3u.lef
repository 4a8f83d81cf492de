VERSION 5.8 ; 
MACRO ipair_hvn_w0p6u_l0p45u_ng2_ab_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN ipair_hvn_w0p6u_l0p45u_ng2_ab_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.02 BY 3.54 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.6 1.62 2.76 3.03 ; 
                RECT 2.6 2.77 2.76 3.03 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.26 0.51 4.42 1.92 ; 
                RECT 4.26 0.51 4.42 0.77 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 2.27 2 2.59 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.02 0.95 5.32 1.27 ; 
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
            LAYER Metal2 ;
                RECT 1.705 1.67 5.315 1.87 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 6.99 0.33 ; 
                RECT 0.03 3.21 6.99 3.51 ; 
                RECT 0.03 0.33 0.33 3.21 ; 
                RECT 6.69 0.33 6.99 3.21 ; 
                RECT 1.355 0.03 1.515 1.53 ; 
                RECT 5.505 2.01 5.665 3.51 ; 
                RECT 0.94 1.62 1.1 3.51 ; 
                RECT 5.92 0.03 6.08 1.92 ; 
        END 
    END B 
END ipair_hvn_w0p6u_l0p45u_ng2_ab_d1_r0p3u 
END LIBRARY 

