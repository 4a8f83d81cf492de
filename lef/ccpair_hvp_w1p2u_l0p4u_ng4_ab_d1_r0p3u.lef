VERSION 5.8 ; 
MACRO ccpair_hvp_w1p2u_l0p4u_ng4_ab_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN ccpair_hvp_w1p2u_l0p4u_ng4_ab_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.14 BY 7.14 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.71 1.83 2.87 3.24 ; 
                RECT 2.645 2.98 4.495 3.24 ; 
                RECT 4.27 5.01 4.43 6.42 ; 
                RECT 2.645 6.16 4.495 6.42 ; 
            LAYER Metal2 ;
                RECT 2.59 2.91 2.99 3.31 ; 
                RECT 2.59 6.09 2.99 6.49 ; 
            LAYER Metal3 ;
                RECT 2.69 2.965 2.89 6.435 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.27 0.72 4.43 2.13 ; 
                RECT 2.645 0.72 4.495 0.98 ; 
                RECT 2.71 3.9 2.87 5.31 ; 
                RECT 2.645 3.9 4.495 4.16 ; 
            LAYER Metal2 ;
                RECT 4.15 0.65 4.55 1.05 ; 
                RECT 4.15 3.83 4.55 4.23 ; 
            LAYER Metal3 ;
                RECT 4.25 0.705 4.45 4.175 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.86 2.48 2.16 2.8 ; 
                RECT 1.86 5.66 2.16 5.98 ; 
            LAYER Metal2 ;
                RECT 1.81 2.44 2.21 2.84 ; 
                RECT 1.81 5.62 2.21 6.02 ; 
            LAYER Metal3 ;
                RECT 1.91 2.495 2.11 5.965 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.98 1.16 5.28 1.48 ; 
                RECT 4.98 4.34 5.28 4.66 ; 
            LAYER Metal2 ;
                RECT 4.93 1.12 5.33 1.52 ; 
                RECT 4.93 4.3 5.33 4.7 ; 
            LAYER Metal3 ;
                RECT 5.03 1.175 5.23 4.645 ; 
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
                RECT 1.93 4.875 2.09 5.44 ; 
                RECT 1.905 5.015 2.115 5.305 ; 
                RECT 3.49 4.875 3.65 5.44 ; 
                RECT 3.465 5.015 3.675 5.305 ; 
                RECT 5.05 4.875 5.21 5.44 ; 
                RECT 5.025 5.015 5.235 5.305 ; 
            LAYER Metal2 ;
                RECT 1.865 1.88 5.275 2.08 ; 
                RECT 1.865 5.06 5.275 5.26 ; 
                RECT 3.47 1.88 3.67 5.26 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.54 0.24 1.7 1.74 ; 
                RECT 5.44 2.22 5.6 3.72 ; 
                RECT 1.15 1.83 1.31 3.72 ; 
                RECT 5.83 0.24 5.99 2.13 ; 
                RECT 1.54 3.42 1.7 4.92 ; 
                RECT 5.44 5.4 5.6 6.9 ; 
                RECT 1.15 5.01 1.31 6.9 ; 
                RECT 5.83 3.42 5.99 5.31 ; 
                RECT 0.24 0.24 6.9 0.54 ; 
                RECT 0.24 3.42 6.9 3.72 ; 
                RECT 0.24 0.54 0.54 3.42 ; 
                RECT 6.6 0.54 6.9 3.42 ; 
                RECT 0.24 6.6 6.9 6.9 ; 
                RECT 0.24 3.72 0.54 6.6 ; 
                RECT 6.6 3.72 6.9 6.6 ; 
        END 
    END B 
END ccpair_hvp_w1p2u_l0p4u_ng4_ab_d1_r0p3u 
END LIBRARY 

