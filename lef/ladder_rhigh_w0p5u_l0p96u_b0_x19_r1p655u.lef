VERSION 5.8 ; 
MACRO ladder_rhigh_w0p5u_l0p96u_b0_x19_r1p655u
    CLASS BLOCK  ;
    FOREIGN ladder_rhigh_w0p5u_l0p96u_b0_x19_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 31.35 BY 6.51 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.565 2.365 4.025 2.625 ; 
        END 
    END PLUS 
    PIN T1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.565 3.885 4.025 4.145 ; 
                RECT 4.885 2.365 5.345 2.625 ; 
                RECT 4.885 1.905 5.345 2.365 ; 
                RECT 3.565 4.145 4.025 4.605 ; 
                RECT 3.565 4.345 4.585 4.605 ; 
                RECT 4.325 1.905 4.585 4.605 ; 
                RECT 4.325 1.905 5.345 2.165 ; 
        END 
    END T1 
    PIN T2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.885 3.885 5.345 4.145 ; 
                RECT 6.205 2.365 6.665 2.625 ; 
                RECT 6.205 1.905 6.665 2.365 ; 
                RECT 4.885 4.145 5.345 4.605 ; 
                RECT 4.885 4.345 5.905 4.605 ; 
                RECT 5.645 1.905 5.905 4.605 ; 
                RECT 5.645 1.905 6.665 2.165 ; 
        END 
    END T2 
    PIN T3 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.205 3.885 6.665 4.145 ; 
                RECT 7.525 2.365 7.985 2.625 ; 
                RECT 7.525 1.905 7.985 2.365 ; 
                RECT 6.205 4.145 6.665 4.605 ; 
                RECT 6.205 4.345 7.225 4.605 ; 
                RECT 6.965 1.905 7.225 4.605 ; 
                RECT 6.965 1.905 7.985 2.165 ; 
        END 
    END T3 
    PIN T4 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.525 3.885 7.985 4.145 ; 
                RECT 8.845 2.365 9.305 2.625 ; 
                RECT 8.845 1.905 9.305 2.365 ; 
                RECT 7.525 4.145 7.985 4.605 ; 
                RECT 7.525 4.345 8.545 4.605 ; 
                RECT 8.285 1.905 8.545 4.605 ; 
                RECT 8.285 1.905 9.305 2.165 ; 
        END 
    END T4 
    PIN T5 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.845 3.885 9.305 4.145 ; 
                RECT 10.165 2.365 10.625 2.625 ; 
                RECT 10.165 1.905 10.625 2.365 ; 
                RECT 8.845 4.145 9.305 4.605 ; 
                RECT 8.845 4.345 9.865 4.605 ; 
                RECT 9.605 1.905 9.865 4.605 ; 
                RECT 9.605 1.905 10.625 2.165 ; 
        END 
    END T5 
    PIN T6 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.165 3.885 10.625 4.145 ; 
                RECT 11.485 2.365 11.945 2.625 ; 
                RECT 11.485 1.905 11.945 2.365 ; 
                RECT 10.165 4.145 10.625 4.605 ; 
                RECT 10.165 4.345 11.185 4.605 ; 
                RECT 10.925 1.905 11.185 4.605 ; 
                RECT 10.925 1.905 11.945 2.165 ; 
        END 
    END T6 
    PIN T7 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.485 3.885 11.945 4.145 ; 
                RECT 12.805 2.365 13.265 2.625 ; 
                RECT 12.805 1.905 13.265 2.365 ; 
                RECT 11.485 4.145 11.945 4.605 ; 
                RECT 11.485 4.345 12.505 4.605 ; 
                RECT 12.245 1.905 12.505 4.605 ; 
                RECT 12.245 1.905 13.265 2.165 ; 
        END 
    END T7 
    PIN T8 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.805 3.885 13.265 4.145 ; 
                RECT 14.125 2.365 14.585 2.625 ; 
                RECT 14.125 1.905 14.585 2.365 ; 
                RECT 12.805 4.145 13.265 4.605 ; 
                RECT 12.805 4.345 13.825 4.605 ; 
                RECT 13.565 1.905 13.825 4.605 ; 
                RECT 13.565 1.905 14.585 2.165 ; 
        END 
    END T8 
    PIN T9 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 14.125 3.885 14.585 4.145 ; 
                RECT 15.445 2.365 15.905 2.625 ; 
                RECT 15.445 1.905 15.905 2.365 ; 
                RECT 14.125 4.145 14.585 4.605 ; 
                RECT 14.125 4.345 15.145 4.605 ; 
                RECT 14.885 1.905 15.145 4.605 ; 
                RECT 14.885 1.905 15.905 2.165 ; 
        END 
    END T9 
    PIN T10 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.445 3.885 15.905 4.145 ; 
                RECT 16.765 2.365 17.225 2.625 ; 
                RECT 16.765 1.905 17.225 2.365 ; 
                RECT 15.445 4.145 15.905 4.605 ; 
                RECT 15.445 4.345 16.465 4.605 ; 
                RECT 16.205 1.905 16.465 4.605 ; 
                RECT 16.205 1.905 17.225 2.165 ; 
        END 
    END T10 
    PIN T11 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 16.765 3.885 17.225 4.145 ; 
                RECT 18.085 2.365 18.545 2.625 ; 
                RECT 18.085 1.905 18.545 2.365 ; 
                RECT 16.765 4.145 17.225 4.605 ; 
                RECT 16.765 4.345 17.785 4.605 ; 
                RECT 17.525 1.905 17.785 4.605 ; 
                RECT 17.525 1.905 18.545 2.165 ; 
        END 
    END T11 
    PIN T12 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 18.085 3.885 18.545 4.145 ; 
                RECT 19.405 2.365 19.865 2.625 ; 
                RECT 19.405 1.905 19.865 2.365 ; 
                RECT 18.085 4.145 18.545 4.605 ; 
                RECT 18.085 4.345 19.105 4.605 ; 
                RECT 18.845 1.905 19.105 4.605 ; 
                RECT 18.845 1.905 19.865 2.165 ; 
        END 
    END T12 
    PIN T13 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 19.405 3.885 19.865 4.145 ; 
                RECT 20.725 2.365 21.185 2.625 ; 
                RECT 20.725 1.905 21.185 2.365 ; 
                RECT 19.405 4.145 19.865 4.605 ; 
                RECT 19.405 4.345 20.425 4.605 ; 
                RECT 20.165 1.905 20.425 4.605 ; 
                RECT 20.165 1.905 21.185 2.165 ; 
        END 
    END T13 
    PIN T14 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 20.725 3.885 21.185 4.145 ; 
                RECT 22.045 2.365 22.505 2.625 ; 
                RECT 22.045 1.905 22.505 2.365 ; 
                RECT 20.725 4.145 21.185 4.605 ; 
                RECT 20.725 4.345 21.745 4.605 ; 
                RECT 21.485 1.905 21.745 4.605 ; 
                RECT 21.485 1.905 22.505 2.165 ; 
        END 
    END T14 
    PIN T15 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 22.045 3.885 22.505 4.145 ; 
                RECT 23.365 2.365 23.825 2.625 ; 
                RECT 23.365 1.905 23.825 2.365 ; 
                RECT 22.045 4.145 22.505 4.605 ; 
                RECT 22.045 4.345 23.065 4.605 ; 
                RECT 22.805 1.905 23.065 4.605 ; 
                RECT 22.805 1.905 23.825 2.165 ; 
        END 
    END T15 
    PIN T16 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 23.365 3.885 23.825 4.145 ; 
                RECT 24.685 2.365 25.145 2.625 ; 
                RECT 24.685 1.905 25.145 2.365 ; 
                RECT 23.365 4.145 23.825 4.605 ; 
                RECT 23.365 4.345 24.385 4.605 ; 
                RECT 24.125 1.905 24.385 4.605 ; 
                RECT 24.125 1.905 25.145 2.165 ; 
        END 
    END T16 
    PIN T17 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 24.685 3.885 25.145 4.145 ; 
                RECT 26.005 2.365 26.465 2.625 ; 
                RECT 26.005 1.905 26.465 2.365 ; 
                RECT 24.685 4.145 25.145 4.605 ; 
                RECT 24.685 4.345 25.705 4.605 ; 
                RECT 25.445 1.905 25.705 4.605 ; 
                RECT 25.445 1.905 26.465 2.165 ; 
        END 
    END T17 
    PIN T18 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 26.005 3.885 26.465 4.145 ; 
                RECT 27.325 2.365 27.785 2.625 ; 
                RECT 27.325 1.905 27.785 2.365 ; 
                RECT 26.005 4.145 26.465 4.605 ; 
                RECT 26.005 4.345 27.025 4.605 ; 
                RECT 26.765 1.905 27.025 4.605 ; 
                RECT 26.765 1.905 27.785 2.165 ; 
        END 
    END T18 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 27.325 3.885 27.785 4.145 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 31.32 1.685 ; 
                RECT 0.03 4.825 31.32 6.48 ; 
                RECT 0.03 1.685 1.685 4.825 ; 
                RECT 29.665 1.685 31.32 4.825 ; 
                RECT 2.245 2.365 2.705 2.625 ; 
                RECT 2.245 0.03 2.705 2.365 ; 
                RECT 28.645 2.365 29.105 2.625 ; 
                RECT 28.645 0.03 29.105 2.365 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 2.245 3.885 2.705 4.145 ; 
            RECT 28.645 3.885 29.105 4.145 ; 
    END 
END ladder_rhigh_w0p5u_l0p96u_b0_x19_r1p655u 
END LIBRARY 

