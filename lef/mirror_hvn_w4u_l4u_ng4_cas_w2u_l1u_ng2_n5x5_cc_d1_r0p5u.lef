VERSION 5.8 ; 
MACRO mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u
    CLASS BLOCK  ;
    FOREIGN mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 203.92 BY 9.015 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 86.7 6.155 86.86 8.265 ; 
                RECT 86.635 8.005 86.925 8.265 ; 
                RECT 86.63 1.06 86.93 1.38 ; 
            LAYER Metal2 ;
                RECT 86.58 1.02 86.98 1.42 ; 
                RECT 86.58 7.935 86.98 8.335 ; 
            LAYER Metal3 ;
                RECT 86.68 1.075 86.88 8.28 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 90.84 6.155 91 8.265 ; 
                RECT 93.6 6.155 93.76 8.265 ; 
                RECT 96.36 6.155 96.52 8.265 ; 
                RECT 99.12 6.155 99.28 8.265 ; 
                RECT 101.88 6.155 102.04 8.265 ; 
                RECT 90.775 8.005 102.105 8.265 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 106.02 6.155 106.18 8.265 ; 
                RECT 108.78 6.155 108.94 8.265 ; 
                RECT 111.54 6.155 111.7 8.265 ; 
                RECT 114.3 6.155 114.46 8.265 ; 
                RECT 117.06 6.155 117.22 8.265 ; 
                RECT 105.955 8.005 117.285 8.265 ; 
        END 
    END OUT2 
    PIN VCAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 85.25 7.505 85.55 7.825 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.52 1.73 5.68 2.73 ; 
                RECT 5.495 2.085 5.705 2.375 ; 
                RECT 14.28 1.73 14.44 2.73 ; 
                RECT 14.255 2.085 14.465 2.375 ; 
                RECT 23.04 1.73 23.2 2.73 ; 
                RECT 23.015 2.085 23.225 2.375 ; 
                RECT 31.8 1.73 31.96 2.73 ; 
                RECT 31.775 2.085 31.985 2.375 ; 
                RECT 40.56 1.73 40.72 2.73 ; 
                RECT 40.535 2.085 40.745 2.375 ; 
                RECT 49.32 1.73 49.48 2.73 ; 
                RECT 49.295 2.085 49.505 2.375 ; 
                RECT 58.08 1.73 58.24 2.73 ; 
                RECT 58.055 2.085 58.265 2.375 ; 
                RECT 66.84 1.73 67 2.73 ; 
                RECT 66.815 2.085 67.025 2.375 ; 
                RECT 75.6 1.73 75.76 2.73 ; 
                RECT 75.575 2.085 75.785 2.375 ; 
                RECT 84.36 1.73 84.52 2.73 ; 
                RECT 84.335 2.085 84.545 2.375 ; 
                RECT 93.12 1.73 93.28 2.73 ; 
                RECT 93.095 2.085 93.305 2.375 ; 
                RECT 101.88 1.73 102.04 2.73 ; 
                RECT 101.855 2.085 102.065 2.375 ; 
                RECT 110.64 1.73 110.8 2.73 ; 
                RECT 110.615 2.085 110.825 2.375 ; 
                RECT 119.4 1.73 119.56 2.73 ; 
                RECT 119.375 2.085 119.585 2.375 ; 
                RECT 128.16 1.73 128.32 2.73 ; 
                RECT 128.135 2.085 128.345 2.375 ; 
                RECT 136.92 1.73 137.08 2.73 ; 
                RECT 136.895 2.085 137.105 2.375 ; 
                RECT 145.68 1.73 145.84 2.73 ; 
                RECT 145.655 2.085 145.865 2.375 ; 
                RECT 154.44 1.73 154.6 2.73 ; 
                RECT 154.415 2.085 154.625 2.375 ; 
                RECT 163.2 1.73 163.36 2.73 ; 
                RECT 163.175 2.085 163.385 2.375 ; 
                RECT 171.96 1.73 172.12 2.73 ; 
                RECT 171.935 2.085 172.145 2.375 ; 
                RECT 180.72 1.73 180.88 2.73 ; 
                RECT 180.695 2.085 180.905 2.375 ; 
                RECT 189.48 1.73 189.64 2.73 ; 
                RECT 189.455 2.085 189.665 2.375 ; 
                RECT 198.24 1.73 198.4 2.73 ; 
                RECT 198.215 2.085 198.425 2.375 ; 
            LAYER Metal2 ;
                RECT 5.455 2.13 198.465 2.33 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 203.89 0.53 ; 
                RECT 0.03 4.745 203.89 5.245 ; 
                RECT 0.03 0.53 0.53 4.745 ; 
                RECT 203.39 0.53 203.89 4.745 ; 
                RECT 0.03 8.485 203.89 8.985 ; 
                RECT 0.03 5.245 0.53 8.485 ; 
                RECT 203.39 5.245 203.89 8.485 ; 
                RECT 3.33 2.82 3.49 5.245 ; 
                RECT 200.43 2.82 200.59 5.245 ; 
                RECT 1.14 1.73 1.3 5.245 ; 
                RECT 202.62 1.73 202.78 5.245 ; 
                RECT 84.63 4.745 84.79 6.065 ; 
                RECT 88.77 4.745 88.93 6.065 ; 
                RECT 103.95 4.745 104.11 6.065 ; 
                RECT 119.13 4.745 119.29 6.065 ; 
                RECT 83.94 4.745 84.1 7.155 ; 
                RECT 119.82 4.745 119.98 7.155 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 27.42 1.73 27.58 3.425 ; 
            RECT 27.395 3.135 27.605 3.425 ; 
            RECT 176.34 1.73 176.5 3.425 ; 
            RECT 176.315 3.135 176.525 3.425 ; 
            RECT 9.9 1.73 10.06 3.975 ; 
            RECT 9.875 3.685 10.085 3.975 ; 
            RECT 36.18 1.73 36.34 3.975 ; 
            RECT 36.155 3.685 36.365 3.975 ; 
            RECT 53.7 1.73 53.86 3.975 ; 
            RECT 53.675 3.685 53.885 3.975 ; 
            RECT 71.22 1.73 71.38 3.975 ; 
            RECT 71.195 3.685 71.405 3.975 ; 
            RECT 88.74 1.73 88.9 3.975 ; 
            RECT 88.715 3.685 88.925 3.975 ; 
            RECT 115.02 1.73 115.18 3.975 ; 
            RECT 114.995 3.685 115.205 3.975 ; 
            RECT 132.54 1.73 132.7 3.975 ; 
            RECT 132.515 3.685 132.725 3.975 ; 
            RECT 150.06 1.73 150.22 3.975 ; 
            RECT 150.035 3.685 150.245 3.975 ; 
            RECT 167.58 1.73 167.74 3.975 ; 
            RECT 167.555 3.685 167.765 3.975 ; 
            RECT 193.86 1.73 194.02 3.975 ; 
            RECT 193.835 3.685 194.045 3.975 ; 
            RECT 18.66 1.73 18.82 4.525 ; 
            RECT 18.635 4.235 18.845 4.525 ; 
            RECT 44.94 1.73 45.1 4.525 ; 
            RECT 44.915 4.235 45.125 4.525 ; 
            RECT 62.46 1.73 62.62 4.525 ; 
            RECT 62.435 4.235 62.645 4.525 ; 
            RECT 79.98 1.73 80.14 4.525 ; 
            RECT 79.955 4.235 80.165 4.525 ; 
            RECT 97.5 1.73 97.66 4.525 ; 
            RECT 97.475 4.235 97.685 4.525 ; 
            RECT 106.26 1.73 106.42 4.525 ; 
            RECT 106.235 4.235 106.445 4.525 ; 
            RECT 123.78 1.73 123.94 4.525 ; 
            RECT 123.755 4.235 123.965 4.525 ; 
            RECT 141.3 1.73 141.46 4.525 ; 
            RECT 141.275 4.235 141.485 4.525 ; 
            RECT 158.82 1.73 158.98 4.525 ; 
            RECT 158.795 4.235 159.005 4.525 ; 
            RECT 185.1 1.73 185.26 4.525 ; 
            RECT 185.075 4.235 185.285 4.525 ; 
            RECT 85.32 6.155 85.48 7.155 ; 
            RECT 85.295 6.51 85.505 6.8 ; 
            RECT 88.08 6.155 88.24 7.155 ; 
            RECT 88.055 6.51 88.265 6.8 ; 
            RECT 89.46 6.155 89.62 7.155 ; 
            RECT 89.435 6.51 89.645 6.8 ; 
            RECT 92.22 6.155 92.38 7.155 ; 
            RECT 92.195 6.51 92.405 6.8 ; 
            RECT 94.98 6.155 95.14 7.155 ; 
            RECT 94.955 6.51 95.165 6.8 ; 
            RECT 97.74 6.155 97.9 7.155 ; 
            RECT 97.715 6.51 97.925 6.8 ; 
            RECT 100.5 6.155 100.66 7.155 ; 
            RECT 100.475 6.51 100.685 6.8 ; 
            RECT 103.26 6.155 103.42 7.155 ; 
            RECT 103.235 6.51 103.445 6.8 ; 
            RECT 104.64 6.155 104.8 7.155 ; 
            RECT 104.615 6.51 104.825 6.8 ; 
            RECT 107.4 6.155 107.56 7.155 ; 
            RECT 107.375 6.51 107.585 6.8 ; 
            RECT 110.16 6.155 110.32 7.155 ; 
            RECT 110.135 6.51 110.345 6.8 ; 
            RECT 112.92 6.155 113.08 7.155 ; 
            RECT 112.895 6.51 113.105 6.8 ; 
            RECT 115.68 6.155 115.84 7.155 ; 
            RECT 115.655 6.51 115.865 6.8 ; 
            RECT 118.44 6.155 118.6 7.155 ; 
            RECT 118.415 6.51 118.625 6.8 ; 
        LAYER Metal2 ;
            RECT 27.355 3.13 176.565 3.43 ; 
            RECT 9.835 3.68 194.085 3.98 ; 
            RECT 18.595 4.23 185.325 4.53 ; 
            RECT 85.255 6.555 88.305 6.755 ; 
            RECT 89.395 6.555 103.485 6.755 ; 
            RECT 104.575 6.555 118.665 6.755 ; 
        LAYER Metal3 ;
            RECT 85.3 3.135 85.5 6.8 ; 
            RECT 89.44 3.685 89.64 6.8 ; 
            RECT 104.62 4.235 104.82 6.8 ; 
    END 
END mirror_hvn_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u 
END LIBRARY 

