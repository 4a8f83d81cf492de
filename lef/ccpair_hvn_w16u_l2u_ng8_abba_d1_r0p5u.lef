VERSION 5.8 ; 
MACRO ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u
    CLASS BLOCK  ;
    FOREIGN ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 26.24 BY 10.88 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.9 1.86 6.06 4.97 ; 
                RECT 20.18 1.86 20.34 4.97 ; 
                RECT 5.835 4.71 20.405 4.97 ; 
                RECT 10.66 7.02 10.82 10.13 ; 
                RECT 15.42 7.02 15.58 10.13 ; 
                RECT 5.835 9.87 20.405 10.13 ; 
            LAYER Metal2 ;
                RECT 5.78 4.64 6.18 5.04 ; 
                RECT 5.78 9.8 6.18 10.2 ; 
            LAYER Metal3 ;
                RECT 5.88 4.695 6.08 10.145 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.66 0.75 10.82 3.86 ; 
                RECT 15.42 0.75 15.58 3.86 ; 
                RECT 5.835 0.75 20.405 1.01 ; 
                RECT 5.9 5.91 6.06 9.02 ; 
                RECT 20.18 5.91 20.34 9.02 ; 
                RECT 5.835 5.91 20.405 6.17 ; 
            LAYER Metal2 ;
                RECT 20.06 0.68 20.46 1.08 ; 
                RECT 20.06 5.84 20.46 6.24 ; 
            LAYER Metal3 ;
                RECT 20.16 0.735 20.36 6.185 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.45 4.21 3.75 4.53 ; 
                RECT 3.45 9.37 3.75 9.69 ; 
            LAYER Metal2 ;
                RECT 3.4 4.17 3.8 4.57 ; 
                RECT 3.4 9.33 3.8 9.73 ; 
            LAYER Metal3 ;
                RECT 3.5 4.225 3.7 9.675 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 22.49 1.19 22.79 1.51 ; 
                RECT 22.49 6.35 22.79 6.67 ; 
            LAYER Metal2 ;
                RECT 22.44 1.15 22.84 1.55 ; 
                RECT 22.44 6.31 22.84 6.71 ; 
            LAYER Metal3 ;
                RECT 22.54 1.205 22.74 6.655 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.86 3.68 3.86 ; 
                RECT 3.495 2.715 3.705 3.005 ; 
                RECT 8.28 1.86 8.44 3.86 ; 
                RECT 8.255 2.715 8.465 3.005 ; 
                RECT 13.04 1.86 13.2 3.86 ; 
                RECT 13.015 2.715 13.225 3.005 ; 
                RECT 17.8 1.86 17.96 3.86 ; 
                RECT 17.775 2.715 17.985 3.005 ; 
                RECT 22.56 1.86 22.72 3.86 ; 
                RECT 22.535 2.715 22.745 3.005 ; 
                RECT 3.52 7.02 3.68 9.02 ; 
                RECT 3.495 7.875 3.705 8.165 ; 
                RECT 8.28 7.02 8.44 9.02 ; 
                RECT 8.255 7.875 8.465 8.165 ; 
                RECT 13.04 7.02 13.2 9.02 ; 
                RECT 13.015 7.875 13.225 8.165 ; 
                RECT 17.8 7.02 17.96 9.02 ; 
                RECT 17.775 7.875 17.985 8.165 ; 
                RECT 22.56 7.02 22.72 9.02 ; 
                RECT 22.535 7.875 22.745 8.165 ; 
            LAYER Metal2 ;
                RECT 3.455 2.76 22.785 2.96 ; 
                RECT 3.455 7.92 22.785 8.12 ; 
                RECT 13.02 2.76 13.22 8.12 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.33 0.03 2.49 1.77 ; 
                RECT 23.75 3.95 23.91 5.69 ; 
                RECT 1.14 1.86 1.3 5.69 ; 
                RECT 24.94 0.03 25.1 3.86 ; 
                RECT 2.33 5.19 2.49 6.93 ; 
                RECT 23.75 9.11 23.91 10.85 ; 
                RECT 1.14 7.02 1.3 10.85 ; 
                RECT 24.94 5.19 25.1 9.02 ; 
                RECT 0.03 0.03 26.21 0.53 ; 
                RECT 0.03 5.19 26.21 5.69 ; 
                RECT 0.03 0.53 0.53 5.19 ; 
                RECT 25.71 0.53 26.21 5.19 ; 
                RECT 0.03 10.35 26.21 10.85 ; 
                RECT 0.03 5.69 0.53 10.35 ; 
                RECT 25.71 5.69 26.21 10.35 ; 
        END 
    END B 
END ccpair_hvn_w16u_l2u_ng8_abba_d1_r0p5u 
END LIBRARY 

