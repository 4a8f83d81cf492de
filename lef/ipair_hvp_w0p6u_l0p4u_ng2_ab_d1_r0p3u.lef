VERSION 5.8 ; 
MACRO ipair_hvp_w0p6u_l0p4u_ng2_ab_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN ipair_hvp_w0p6u_l0p4u_ng2_ab_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.14 BY 3.96 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.71 1.83 2.87 3.24 ; 
                RECT 2.71 2.98 2.87 3.24 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.27 0.72 4.43 2.13 ; 
                RECT 4.27 0.72 4.43 0.98 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.86 2.48 2.16 2.8 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.98 1.16 5.28 1.48 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.93 1.695 2.09 2.26 ; 
                RECT 1.905 1.835 2.115 2.125 ; 
                RECT 3.49 1.695 3.65 2.26 ; 
                RECT 3.465 1.835 3.675 2.125 ; 
                RECT 5.05 1.695 5.21 2.26 ; 
                RECT 5.025 1.835 5.235 2.125 ; 
            LAYER Metal2 ;
                RECT 1.865 1.88 5.275 2.08 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 6.9 0.54 ; 
                RECT 0.24 3.42 6.9 3.72 ; 
                RECT 0.24 0.54 0.54 3.42 ; 
                RECT 6.6 0.54 6.9 3.42 ; 
                RECT 1.54 0.24 1.7 1.74 ; 
                RECT 5.44 2.22 5.6 3.72 ; 
                RECT 1.15 1.83 1.31 3.72 ; 
                RECT 5.83 0.24 5.99 2.13 ; 
        END 
    END B 
END ipair_hvp_w0p6u_l0p4u_ng2_ab_d1_r0p3u 
END LIBRARY 

