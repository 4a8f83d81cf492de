VERSION 5.8 ; 
MACRO chop_hvn_w1u_l0p45u_ng1_hvp_w2u_l0p4u_ng1_r0p5u
    CLASS BLOCK  ;
    FOREIGN chop_hvn_w1u_l0p45u_ng1_hvp_w2u_l0p4u_ng1_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 31.585 BY 21.05 ;
    PIN INP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.68 2.695 1.84 3.695 ; 
                RECT 1.68 1.995 1.84 2.695 ; 
                RECT 1.68 1.995 1.84 2.255 ; 
                RECT 1.655 1.3 1.865 2.255 ; 
                RECT 13.78 2.695 13.94 3.695 ; 
                RECT 13.78 1.995 13.94 2.695 ; 
                RECT 13.78 1.995 13.94 2.255 ; 
                RECT 13.755 1.3 13.965 2.255 ; 
                RECT 1.7 13.705 1.86 15.705 ; 
                RECT 1.7 13.005 1.86 13.705 ; 
                RECT 1.7 13.005 1.86 13.265 ; 
                RECT 1.675 12.31 1.885 13.265 ; 
                RECT 14.98 13.705 15.14 15.705 ; 
                RECT 14.98 13.005 15.14 13.705 ; 
                RECT 14.98 13.005 15.14 13.265 ; 
                RECT 14.955 12.31 15.165 13.265 ; 
            LAYER Metal2 ;
                RECT 1.615 1.295 28.085 1.595 ; 
                RECT 1.635 12.305 28.085 12.605 ; 
            LAYER Metal3 ;
                RECT 27.84 1.3 28.04 12.6 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.73 2.695 7.89 3.695 ; 
                RECT 7.73 1.995 7.89 2.695 ; 
                RECT 7.73 1.995 7.89 2.255 ; 
                RECT 7.705 0.75 7.915 2.255 ; 
                RECT 19.83 2.695 19.99 3.695 ; 
                RECT 19.83 1.995 19.99 2.695 ; 
                RECT 19.83 1.995 19.99 2.255 ; 
                RECT 19.805 0.75 20.015 2.255 ; 
                RECT 8.34 13.705 8.5 15.705 ; 
                RECT 8.34 13.005 8.5 13.705 ; 
                RECT 8.34 13.005 8.5 13.265 ; 
                RECT 8.315 11.76 8.525 13.265 ; 
                RECT 21.62 13.705 21.78 15.705 ; 
                RECT 21.62 13.005 21.78 13.705 ; 
                RECT 21.62 13.005 21.78 13.265 ; 
                RECT 21.595 11.76 21.805 13.265 ; 
            LAYER Metal2 ;
                RECT 7.665 0.745 28.585 1.045 ; 
                RECT 8.275 11.755 28.585 12.055 ; 
            LAYER Metal3 ;
                RECT 28.34 0.75 28.54 12.05 ; 
        END 
    END INN 
    PIN OUTP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.51 2.695 2.67 3.695 ; 
                RECT 2.51 3.695 2.67 4.635 ; 
                RECT 2.51 4.375 2.67 4.635 ; 
                RECT 2.485 4.375 2.695 5.33 ; 
                RECT 5.51 2.695 5.67 3.195 ; 
                RECT 5.51 3.195 5.67 4.135 ; 
                RECT 5.51 3.875 5.67 4.135 ; 
                RECT 5.485 3.875 5.695 5.33 ; 
                RECT 4.68 2.695 4.84 3.195 ; 
                RECT 4.68 1.995 4.84 2.695 ; 
                RECT 4.68 1.995 4.84 2.255 ; 
                RECT 5.85 1.995 6.06 4.135 ; 
                RECT 4.68 1.995 6.06 2.255 ; 
                RECT 5.51 3.875 6.06 4.135 ; 
                RECT 20.66 2.695 20.82 3.695 ; 
                RECT 20.66 3.695 20.82 4.635 ; 
                RECT 20.66 4.375 20.82 4.635 ; 
                RECT 20.635 4.375 20.845 5.33 ; 
                RECT 23.66 2.695 23.82 3.195 ; 
                RECT 23.66 3.195 23.82 4.135 ; 
                RECT 23.66 3.875 23.82 4.135 ; 
                RECT 23.635 3.875 23.845 5.33 ; 
                RECT 22.83 2.695 22.99 3.195 ; 
                RECT 22.83 1.995 22.99 2.695 ; 
                RECT 22.83 1.995 22.99 2.255 ; 
                RECT 24 1.995 24.21 4.135 ; 
                RECT 22.83 1.995 24.21 2.255 ; 
                RECT 23.66 3.875 24.21 4.135 ; 
                RECT 2.48 13.705 2.64 15.705 ; 
                RECT 2.48 15.705 2.64 16.645 ; 
                RECT 2.48 16.385 2.64 16.645 ; 
                RECT 2.455 16.385 2.665 17.34 ; 
                RECT 5.8 13.705 5.96 14.705 ; 
                RECT 5.8 14.705 5.96 15.645 ; 
                RECT 5.8 15.385 5.96 15.645 ; 
                RECT 5.775 15.385 5.985 17.34 ; 
                RECT 5.02 13.705 5.18 14.705 ; 
                RECT 5.02 13.005 5.18 13.705 ; 
                RECT 5.02 13.005 5.18 13.265 ; 
                RECT 6.14 13.005 6.35 15.645 ; 
                RECT 5.02 13.005 6.35 13.265 ; 
                RECT 5.8 15.385 6.35 15.645 ; 
                RECT 22.4 13.705 22.56 15.705 ; 
                RECT 22.4 15.705 22.56 16.645 ; 
                RECT 22.4 16.385 22.56 16.645 ; 
                RECT 22.375 16.385 22.585 17.34 ; 
                RECT 25.72 13.705 25.88 14.705 ; 
                RECT 25.72 14.705 25.88 15.645 ; 
                RECT 25.72 15.385 25.88 15.645 ; 
                RECT 25.695 15.385 25.905 17.34 ; 
                RECT 24.94 13.705 25.1 14.705 ; 
                RECT 24.94 13.005 25.1 13.705 ; 
                RECT 24.94 13.005 25.1 13.265 ; 
                RECT 26.06 13.005 26.27 15.645 ; 
                RECT 24.94 13.005 26.27 13.265 ; 
                RECT 25.72 15.385 26.27 15.645 ; 
            LAYER Metal2 ;
                RECT 2.445 5.035 29.085 5.335 ; 
                RECT 2.415 17.045 29.085 17.345 ; 
            LAYER Metal3 ;
                RECT 28.84 5.04 29.04 17.34 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.56 2.695 8.72 3.695 ; 
                RECT 8.56 3.695 8.72 4.635 ; 
                RECT 8.56 4.375 8.72 4.635 ; 
                RECT 8.535 4.375 8.745 5.88 ; 
                RECT 11.56 2.695 11.72 3.195 ; 
                RECT 11.56 3.195 11.72 4.135 ; 
                RECT 11.56 3.875 11.72 4.135 ; 
                RECT 11.535 3.875 11.745 5.88 ; 
                RECT 10.73 2.695 10.89 3.195 ; 
                RECT 10.73 1.995 10.89 2.695 ; 
                RECT 10.73 1.995 10.89 2.255 ; 
                RECT 11.9 1.995 12.11 4.135 ; 
                RECT 10.73 1.995 12.11 2.255 ; 
                RECT 11.56 3.875 12.11 4.135 ; 
                RECT 14.61 2.695 14.77 3.695 ; 
                RECT 14.61 3.695 14.77 4.635 ; 
                RECT 14.61 4.375 14.77 4.635 ; 
                RECT 14.585 4.375 14.795 5.88 ; 
                RECT 17.61 2.695 17.77 3.195 ; 
                RECT 17.61 3.195 17.77 4.135 ; 
                RECT 17.61 3.875 17.77 4.135 ; 
                RECT 17.585 3.875 17.795 5.88 ; 
                RECT 16.78 2.695 16.94 3.195 ; 
                RECT 16.78 1.995 16.94 2.695 ; 
                RECT 16.78 1.995 16.94 2.255 ; 
                RECT 17.95 1.995 18.16 4.135 ; 
                RECT 16.78 1.995 18.16 2.255 ; 
                RECT 17.61 3.875 18.16 4.135 ; 
                RECT 9.12 13.705 9.28 15.705 ; 
                RECT 9.12 15.705 9.28 16.645 ; 
                RECT 9.12 16.385 9.28 16.645 ; 
                RECT 9.095 16.385 9.305 17.89 ; 
                RECT 12.44 13.705 12.6 14.705 ; 
                RECT 12.44 14.705 12.6 15.645 ; 
                RECT 12.44 15.385 12.6 15.645 ; 
                RECT 12.415 15.385 12.625 17.89 ; 
                RECT 11.66 13.705 11.82 14.705 ; 
                RECT 11.66 13.005 11.82 13.705 ; 
                RECT 11.66 13.005 11.82 13.265 ; 
                RECT 12.78 13.005 12.99 15.645 ; 
                RECT 11.66 13.005 12.99 13.265 ; 
                RECT 12.44 15.385 12.99 15.645 ; 
                RECT 15.76 13.705 15.92 15.705 ; 
                RECT 15.76 15.705 15.92 16.645 ; 
                RECT 15.76 16.385 15.92 16.645 ; 
                RECT 15.735 16.385 15.945 17.89 ; 
                RECT 19.08 13.705 19.24 14.705 ; 
                RECT 19.08 14.705 19.24 15.645 ; 
                RECT 19.08 15.385 19.24 15.645 ; 
                RECT 19.055 15.385 19.265 17.89 ; 
                RECT 18.3 13.705 18.46 14.705 ; 
                RECT 18.3 13.005 18.46 13.705 ; 
                RECT 18.3 13.005 18.46 13.265 ; 
                RECT 19.42 13.005 19.63 15.645 ; 
                RECT 18.3 13.005 19.63 13.265 ; 
                RECT 19.08 15.385 19.63 15.645 ; 
            LAYER Metal2 ;
                RECT 8.495 5.585 29.585 5.885 ; 
                RECT 9.055 17.595 29.585 17.895 ; 
            LAYER Metal3 ;
                RECT 29.34 5.59 29.54 17.89 ; 
        END 
    END OUTN 
    PIN PH1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 3.865 1.33 4.185 ; 
                RECT 1.065 3.865 1.275 6.43 ; 
                RECT 7.06 3.865 7.38 4.185 ; 
                RECT 7.115 3.865 7.325 6.43 ; 
                RECT 4.35 14.875 4.67 15.195 ; 
                RECT 4.405 14.875 4.615 18.44 ; 
                RECT 10.99 14.875 11.31 15.195 ; 
                RECT 11.045 14.875 11.255 18.44 ; 
            LAYER Metal2 ;
                RECT 1.025 6.135 30.085 6.435 ; 
                RECT 4.365 18.145 30.085 18.445 ; 
            LAYER Metal3 ;
                RECT 29.84 6.14 30.04 18.44 ; 
        END 
    END PH1 
    PIN PH1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.01 3.365 4.33 3.685 ; 
                RECT 4.065 3.365 4.275 6.98 ; 
                RECT 10.06 3.365 10.38 3.685 ; 
                RECT 10.115 3.365 10.325 6.98 ; 
                RECT 1.03 15.875 1.35 16.195 ; 
                RECT 1.085 15.875 1.295 18.99 ; 
                RECT 7.67 15.875 7.99 16.195 ; 
                RECT 7.725 15.875 7.935 18.99 ; 
            LAYER Metal2 ;
                RECT 4.025 6.685 30.585 6.985 ; 
                RECT 1.045 18.695 30.585 18.995 ; 
            LAYER Metal3 ;
                RECT 30.34 6.69 30.54 18.99 ; 
        END 
    END PH1B 
    PIN PH2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.11 3.865 13.43 4.185 ; 
                RECT 13.165 3.865 13.375 7.53 ; 
                RECT 19.16 3.865 19.48 4.185 ; 
                RECT 19.215 3.865 19.425 7.53 ; 
                RECT 17.63 14.875 17.95 15.195 ; 
                RECT 17.685 14.875 17.895 19.54 ; 
                RECT 24.27 14.875 24.59 15.195 ; 
                RECT 24.325 14.875 24.535 19.54 ; 
            LAYER Metal2 ;
                RECT 13.125 7.235 31.085 7.535 ; 
                RECT 17.645 19.245 31.085 19.545 ; 
            LAYER Metal3 ;
                RECT 30.84 7.24 31.04 19.54 ; 
        END 
    END PH2 
    PIN PH2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.11 3.365 16.43 3.685 ; 
                RECT 16.165 3.365 16.375 8.08 ; 
                RECT 22.16 3.365 22.48 3.685 ; 
                RECT 22.215 3.365 22.425 8.08 ; 
                RECT 14.31 15.875 14.63 16.195 ; 
                RECT 14.365 15.875 14.575 20.09 ; 
                RECT 20.95 15.875 21.27 16.195 ; 
                RECT 21.005 15.875 21.215 20.09 ; 
            LAYER Metal2 ;
                RECT 16.125 7.785 31.585 8.085 ; 
                RECT 14.325 19.795 31.585 20.095 ; 
            LAYER Metal3 ;
                RECT 31.34 7.79 31.54 20.09 ; 
        END 
    END PH2B 
    PIN VDD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 11.04 27.34 11.54 ; 
                RECT 0.24 20.31 27.34 20.81 ; 
                RECT 0.24 11.54 0.74 20.31 ; 
                RECT 26.84 11.54 27.34 20.31 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.29 0.03 24.93 0.53 ; 
                RECT 0.29 8.3 24.93 8.8 ; 
                RECT 0.29 0.53 0.79 8.3 ; 
                RECT 24.43 0.53 24.93 8.3 ; 
        END 
    END VSS 
END chop_hvn_w1u_l0p45u_ng1_hvp_w2u_l0p4u_ng1_r0p5u 
END LIBRARY 

