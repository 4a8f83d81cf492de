VERSION 5.8 ; 
MACRO ipair_hvp_w80u_l1u_ng16_abba_d1_r0p5u
    CLASS BLOCK  ;
    FOREIGN ipair_hvp_w80u_l1u_ng16_abba_d1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 49.78 BY 9.14 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.11 2.07 4.27 8.18 ; 
                RECT 12.39 2.07 12.55 8.18 ; 
                RECT 15.15 2.07 15.31 8.18 ; 
                RECT 23.43 2.07 23.59 8.18 ; 
                RECT 26.19 2.07 26.35 8.18 ; 
                RECT 34.47 2.07 34.63 8.18 ; 
                RECT 37.23 2.07 37.39 8.18 ; 
                RECT 45.51 2.07 45.67 8.18 ; 
                RECT 4.11 7.92 45.67 8.18 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.87 0.96 7.03 7.07 ; 
                RECT 9.63 0.96 9.79 7.07 ; 
                RECT 17.91 0.96 18.07 7.07 ; 
                RECT 20.67 0.96 20.83 7.07 ; 
                RECT 28.95 0.96 29.11 7.07 ; 
                RECT 31.71 0.96 31.87 7.07 ; 
                RECT 39.99 0.96 40.15 7.07 ; 
                RECT 42.75 0.96 42.91 7.07 ; 
                RECT 6.87 0.96 42.91 1.22 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.66 7.42 2.96 7.74 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 44.06 1.4 44.36 1.72 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.73 2.07 2.89 7.07 ; 
                RECT 2.705 4.425 2.915 4.715 ; 
                RECT 5.49 2.07 5.65 7.07 ; 
                RECT 5.465 4.425 5.675 4.715 ; 
                RECT 8.25 2.07 8.41 7.07 ; 
                RECT 8.225 4.425 8.435 4.715 ; 
                RECT 11.01 2.07 11.17 7.07 ; 
                RECT 10.985 4.425 11.195 4.715 ; 
                RECT 13.77 2.07 13.93 7.07 ; 
                RECT 13.745 4.425 13.955 4.715 ; 
                RECT 16.53 2.07 16.69 7.07 ; 
                RECT 16.505 4.425 16.715 4.715 ; 
                RECT 19.29 2.07 19.45 7.07 ; 
                RECT 19.265 4.425 19.475 4.715 ; 
                RECT 22.05 2.07 22.21 7.07 ; 
                RECT 22.025 4.425 22.235 4.715 ; 
                RECT 24.81 2.07 24.97 7.07 ; 
                RECT 24.785 4.425 24.995 4.715 ; 
                RECT 27.57 2.07 27.73 7.07 ; 
                RECT 27.545 4.425 27.755 4.715 ; 
                RECT 30.33 2.07 30.49 7.07 ; 
                RECT 30.305 4.425 30.515 4.715 ; 
                RECT 33.09 2.07 33.25 7.07 ; 
                RECT 33.065 4.425 33.275 4.715 ; 
                RECT 35.85 2.07 36.01 7.07 ; 
                RECT 35.825 4.425 36.035 4.715 ; 
                RECT 38.61 2.07 38.77 7.07 ; 
                RECT 38.585 4.425 38.795 4.715 ; 
                RECT 41.37 2.07 41.53 7.07 ; 
                RECT 41.345 4.425 41.555 4.715 ; 
                RECT 44.13 2.07 44.29 7.07 ; 
                RECT 44.105 4.425 44.315 4.715 ; 
                RECT 46.89 2.07 47.05 7.07 ; 
                RECT 46.865 4.425 47.075 4.715 ; 
            LAYER Metal2 ;
                RECT 2.665 4.47 47.115 4.67 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 49.54 0.74 ; 
                RECT 0.24 8.4 49.54 8.9 ; 
                RECT 0.24 0.74 0.74 8.4 ; 
                RECT 49.04 0.74 49.54 8.4 ; 
                RECT 2.04 0.24 2.2 1.98 ; 
                RECT 47.58 7.16 47.74 8.9 ; 
                RECT 1.35 2.07 1.51 8.9 ; 
                RECT 48.27 0.24 48.43 7.07 ; 
        END 
    END B 
END ipair_hvp_w80u_l1u_ng16_abba_d1_r0p5u 
END LIBRARY 

