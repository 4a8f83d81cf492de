VERSION 5.8 ; 
MACRO mirror_hvp_w0p6u_l0p4u_ng2_cas_w0p6u_l0p4u_ng2_n1_id_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN mirror_hvp_w0p6u_l0p4u_ng2_cas_w0p6u_l0p4u_ng2_n1_id_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.92 BY 6.805 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.71 4.675 2.87 6.085 ; 
                RECT 2.645 5.825 2.935 6.085 ; 
                RECT 2.64 1.07 2.94 1.39 ; 
            LAYER Metal2 ;
                RECT 2.59 1.03 2.99 1.43 ; 
                RECT 2.59 5.755 2.99 6.155 ; 
            LAYER Metal3 ;
                RECT 2.69 1.085 2.89 6.1 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.05 4.675 5.21 6.085 ; 
                RECT 4.985 5.825 5.275 6.085 ; 
        END 
    END OUT1 
    PIN VCAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.86 5.325 2.16 5.645 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.32 1.605 2.48 2.17 ; 
                RECT 2.295 1.745 2.505 2.035 ; 
                RECT 3.88 1.605 4.04 2.17 ; 
                RECT 3.855 1.745 4.065 2.035 ; 
                RECT 5.44 1.605 5.6 2.17 ; 
                RECT 5.415 1.745 5.625 2.035 ; 
            LAYER Metal2 ;
                RECT 2.255 1.79 5.665 1.99 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 7.68 0.54 ; 
                RECT 0.24 3.465 7.68 3.765 ; 
                RECT 0.24 0.54 0.54 3.465 ; 
                RECT 7.38 0.54 7.68 3.465 ; 
                RECT 0.24 6.265 7.68 6.565 ; 
                RECT 0.24 3.765 0.54 6.265 ; 
                RECT 7.38 3.765 7.68 6.265 ; 
                RECT 1.93 2.13 2.09 3.765 ; 
                RECT 5.83 2.13 5.99 3.765 ; 
                RECT 1.54 1.74 1.7 3.765 ; 
                RECT 6.22 1.74 6.38 3.765 ; 
                RECT 1.54 3.465 1.7 4.585 ; 
                RECT 3.88 3.465 4.04 4.585 ; 
                RECT 6.22 3.465 6.38 4.585 ; 
                RECT 1.15 3.465 1.31 4.975 ; 
                RECT 6.61 3.465 6.77 4.975 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 3.1 1.74 3.26 2.735 ; 
            RECT 3.075 2.445 3.285 2.735 ; 
            RECT 4.66 1.74 4.82 3.285 ; 
            RECT 4.635 2.995 4.845 3.285 ; 
            RECT 1.93 4.54 2.09 5.105 ; 
            RECT 1.905 4.68 2.115 4.97 ; 
            RECT 3.49 4.54 3.65 5.105 ; 
            RECT 3.465 4.68 3.675 4.97 ; 
            RECT 4.27 4.54 4.43 5.105 ; 
            RECT 4.245 4.68 4.455 4.97 ; 
            RECT 5.83 4.54 5.99 5.105 ; 
            RECT 5.805 4.68 6.015 4.97 ; 
        LAYER Metal2 ;
            RECT 1.865 2.44 3.325 2.74 ; 
            RECT 4.205 2.99 4.885 3.29 ; 
            RECT 1.865 4.725 3.715 4.925 ; 
            RECT 4.205 4.725 6.055 4.925 ; 
        LAYER Metal3 ;
            RECT 1.91 2.445 2.11 4.97 ; 
            RECT 4.25 2.995 4.45 4.97 ; 
    END 
END mirror_hvp_w0p6u_l0p4u_ng2_cas_w0p6u_l0p4u_ng2_n1_id_d1_r0p3u 
END LIBRARY 

