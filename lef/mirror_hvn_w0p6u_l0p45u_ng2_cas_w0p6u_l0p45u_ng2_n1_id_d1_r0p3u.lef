VERSION 5.8 ; 
MACRO mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u
    CLASS BLOCK  ;
    FOREIGN mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 7.85 BY 6.385 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.6 4.465 2.76 5.875 ; 
                RECT 2.535 5.615 2.825 5.875 ; 
                RECT 2.53 0.86 2.83 1.18 ; 
            LAYER Metal2 ;
                RECT 2.48 0.82 2.88 1.22 ; 
                RECT 2.48 5.545 2.88 5.945 ; 
            LAYER Metal3 ;
                RECT 2.58 0.875 2.78 5.89 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.09 4.465 5.25 5.875 ; 
                RECT 5.025 5.615 5.315 5.875 ; 
        END 
    END OUT1 
    PIN VCAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.7 5.115 2 5.435 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.185 1.395 2.345 1.96 ; 
                RECT 2.16 1.535 2.37 1.825 ; 
                RECT 3.845 1.395 4.005 1.96 ; 
                RECT 3.82 1.535 4.03 1.825 ; 
                RECT 5.505 1.395 5.665 1.96 ; 
                RECT 5.48 1.535 5.69 1.825 ; 
            LAYER Metal2 ;
                RECT 2.12 1.58 5.73 1.78 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 7.82 0.33 ; 
                RECT 0.03 3.255 7.82 3.555 ; 
                RECT 0.03 0.33 0.33 3.255 ; 
                RECT 7.52 0.33 7.82 3.255 ; 
                RECT 0.03 6.055 7.82 6.355 ; 
                RECT 0.03 3.555 0.33 6.055 ; 
                RECT 7.52 3.555 7.82 6.055 ; 
                RECT 1.77 1.92 1.93 3.555 ; 
                RECT 5.92 1.92 6.08 3.555 ; 
                RECT 1.355 1.53 1.515 3.555 ; 
                RECT 6.335 1.53 6.495 3.555 ; 
                RECT 1.355 3.255 1.515 4.375 ; 
                RECT 3.845 3.255 4.005 4.375 ; 
                RECT 6.335 3.255 6.495 4.375 ; 
                RECT 0.94 3.255 1.1 4.765 ; 
                RECT 6.75 3.255 6.91 4.765 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 3.015 1.53 3.175 2.525 ; 
            RECT 2.99 2.235 3.2 2.525 ; 
            RECT 4.675 1.53 4.835 3.075 ; 
            RECT 4.65 2.785 4.86 3.075 ; 
            RECT 1.77 4.33 1.93 4.895 ; 
            RECT 1.745 4.47 1.955 4.76 ; 
            RECT 3.43 4.33 3.59 4.895 ; 
            RECT 3.405 4.47 3.615 4.76 ; 
            RECT 4.26 4.33 4.42 4.895 ; 
            RECT 4.235 4.47 4.445 4.76 ; 
            RECT 5.92 4.33 6.08 4.895 ; 
            RECT 5.895 4.47 6.105 4.76 ; 
        LAYER Metal2 ;
            RECT 1.705 2.23 3.24 2.53 ; 
            RECT 4.195 2.78 4.9 3.08 ; 
            RECT 1.705 4.515 3.655 4.715 ; 
            RECT 4.195 4.515 6.145 4.715 ; 
        LAYER Metal3 ;
            RECT 1.75 2.235 1.95 4.76 ; 
            RECT 4.24 2.785 4.44 4.76 ; 
    END 
END mirror_hvn_w0p6u_l0p45u_ng2_cas_w0p6u_l0p45u_ng2_n1_id_d1_r0p3u 
END LIBRARY 

