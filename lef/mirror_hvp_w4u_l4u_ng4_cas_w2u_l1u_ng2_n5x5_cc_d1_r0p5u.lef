VERSION 5.8 ; 
MACRO mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u
    CLASS BLOCK  ;
    FOREIGN mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 204.34 BY 9.435 ;
    PIN IN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 86.91 6.365 87.07 8.475 ; 
                RECT 86.845 8.215 87.135 8.475 ; 
                RECT 86.84 1.27 87.14 1.59 ; 
            LAYER Metal2 ;
                RECT 86.79 1.23 87.19 1.63 ; 
                RECT 86.79 8.145 87.19 8.545 ; 
            LAYER Metal3 ;
                RECT 86.89 1.285 87.09 8.49 ; 
        END 
    END IN 
    PIN OUT1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 91.05 6.365 91.21 8.475 ; 
                RECT 93.81 6.365 93.97 8.475 ; 
                RECT 96.57 6.365 96.73 8.475 ; 
                RECT 99.33 6.365 99.49 8.475 ; 
                RECT 102.09 6.365 102.25 8.475 ; 
                RECT 90.985 8.215 102.315 8.475 ; 
        END 
    END OUT1 
    PIN OUT2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 106.23 6.365 106.39 8.475 ; 
                RECT 108.99 6.365 109.15 8.475 ; 
                RECT 111.75 6.365 111.91 8.475 ; 
                RECT 114.51 6.365 114.67 8.475 ; 
                RECT 117.27 6.365 117.43 8.475 ; 
                RECT 106.165 8.215 117.495 8.475 ; 
        END 
    END OUT2 
    PIN VCAS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 85.46 7.715 85.76 8.035 ; 
        END 
    END VCAS 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.73 1.94 5.89 2.94 ; 
                RECT 5.705 2.295 5.915 2.585 ; 
                RECT 14.49 1.94 14.65 2.94 ; 
                RECT 14.465 2.295 14.675 2.585 ; 
                RECT 23.25 1.94 23.41 2.94 ; 
                RECT 23.225 2.295 23.435 2.585 ; 
                RECT 32.01 1.94 32.17 2.94 ; 
                RECT 31.985 2.295 32.195 2.585 ; 
                RECT 40.77 1.94 40.93 2.94 ; 
                RECT 40.745 2.295 40.955 2.585 ; 
                RECT 49.53 1.94 49.69 2.94 ; 
                RECT 49.505 2.295 49.715 2.585 ; 
                RECT 58.29 1.94 58.45 2.94 ; 
                RECT 58.265 2.295 58.475 2.585 ; 
                RECT 67.05 1.94 67.21 2.94 ; 
                RECT 67.025 2.295 67.235 2.585 ; 
                RECT 75.81 1.94 75.97 2.94 ; 
                RECT 75.785 2.295 75.995 2.585 ; 
                RECT 84.57 1.94 84.73 2.94 ; 
                RECT 84.545 2.295 84.755 2.585 ; 
                RECT 93.33 1.94 93.49 2.94 ; 
                RECT 93.305 2.295 93.515 2.585 ; 
                RECT 102.09 1.94 102.25 2.94 ; 
                RECT 102.065 2.295 102.275 2.585 ; 
                RECT 110.85 1.94 111.01 2.94 ; 
                RECT 110.825 2.295 111.035 2.585 ; 
                RECT 119.61 1.94 119.77 2.94 ; 
                RECT 119.585 2.295 119.795 2.585 ; 
                RECT 128.37 1.94 128.53 2.94 ; 
                RECT 128.345 2.295 128.555 2.585 ; 
                RECT 137.13 1.94 137.29 2.94 ; 
                RECT 137.105 2.295 137.315 2.585 ; 
                RECT 145.89 1.94 146.05 2.94 ; 
                RECT 145.865 2.295 146.075 2.585 ; 
                RECT 154.65 1.94 154.81 2.94 ; 
                RECT 154.625 2.295 154.835 2.585 ; 
                RECT 163.41 1.94 163.57 2.94 ; 
                RECT 163.385 2.295 163.595 2.585 ; 
                RECT 172.17 1.94 172.33 2.94 ; 
                RECT 172.145 2.295 172.355 2.585 ; 
                RECT 180.93 1.94 181.09 2.94 ; 
                RECT 180.905 2.295 181.115 2.585 ; 
                RECT 189.69 1.94 189.85 2.94 ; 
                RECT 189.665 2.295 189.875 2.585 ; 
                RECT 198.45 1.94 198.61 2.94 ; 
                RECT 198.425 2.295 198.635 2.585 ; 
            LAYER Metal2 ;
                RECT 5.665 2.34 198.675 2.54 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 204.1 0.74 ; 
                RECT 0.24 4.955 204.1 5.455 ; 
                RECT 0.24 0.74 0.74 4.955 ; 
                RECT 203.6 0.74 204.1 4.955 ; 
                RECT 0.24 8.695 204.1 9.195 ; 
                RECT 0.24 5.455 0.74 8.695 ; 
                RECT 203.6 5.455 204.1 8.695 ; 
                RECT 3.54 3.03 3.7 5.455 ; 
                RECT 200.64 3.03 200.8 5.455 ; 
                RECT 1.35 1.94 1.51 5.455 ; 
                RECT 202.83 1.94 202.99 5.455 ; 
                RECT 84.84 4.955 85 6.275 ; 
                RECT 88.98 4.955 89.14 6.275 ; 
                RECT 104.16 4.955 104.32 6.275 ; 
                RECT 119.34 4.955 119.5 6.275 ; 
                RECT 84.15 4.955 84.31 7.365 ; 
                RECT 120.03 4.955 120.19 7.365 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 27.63 1.94 27.79 3.635 ; 
            RECT 27.605 3.345 27.815 3.635 ; 
            RECT 176.55 1.94 176.71 3.635 ; 
            RECT 176.525 3.345 176.735 3.635 ; 
            RECT 10.11 1.94 10.27 4.185 ; 
            RECT 10.085 3.895 10.295 4.185 ; 
            RECT 36.39 1.94 36.55 4.185 ; 
            RECT 36.365 3.895 36.575 4.185 ; 
            RECT 53.91 1.94 54.07 4.185 ; 
            RECT 53.885 3.895 54.095 4.185 ; 
            RECT 71.43 1.94 71.59 4.185 ; 
            RECT 71.405 3.895 71.615 4.185 ; 
            RECT 88.95 1.94 89.11 4.185 ; 
            RECT 88.925 3.895 89.135 4.185 ; 
            RECT 115.23 1.94 115.39 4.185 ; 
            RECT 115.205 3.895 115.415 4.185 ; 
            RECT 132.75 1.94 132.91 4.185 ; 
            RECT 132.725 3.895 132.935 4.185 ; 
            RECT 150.27 1.94 150.43 4.185 ; 
            RECT 150.245 3.895 150.455 4.185 ; 
            RECT 167.79 1.94 167.95 4.185 ; 
            RECT 167.765 3.895 167.975 4.185 ; 
            RECT 194.07 1.94 194.23 4.185 ; 
            RECT 194.045 3.895 194.255 4.185 ; 
            RECT 18.87 1.94 19.03 4.735 ; 
            RECT 18.845 4.445 19.055 4.735 ; 
            RECT 45.15 1.94 45.31 4.735 ; 
            RECT 45.125 4.445 45.335 4.735 ; 
            RECT 62.67 1.94 62.83 4.735 ; 
            RECT 62.645 4.445 62.855 4.735 ; 
            RECT 80.19 1.94 80.35 4.735 ; 
            RECT 80.165 4.445 80.375 4.735 ; 
            RECT 97.71 1.94 97.87 4.735 ; 
            RECT 97.685 4.445 97.895 4.735 ; 
            RECT 106.47 1.94 106.63 4.735 ; 
            RECT 106.445 4.445 106.655 4.735 ; 
            RECT 123.99 1.94 124.15 4.735 ; 
            RECT 123.965 4.445 124.175 4.735 ; 
            RECT 141.51 1.94 141.67 4.735 ; 
            RECT 141.485 4.445 141.695 4.735 ; 
            RECT 159.03 1.94 159.19 4.735 ; 
            RECT 159.005 4.445 159.215 4.735 ; 
            RECT 185.31 1.94 185.47 4.735 ; 
            RECT 185.285 4.445 185.495 4.735 ; 
            RECT 85.53 6.365 85.69 7.365 ; 
            RECT 85.505 6.72 85.715 7.01 ; 
            RECT 88.29 6.365 88.45 7.365 ; 
            RECT 88.265 6.72 88.475 7.01 ; 
            RECT 89.67 6.365 89.83 7.365 ; 
            RECT 89.645 6.72 89.855 7.01 ; 
            RECT 92.43 6.365 92.59 7.365 ; 
            RECT 92.405 6.72 92.615 7.01 ; 
            RECT 95.19 6.365 95.35 7.365 ; 
            RECT 95.165 6.72 95.375 7.01 ; 
            RECT 97.95 6.365 98.11 7.365 ; 
            RECT 97.925 6.72 98.135 7.01 ; 
            RECT 100.71 6.365 100.87 7.365 ; 
            RECT 100.685 6.72 100.895 7.01 ; 
            RECT 103.47 6.365 103.63 7.365 ; 
            RECT 103.445 6.72 103.655 7.01 ; 
            RECT 104.85 6.365 105.01 7.365 ; 
            RECT 104.825 6.72 105.035 7.01 ; 
            RECT 107.61 6.365 107.77 7.365 ; 
            RECT 107.585 6.72 107.795 7.01 ; 
            RECT 110.37 6.365 110.53 7.365 ; 
            RECT 110.345 6.72 110.555 7.01 ; 
            RECT 113.13 6.365 113.29 7.365 ; 
            RECT 113.105 6.72 113.315 7.01 ; 
            RECT 115.89 6.365 116.05 7.365 ; 
            RECT 115.865 6.72 116.075 7.01 ; 
            RECT 118.65 6.365 118.81 7.365 ; 
            RECT 118.625 6.72 118.835 7.01 ; 
        LAYER Metal2 ;
            RECT 27.565 3.34 176.775 3.64 ; 
            RECT 10.045 3.89 194.295 4.19 ; 
            RECT 18.805 4.44 185.535 4.74 ; 
            RECT 85.465 6.765 88.515 6.965 ; 
            RECT 89.605 6.765 103.695 6.965 ; 
            RECT 104.785 6.765 118.875 6.965 ; 
        LAYER Metal3 ;
            RECT 85.51 3.345 85.71 7.01 ; 
            RECT 89.65 3.895 89.85 7.01 ; 
            RECT 104.83 4.445 105.03 7.01 ; 
    END 
END mirror_hvp_w4u_l4u_ng4_cas_w2u_l1u_ng2_n5x5_cc_d1_r0p5u 
END LIBRARY 

