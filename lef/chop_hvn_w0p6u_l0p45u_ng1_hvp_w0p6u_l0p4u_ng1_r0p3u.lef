VERSION 5.8 ; 
MACRO chop_hvn_w0p6u_l0p45u_ng1_hvp_w0p6u_l0p4u_ng1_r0p3u
    CLASS BLOCK  ;
    FOREIGN chop_hvn_w0p6u_l0p45u_ng1_hvp_w0p6u_l0p4u_ng1_r0p3u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 31.185 BY 18.29 ;
    PIN INP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.48 2.455 1.64 3.055 ; 
                RECT 1.48 1.755 1.64 2.455 ; 
                RECT 1.48 1.755 1.64 2.015 ; 
                RECT 1.455 1.06 1.665 2.015 ; 
                RECT 13.58 2.455 13.74 3.055 ; 
                RECT 13.58 1.755 13.74 2.455 ; 
                RECT 13.58 1.755 13.74 2.015 ; 
                RECT 13.555 1.06 13.765 2.015 ; 
                RECT 1.5 12.585 1.66 13.185 ; 
                RECT 1.5 11.885 1.66 12.585 ; 
                RECT 1.5 11.885 1.66 12.145 ; 
                RECT 1.475 11.19 1.685 12.145 ; 
                RECT 14.78 12.585 14.94 13.185 ; 
                RECT 14.78 11.885 14.94 12.585 ; 
                RECT 14.78 11.885 14.94 12.145 ; 
                RECT 14.755 11.19 14.965 12.145 ; 
            LAYER Metal2 ;
                RECT 1.415 1.055 27.685 1.355 ; 
                RECT 1.435 11.185 27.685 11.485 ; 
            LAYER Metal3 ;
                RECT 27.44 1.06 27.64 11.48 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.53 2.455 7.69 3.055 ; 
                RECT 7.53 1.755 7.69 2.455 ; 
                RECT 7.53 1.755 7.69 2.015 ; 
                RECT 7.505 0.51 7.715 2.015 ; 
                RECT 19.63 2.455 19.79 3.055 ; 
                RECT 19.63 1.755 19.79 2.455 ; 
                RECT 19.63 1.755 19.79 2.015 ; 
                RECT 19.605 0.51 19.815 2.015 ; 
                RECT 8.14 12.585 8.3 13.185 ; 
                RECT 8.14 11.885 8.3 12.585 ; 
                RECT 8.14 11.885 8.3 12.145 ; 
                RECT 8.115 10.64 8.325 12.145 ; 
                RECT 21.42 12.585 21.58 13.185 ; 
                RECT 21.42 11.885 21.58 12.585 ; 
                RECT 21.42 11.885 21.58 12.145 ; 
                RECT 21.395 10.64 21.605 12.145 ; 
            LAYER Metal2 ;
                RECT 7.465 0.505 28.185 0.805 ; 
                RECT 8.075 10.635 28.185 10.935 ; 
            LAYER Metal3 ;
                RECT 27.94 0.51 28.14 10.93 ; 
        END 
    END INN 
    PIN OUTP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.31 2.455 2.47 3.055 ; 
                RECT 2.31 3.055 2.47 3.995 ; 
                RECT 2.31 3.735 2.47 3.995 ; 
                RECT 2.285 3.735 2.495 4.69 ; 
                RECT 5.31 2.455 5.47 2.755 ; 
                RECT 5.31 2.755 5.47 3.695 ; 
                RECT 5.31 3.435 5.47 3.695 ; 
                RECT 5.285 3.435 5.495 4.69 ; 
                RECT 4.48 2.455 4.64 2.755 ; 
                RECT 4.48 1.755 4.64 2.455 ; 
                RECT 4.48 1.755 4.64 2.015 ; 
                RECT 5.65 1.755 5.86 3.695 ; 
                RECT 4.48 1.755 5.86 2.015 ; 
                RECT 5.31 3.435 5.86 3.695 ; 
                RECT 20.46 2.455 20.62 3.055 ; 
                RECT 20.46 3.055 20.62 3.995 ; 
                RECT 20.46 3.735 20.62 3.995 ; 
                RECT 20.435 3.735 20.645 4.69 ; 
                RECT 23.46 2.455 23.62 2.755 ; 
                RECT 23.46 2.755 23.62 3.695 ; 
                RECT 23.46 3.435 23.62 3.695 ; 
                RECT 23.435 3.435 23.645 4.69 ; 
                RECT 22.63 2.455 22.79 2.755 ; 
                RECT 22.63 1.755 22.79 2.455 ; 
                RECT 22.63 1.755 22.79 2.015 ; 
                RECT 23.8 1.755 24.01 3.695 ; 
                RECT 22.63 1.755 24.01 2.015 ; 
                RECT 23.46 3.435 24.01 3.695 ; 
                RECT 2.28 12.585 2.44 13.185 ; 
                RECT 2.28 13.185 2.44 14.125 ; 
                RECT 2.28 13.865 2.44 14.125 ; 
                RECT 2.255 13.865 2.465 14.82 ; 
                RECT 5.6 12.585 5.76 12.885 ; 
                RECT 5.6 12.885 5.76 13.825 ; 
                RECT 5.6 13.565 5.76 13.825 ; 
                RECT 5.575 13.565 5.785 14.82 ; 
                RECT 4.82 12.585 4.98 12.885 ; 
                RECT 4.82 11.885 4.98 12.585 ; 
                RECT 4.82 11.885 4.98 12.145 ; 
                RECT 5.94 11.885 6.15 13.825 ; 
                RECT 4.82 11.885 6.15 12.145 ; 
                RECT 5.6 13.565 6.15 13.825 ; 
                RECT 22.2 12.585 22.36 13.185 ; 
                RECT 22.2 13.185 22.36 14.125 ; 
                RECT 22.2 13.865 22.36 14.125 ; 
                RECT 22.175 13.865 22.385 14.82 ; 
                RECT 25.52 12.585 25.68 12.885 ; 
                RECT 25.52 12.885 25.68 13.825 ; 
                RECT 25.52 13.565 25.68 13.825 ; 
                RECT 25.495 13.565 25.705 14.82 ; 
                RECT 24.74 12.585 24.9 12.885 ; 
                RECT 24.74 11.885 24.9 12.585 ; 
                RECT 24.74 11.885 24.9 12.145 ; 
                RECT 25.86 11.885 26.07 13.825 ; 
                RECT 24.74 11.885 26.07 12.145 ; 
                RECT 25.52 13.565 26.07 13.825 ; 
            LAYER Metal2 ;
                RECT 2.245 4.395 28.685 4.695 ; 
                RECT 2.215 14.525 28.685 14.825 ; 
            LAYER Metal3 ;
                RECT 28.44 4.4 28.64 14.82 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.36 2.455 8.52 3.055 ; 
                RECT 8.36 3.055 8.52 3.995 ; 
                RECT 8.36 3.735 8.52 3.995 ; 
                RECT 8.335 3.735 8.545 5.24 ; 
                RECT 11.36 2.455 11.52 2.755 ; 
                RECT 11.36 2.755 11.52 3.695 ; 
                RECT 11.36 3.435 11.52 3.695 ; 
                RECT 11.335 3.435 11.545 5.24 ; 
                RECT 10.53 2.455 10.69 2.755 ; 
                RECT 10.53 1.755 10.69 2.455 ; 
                RECT 10.53 1.755 10.69 2.015 ; 
                RECT 11.7 1.755 11.91 3.695 ; 
                RECT 10.53 1.755 11.91 2.015 ; 
                RECT 11.36 3.435 11.91 3.695 ; 
                RECT 14.41 2.455 14.57 3.055 ; 
                RECT 14.41 3.055 14.57 3.995 ; 
                RECT 14.41 3.735 14.57 3.995 ; 
                RECT 14.385 3.735 14.595 5.24 ; 
                RECT 17.41 2.455 17.57 2.755 ; 
                RECT 17.41 2.755 17.57 3.695 ; 
                RECT 17.41 3.435 17.57 3.695 ; 
                RECT 17.385 3.435 17.595 5.24 ; 
                RECT 16.58 2.455 16.74 2.755 ; 
                RECT 16.58 1.755 16.74 2.455 ; 
                RECT 16.58 1.755 16.74 2.015 ; 
                RECT 17.75 1.755 17.96 3.695 ; 
                RECT 16.58 1.755 17.96 2.015 ; 
                RECT 17.41 3.435 17.96 3.695 ; 
                RECT 8.92 12.585 9.08 13.185 ; 
                RECT 8.92 13.185 9.08 14.125 ; 
                RECT 8.92 13.865 9.08 14.125 ; 
                RECT 8.895 13.865 9.105 15.37 ; 
                RECT 12.24 12.585 12.4 12.885 ; 
                RECT 12.24 12.885 12.4 13.825 ; 
                RECT 12.24 13.565 12.4 13.825 ; 
                RECT 12.215 13.565 12.425 15.37 ; 
                RECT 11.46 12.585 11.62 12.885 ; 
                RECT 11.46 11.885 11.62 12.585 ; 
                RECT 11.46 11.885 11.62 12.145 ; 
                RECT 12.58 11.885 12.79 13.825 ; 
                RECT 11.46 11.885 12.79 12.145 ; 
                RECT 12.24 13.565 12.79 13.825 ; 
                RECT 15.56 12.585 15.72 13.185 ; 
                RECT 15.56 13.185 15.72 14.125 ; 
                RECT 15.56 13.865 15.72 14.125 ; 
                RECT 15.535 13.865 15.745 15.37 ; 
                RECT 18.88 12.585 19.04 12.885 ; 
                RECT 18.88 12.885 19.04 13.825 ; 
                RECT 18.88 13.565 19.04 13.825 ; 
                RECT 18.855 13.565 19.065 15.37 ; 
                RECT 18.1 12.585 18.26 12.885 ; 
                RECT 18.1 11.885 18.26 12.585 ; 
                RECT 18.1 11.885 18.26 12.145 ; 
                RECT 19.22 11.885 19.43 13.825 ; 
                RECT 18.1 11.885 19.43 12.145 ; 
                RECT 18.88 13.565 19.43 13.825 ; 
            LAYER Metal2 ;
                RECT 8.295 4.945 29.185 5.245 ; 
                RECT 8.855 15.075 29.185 15.375 ; 
            LAYER Metal3 ;
                RECT 28.94 4.95 29.14 15.37 ; 
        END 
    END OUTN 
    PIN PH1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.81 3.225 1.13 3.545 ; 
                RECT 0.865 3.225 1.075 5.79 ; 
                RECT 6.86 3.225 7.18 3.545 ; 
                RECT 6.915 3.225 7.125 5.79 ; 
                RECT 4.15 13.055 4.47 13.375 ; 
                RECT 4.205 13.055 4.415 15.92 ; 
                RECT 10.79 13.055 11.11 13.375 ; 
                RECT 10.845 13.055 11.055 15.92 ; 
            LAYER Metal2 ;
                RECT 0.825 5.495 29.685 5.795 ; 
                RECT 4.165 15.625 29.685 15.925 ; 
            LAYER Metal3 ;
                RECT 29.44 5.5 29.64 15.92 ; 
        END 
    END PH1 
    PIN PH1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.81 2.925 4.13 3.245 ; 
                RECT 3.865 2.925 4.075 6.34 ; 
                RECT 9.86 2.925 10.18 3.245 ; 
                RECT 9.915 2.925 10.125 6.34 ; 
                RECT 0.83 13.355 1.15 13.675 ; 
                RECT 0.885 13.355 1.095 16.47 ; 
                RECT 7.47 13.355 7.79 13.675 ; 
                RECT 7.525 13.355 7.735 16.47 ; 
            LAYER Metal2 ;
                RECT 3.825 6.045 30.185 6.345 ; 
                RECT 0.845 16.175 30.185 16.475 ; 
            LAYER Metal3 ;
                RECT 29.94 6.05 30.14 16.47 ; 
        END 
    END PH1B 
    PIN PH2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.91 3.225 13.23 3.545 ; 
                RECT 12.965 3.225 13.175 6.89 ; 
                RECT 18.96 3.225 19.28 3.545 ; 
                RECT 19.015 3.225 19.225 6.89 ; 
                RECT 17.43 13.055 17.75 13.375 ; 
                RECT 17.485 13.055 17.695 17.02 ; 
                RECT 24.07 13.055 24.39 13.375 ; 
                RECT 24.125 13.055 24.335 17.02 ; 
            LAYER Metal2 ;
                RECT 12.925 6.595 30.685 6.895 ; 
                RECT 17.445 16.725 30.685 17.025 ; 
            LAYER Metal3 ;
                RECT 30.44 6.6 30.64 17.02 ; 
        END 
    END PH2 
    PIN PH2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.91 2.925 16.23 3.245 ; 
                RECT 15.965 2.925 16.175 7.44 ; 
                RECT 21.96 2.925 22.28 3.245 ; 
                RECT 22.015 2.925 22.225 7.44 ; 
                RECT 14.11 13.355 14.43 13.675 ; 
                RECT 14.165 13.355 14.375 17.57 ; 
                RECT 20.75 13.355 21.07 13.675 ; 
                RECT 20.805 13.355 21.015 17.57 ; 
            LAYER Metal2 ;
                RECT 15.925 7.145 31.185 7.445 ; 
                RECT 14.125 17.275 31.185 17.575 ; 
            LAYER Metal3 ;
                RECT 30.94 7.15 31.14 17.57 ; 
        END 
    END PH2B 
    PIN VDD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 10.16 26.94 10.46 ; 
                RECT 0.24 17.75 26.94 18.05 ; 
                RECT 0.24 10.46 0.54 17.75 ; 
                RECT 26.64 10.46 26.94 17.75 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.33 0.03 24.53 0.33 ; 
                RECT 0.33 7.62 24.53 7.92 ; 
                RECT 0.33 0.33 0.63 7.62 ; 
                RECT 24.23 0.33 24.53 7.62 ; 
        END 
    END VSS 
END chop_hvn_w0p6u_l0p45u_ng1_hvp_w0p6u_l0p4u_ng1_r0p3u 
END LIBRARY 

