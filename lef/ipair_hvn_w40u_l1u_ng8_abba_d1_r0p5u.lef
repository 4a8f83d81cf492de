VERSION 5.8 ; 
MACRO ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u
    CLASS BLOCK  ;
    FOREIGN ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 27.28 BY 8.72 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.9 1.86 4.06 7.97 ; 
                RECT 12.18 1.86 12.34 7.97 ; 
                RECT 14.94 1.86 15.1 7.97 ; 
                RECT 23.22 1.86 23.38 7.97 ; 
                RECT 3.9 7.71 23.38 7.97 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.66 0.75 6.82 6.86 ; 
                RECT 9.42 0.75 9.58 6.86 ; 
                RECT 17.7 0.75 17.86 6.86 ; 
                RECT 20.46 0.75 20.62 6.86 ; 
                RECT 6.66 0.75 20.62 1.01 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.45 7.21 2.75 7.53 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 21.77 1.19 22.07 1.51 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.52 1.86 2.68 6.86 ; 
                RECT 2.495 4.215 2.705 4.505 ; 
                RECT 5.28 1.86 5.44 6.86 ; 
                RECT 5.255 4.215 5.465 4.505 ; 
                RECT 8.04 1.86 8.2 6.86 ; 
                RECT 8.015 4.215 8.225 4.505 ; 
                RECT 10.8 1.86 10.96 6.86 ; 
                RECT 10.775 4.215 10.985 4.505 ; 
                RECT 13.56 1.86 13.72 6.86 ; 
                RECT 13.535 4.215 13.745 4.505 ; 
                RECT 16.32 1.86 16.48 6.86 ; 
                RECT 16.295 4.215 16.505 4.505 ; 
                RECT 19.08 1.86 19.24 6.86 ; 
                RECT 19.055 4.215 19.265 4.505 ; 
                RECT 21.84 1.86 22 6.86 ; 
                RECT 21.815 4.215 22.025 4.505 ; 
                RECT 24.6 1.86 24.76 6.86 ; 
                RECT 24.575 4.215 24.785 4.505 ; 
            LAYER Metal2 ;
                RECT 2.455 4.26 24.825 4.46 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 27.25 0.53 ; 
                RECT 0.03 8.19 27.25 8.69 ; 
                RECT 0.03 0.53 0.53 8.19 ; 
                RECT 26.75 0.53 27.25 8.19 ; 
                RECT 1.83 0.03 1.99 1.77 ; 
                RECT 25.29 6.95 25.45 8.69 ; 
                RECT 1.14 1.86 1.3 8.69 ; 
                RECT 25.98 0.03 26.14 6.86 ; 
        END 
    END B 
END ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u 
END LIBRARY 

