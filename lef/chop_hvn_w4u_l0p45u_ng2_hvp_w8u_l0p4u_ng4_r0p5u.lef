VERSION 5.8 ; 
MACRO chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u
    CLASS BLOCK  ;
    FOREIGN chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 50.305 BY 22.05 ;
    PIN INP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.68 2.695 1.84 4.695 ; 
                RECT 1.68 1.995 1.84 2.695 ; 
                RECT 3.34 2.695 3.5 4.695 ; 
                RECT 3.34 1.995 3.5 2.695 ; 
                RECT 1.68 1.995 3.5 2.255 ; 
                RECT 1.655 1.3 1.865 2.255 ; 
                RECT 17.1 2.695 17.26 4.695 ; 
                RECT 17.1 1.995 17.26 2.695 ; 
                RECT 18.76 2.695 18.92 4.695 ; 
                RECT 18.76 1.995 18.92 2.695 ; 
                RECT 17.1 1.995 18.92 2.255 ; 
                RECT 17.075 1.3 17.285 2.255 ; 
                RECT 1.7 14.705 1.86 16.705 ; 
                RECT 1.7 14.005 1.86 14.705 ; 
                RECT 3.26 14.705 3.42 16.705 ; 
                RECT 3.26 14.005 3.42 14.705 ; 
                RECT 4.82 14.705 4.98 16.705 ; 
                RECT 4.82 14.005 4.98 14.705 ; 
                RECT 1.7 14.005 4.98 14.265 ; 
                RECT 1.675 13.31 1.885 14.265 ; 
                RECT 24.34 14.705 24.5 16.705 ; 
                RECT 24.34 14.005 24.5 14.705 ; 
                RECT 25.9 14.705 26.06 16.705 ; 
                RECT 25.9 14.005 26.06 14.705 ; 
                RECT 27.46 14.705 27.62 16.705 ; 
                RECT 27.46 14.005 27.62 14.705 ; 
                RECT 24.34 14.005 27.62 14.265 ; 
                RECT 24.315 13.31 24.525 14.265 ; 
            LAYER Metal2 ;
                RECT 1.615 1.295 46.805 1.595 ; 
                RECT 1.635 13.305 46.805 13.605 ; 
            LAYER Metal3 ;
                RECT 46.56 1.3 46.76 13.6 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 2.695 9.55 4.695 ; 
                RECT 9.39 1.995 9.55 2.695 ; 
                RECT 11.05 2.695 11.21 4.695 ; 
                RECT 11.05 1.995 11.21 2.695 ; 
                RECT 9.39 1.995 11.21 2.255 ; 
                RECT 9.365 0.75 9.575 2.255 ; 
                RECT 24.81 2.695 24.97 4.695 ; 
                RECT 24.81 1.995 24.97 2.695 ; 
                RECT 26.47 2.695 26.63 4.695 ; 
                RECT 26.47 1.995 26.63 2.695 ; 
                RECT 24.81 1.995 26.63 2.255 ; 
                RECT 24.785 0.75 24.995 2.255 ; 
                RECT 13.02 14.705 13.18 16.705 ; 
                RECT 13.02 14.005 13.18 14.705 ; 
                RECT 14.58 14.705 14.74 16.705 ; 
                RECT 14.58 14.005 14.74 14.705 ; 
                RECT 16.14 14.705 16.3 16.705 ; 
                RECT 16.14 14.005 16.3 14.705 ; 
                RECT 13.02 14.005 16.3 14.265 ; 
                RECT 12.995 12.76 13.205 14.265 ; 
                RECT 35.66 14.705 35.82 16.705 ; 
                RECT 35.66 14.005 35.82 14.705 ; 
                RECT 37.22 14.705 37.38 16.705 ; 
                RECT 37.22 14.005 37.38 14.705 ; 
                RECT 38.78 14.705 38.94 16.705 ; 
                RECT 38.78 14.005 38.94 14.705 ; 
                RECT 35.66 14.005 38.94 14.265 ; 
                RECT 35.635 12.76 35.845 14.265 ; 
            LAYER Metal2 ;
                RECT 9.325 0.745 47.305 1.045 ; 
                RECT 12.955 12.755 47.305 13.055 ; 
            LAYER Metal3 ;
                RECT 47.06 0.75 47.26 13.05 ; 
        END 
    END INN 
    PIN OUTP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.51 2.695 2.67 4.695 ; 
                RECT 2.51 4.695 2.67 5.635 ; 
                RECT 2.51 5.375 2.67 5.635 ; 
                RECT 2.485 5.375 2.695 6.33 ; 
                RECT 6.34 2.695 6.5 3.695 ; 
                RECT 6.34 3.695 6.5 4.635 ; 
                RECT 6.34 4.375 6.5 4.635 ; 
                RECT 6.315 4.375 6.525 6.33 ; 
                RECT 5.51 2.695 5.67 3.695 ; 
                RECT 5.51 1.995 5.67 2.695 ; 
                RECT 7.17 2.695 7.33 3.695 ; 
                RECT 7.17 1.995 7.33 2.695 ; 
                RECT 5.51 1.995 7.33 2.255 ; 
                RECT 7.51 1.995 7.72 4.635 ; 
                RECT 5.51 1.995 7.72 2.255 ; 
                RECT 6.34 4.375 7.72 4.635 ; 
                RECT 25.64 2.695 25.8 4.695 ; 
                RECT 25.64 4.695 25.8 5.635 ; 
                RECT 25.64 5.375 25.8 5.635 ; 
                RECT 25.615 5.375 25.825 6.33 ; 
                RECT 29.47 2.695 29.63 3.695 ; 
                RECT 29.47 3.695 29.63 4.635 ; 
                RECT 29.47 4.375 29.63 4.635 ; 
                RECT 29.445 4.375 29.655 6.33 ; 
                RECT 28.64 2.695 28.8 3.695 ; 
                RECT 28.64 1.995 28.8 2.695 ; 
                RECT 30.3 2.695 30.46 3.695 ; 
                RECT 30.3 1.995 30.46 2.695 ; 
                RECT 28.64 1.995 30.46 2.255 ; 
                RECT 30.64 1.995 30.85 4.635 ; 
                RECT 28.64 1.995 30.85 2.255 ; 
                RECT 29.47 4.375 30.85 4.635 ; 
                RECT 2.48 14.705 2.64 16.705 ; 
                RECT 2.48 16.705 2.64 17.645 ; 
                RECT 4.04 14.705 4.2 16.705 ; 
                RECT 4.04 16.705 4.2 17.645 ; 
                RECT 2.48 17.385 4.2 17.645 ; 
                RECT 2.455 17.385 2.665 18.34 ; 
                RECT 8.14 14.705 8.3 15.705 ; 
                RECT 8.14 15.705 8.3 16.645 ; 
                RECT 9.7 14.705 9.86 15.705 ; 
                RECT 9.7 15.705 9.86 16.645 ; 
                RECT 8.14 16.385 9.86 16.645 ; 
                RECT 8.115 16.385 8.325 18.34 ; 
                RECT 7.36 14.705 7.52 15.705 ; 
                RECT 7.36 14.005 7.52 14.705 ; 
                RECT 8.92 14.705 9.08 15.705 ; 
                RECT 8.92 14.005 9.08 14.705 ; 
                RECT 10.48 14.705 10.64 15.705 ; 
                RECT 10.48 14.005 10.64 14.705 ; 
                RECT 7.36 14.005 10.64 14.265 ; 
                RECT 10.82 14.005 11.03 16.645 ; 
                RECT 7.36 14.005 11.03 14.265 ; 
                RECT 8.14 16.385 11.03 16.645 ; 
                RECT 36.44 14.705 36.6 16.705 ; 
                RECT 36.44 16.705 36.6 17.645 ; 
                RECT 38 14.705 38.16 16.705 ; 
                RECT 38 16.705 38.16 17.645 ; 
                RECT 36.44 17.385 38.16 17.645 ; 
                RECT 36.415 17.385 36.625 18.34 ; 
                RECT 42.1 14.705 42.26 15.705 ; 
                RECT 42.1 15.705 42.26 16.645 ; 
                RECT 43.66 14.705 43.82 15.705 ; 
                RECT 43.66 15.705 43.82 16.645 ; 
                RECT 42.1 16.385 43.82 16.645 ; 
                RECT 42.075 16.385 42.285 18.34 ; 
                RECT 41.32 14.705 41.48 15.705 ; 
                RECT 41.32 14.005 41.48 14.705 ; 
                RECT 42.88 14.705 43.04 15.705 ; 
                RECT 42.88 14.005 43.04 14.705 ; 
                RECT 44.44 14.705 44.6 15.705 ; 
                RECT 44.44 14.005 44.6 14.705 ; 
                RECT 41.32 14.005 44.6 14.265 ; 
                RECT 44.78 14.005 44.99 16.645 ; 
                RECT 41.32 14.005 44.99 14.265 ; 
                RECT 42.1 16.385 44.99 16.645 ; 
            LAYER Metal2 ;
                RECT 2.445 6.035 47.805 6.335 ; 
                RECT 2.415 18.045 47.805 18.345 ; 
            LAYER Metal3 ;
                RECT 47.56 6.04 47.76 18.34 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.22 2.695 10.38 4.695 ; 
                RECT 10.22 4.695 10.38 5.635 ; 
                RECT 10.22 5.375 10.38 5.635 ; 
                RECT 10.195 5.375 10.405 6.88 ; 
                RECT 14.05 2.695 14.21 3.695 ; 
                RECT 14.05 3.695 14.21 4.635 ; 
                RECT 14.05 4.375 14.21 4.635 ; 
                RECT 14.025 4.375 14.235 6.88 ; 
                RECT 13.22 2.695 13.38 3.695 ; 
                RECT 13.22 1.995 13.38 2.695 ; 
                RECT 14.88 2.695 15.04 3.695 ; 
                RECT 14.88 1.995 15.04 2.695 ; 
                RECT 13.22 1.995 15.04 2.255 ; 
                RECT 15.22 1.995 15.43 4.635 ; 
                RECT 13.22 1.995 15.43 2.255 ; 
                RECT 14.05 4.375 15.43 4.635 ; 
                RECT 17.93 2.695 18.09 4.695 ; 
                RECT 17.93 4.695 18.09 5.635 ; 
                RECT 17.93 5.375 18.09 5.635 ; 
                RECT 17.905 5.375 18.115 6.88 ; 
                RECT 21.76 2.695 21.92 3.695 ; 
                RECT 21.76 3.695 21.92 4.635 ; 
                RECT 21.76 4.375 21.92 4.635 ; 
                RECT 21.735 4.375 21.945 6.88 ; 
                RECT 20.93 2.695 21.09 3.695 ; 
                RECT 20.93 1.995 21.09 2.695 ; 
                RECT 22.59 2.695 22.75 3.695 ; 
                RECT 22.59 1.995 22.75 2.695 ; 
                RECT 20.93 1.995 22.75 2.255 ; 
                RECT 22.93 1.995 23.14 4.635 ; 
                RECT 20.93 1.995 23.14 2.255 ; 
                RECT 21.76 4.375 23.14 4.635 ; 
                RECT 13.8 14.705 13.96 16.705 ; 
                RECT 13.8 16.705 13.96 17.645 ; 
                RECT 15.36 14.705 15.52 16.705 ; 
                RECT 15.36 16.705 15.52 17.645 ; 
                RECT 13.8 17.385 15.52 17.645 ; 
                RECT 13.775 17.385 13.985 18.89 ; 
                RECT 19.46 14.705 19.62 15.705 ; 
                RECT 19.46 15.705 19.62 16.645 ; 
                RECT 21.02 14.705 21.18 15.705 ; 
                RECT 21.02 15.705 21.18 16.645 ; 
                RECT 19.46 16.385 21.18 16.645 ; 
                RECT 19.435 16.385 19.645 18.89 ; 
                RECT 18.68 14.705 18.84 15.705 ; 
                RECT 18.68 14.005 18.84 14.705 ; 
                RECT 20.24 14.705 20.4 15.705 ; 
                RECT 20.24 14.005 20.4 14.705 ; 
                RECT 21.8 14.705 21.96 15.705 ; 
                RECT 21.8 14.005 21.96 14.705 ; 
                RECT 18.68 14.005 21.96 14.265 ; 
                RECT 22.14 14.005 22.35 16.645 ; 
                RECT 18.68 14.005 22.35 14.265 ; 
                RECT 19.46 16.385 22.35 16.645 ; 
                RECT 25.12 14.705 25.28 16.705 ; 
                RECT 25.12 16.705 25.28 17.645 ; 
                RECT 26.68 14.705 26.84 16.705 ; 
                RECT 26.68 16.705 26.84 17.645 ; 
                RECT 25.12 17.385 26.84 17.645 ; 
                RECT 25.095 17.385 25.305 18.89 ; 
                RECT 30.78 14.705 30.94 15.705 ; 
                RECT 30.78 15.705 30.94 16.645 ; 
                RECT 32.34 14.705 32.5 15.705 ; 
                RECT 32.34 15.705 32.5 16.645 ; 
                RECT 30.78 16.385 32.5 16.645 ; 
                RECT 30.755 16.385 30.965 18.89 ; 
                RECT 30 14.705 30.16 15.705 ; 
                RECT 30 14.005 30.16 14.705 ; 
                RECT 31.56 14.705 31.72 15.705 ; 
                RECT 31.56 14.005 31.72 14.705 ; 
                RECT 33.12 14.705 33.28 15.705 ; 
                RECT 33.12 14.005 33.28 14.705 ; 
                RECT 30 14.005 33.28 14.265 ; 
                RECT 33.46 14.005 33.67 16.645 ; 
                RECT 30 14.005 33.67 14.265 ; 
                RECT 30.78 16.385 33.67 16.645 ; 
            LAYER Metal2 ;
                RECT 10.155 6.585 48.305 6.885 ; 
                RECT 13.735 18.595 48.305 18.895 ; 
            LAYER Metal3 ;
                RECT 48.06 6.59 48.26 18.89 ; 
        END 
    END OUTN 
    PIN PH1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.01 4.865 1.33 5.185 ; 
                RECT 1.065 4.865 1.275 7.43 ; 
                RECT 8.72 4.865 9.04 5.185 ; 
                RECT 8.775 4.865 8.985 7.43 ; 
                RECT 6.69 15.875 7.01 16.195 ; 
                RECT 6.745 15.875 6.955 19.44 ; 
                RECT 18.01 15.875 18.33 16.195 ; 
                RECT 18.065 15.875 18.275 19.44 ; 
            LAYER Metal2 ;
                RECT 1.025 7.135 48.805 7.435 ; 
                RECT 6.705 19.145 48.805 19.445 ; 
            LAYER Metal3 ;
                RECT 48.56 7.14 48.76 19.44 ; 
        END 
    END PH1 
    PIN PH1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.84 3.865 5.16 4.185 ; 
                RECT 4.895 3.865 5.105 7.98 ; 
                RECT 12.55 3.865 12.87 4.185 ; 
                RECT 12.605 3.865 12.815 7.98 ; 
                RECT 1.03 16.875 1.35 17.195 ; 
                RECT 1.085 16.875 1.295 19.99 ; 
                RECT 12.35 16.875 12.67 17.195 ; 
                RECT 12.405 16.875 12.615 19.99 ; 
            LAYER Metal2 ;
                RECT 4.855 7.685 49.305 7.985 ; 
                RECT 1.045 19.695 49.305 19.995 ; 
            LAYER Metal3 ;
                RECT 49.06 7.69 49.26 19.99 ; 
        END 
    END PH1B 
    PIN PH2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.43 4.865 16.75 5.185 ; 
                RECT 16.485 4.865 16.695 8.53 ; 
                RECT 24.14 4.865 24.46 5.185 ; 
                RECT 24.195 4.865 24.405 8.53 ; 
                RECT 29.33 15.875 29.65 16.195 ; 
                RECT 29.385 15.875 29.595 20.54 ; 
                RECT 40.65 15.875 40.97 16.195 ; 
                RECT 40.705 15.875 40.915 20.54 ; 
            LAYER Metal2 ;
                RECT 16.445 8.235 49.805 8.535 ; 
                RECT 29.345 20.245 49.805 20.545 ; 
            LAYER Metal3 ;
                RECT 49.56 8.24 49.76 20.54 ; 
        END 
    END PH2 
    PIN PH2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 20.26 3.865 20.58 4.185 ; 
                RECT 20.315 3.865 20.525 9.08 ; 
                RECT 27.97 3.865 28.29 4.185 ; 
                RECT 28.025 3.865 28.235 9.08 ; 
                RECT 23.67 16.875 23.99 17.195 ; 
                RECT 23.725 16.875 23.935 21.09 ; 
                RECT 34.99 16.875 35.31 17.195 ; 
                RECT 35.045 16.875 35.255 21.09 ; 
            LAYER Metal2 ;
                RECT 20.275 8.785 50.305 9.085 ; 
                RECT 23.685 20.795 50.305 21.095 ; 
            LAYER Metal3 ;
                RECT 50.06 8.79 50.26 21.09 ; 
        END 
    END PH2B 
    PIN VDD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 12.04 46.06 12.54 ; 
                RECT 0.24 21.31 46.06 21.81 ; 
                RECT 0.24 12.54 0.74 21.31 ; 
                RECT 45.56 12.54 46.06 21.31 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.29 0.03 31.57 0.53 ; 
                RECT 0.29 9.3 31.57 9.8 ; 
                RECT 0.29 0.53 0.79 9.3 ; 
                RECT 31.07 0.53 31.57 9.3 ; 
        END 
    END VSS 
END chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u 
END LIBRARY 

