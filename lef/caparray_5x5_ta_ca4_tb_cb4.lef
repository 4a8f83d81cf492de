VERSION 5.8 ; 
MACRO caparray_5x5_ta_ca4_tb_cb4
    CLASS BLOCK  ;
    FOREIGN caparray_5x5_ta_ca4_tb_cb4 0 0 ;
    ORIGIN 0 0 ;
    SIZE 39.6 BY 37.44 ;
    PIN TA 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 7.26 13.46 12.3 18.5 ; 
                RECT 27.3 13.46 32.34 18.5 ; 
                RECT 7.26 20.14 12.3 25.18 ; 
                RECT 27.3 20.14 32.34 25.18 ; 
            LAYER TopMetal2 ;
                RECT 8.78 15.03 10.78 37.44 ; 
                RECT 28.82 15.03 30.82 37.44 ; 
                RECT 8.78 34.44 30.82 37.44 ; 
        END 
    END TA 
    PIN TB 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 13.94 13.46 18.98 18.5 ; 
                RECT 20.62 13.46 25.66 18.5 ; 
                RECT 13.94 20.14 18.98 25.18 ; 
                RECT 20.62 20.14 25.66 25.18 ; 
            LAYER TopMetal2 ;
                RECT 15.46 0 17.46 23.61 ; 
                RECT 22.14 0 24.14 23.61 ; 
                RECT 15.46 0 24.14 3 ; 
        END 
    END TB 
    PIN CA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 6.68 12.88 12.88 19.08 ; 
                RECT 26.72 12.88 32.92 19.08 ; 
                RECT 6.68 19.56 12.88 25.76 ; 
                RECT 26.72 19.56 32.92 25.76 ; 
            LAYER Metal4 ;
                RECT 9.33 1.155 9.63 20.005 ; 
                RECT 29.37 1.155 29.67 20.005 ; 
            LAYER Metal3 ;
                RECT 9.335 1 29.665 1.6 ; 
        END 
    END CA 
    PIN CB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 13.36 12.88 19.56 19.08 ; 
                RECT 20.04 12.88 26.24 19.08 ; 
                RECT 13.36 19.56 19.56 25.76 ; 
                RECT 20.04 19.56 26.24 25.76 ; 
            LAYER Metal4 ;
                RECT 16.01 2.155 16.31 20.005 ; 
                RECT 22.69 2.155 22.99 20.005 ; 
            LAYER Metal3 ;
                RECT 16.015 2 22.985 2.6 ; 
        END 
    END CB 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 6.2 6.2 12.4 ; 
                RECT 6.68 6.2 12.88 12.4 ; 
                RECT 13.36 6.2 19.56 12.4 ; 
                RECT 20.04 6.2 26.24 12.4 ; 
                RECT 26.72 6.2 32.92 12.4 ; 
                RECT 33.4 6.2 39.6 12.4 ; 
                RECT 0 12.88 6.2 19.08 ; 
                RECT 33.4 12.88 39.6 19.08 ; 
                RECT 0 19.56 6.2 25.76 ; 
                RECT 33.4 19.56 39.6 25.76 ; 
                RECT 0 26.24 6.2 32.44 ; 
                RECT 6.68 26.24 12.88 32.44 ; 
                RECT 13.36 26.24 19.56 32.44 ; 
                RECT 20.04 26.24 26.24 32.44 ; 
                RECT 26.72 26.24 32.92 32.44 ; 
                RECT 33.4 26.24 39.6 32.44 ; 
                RECT 0 0 39.6 4.6 ; 
            LAYER Metal4 ;
                RECT 2.95 3.955 3.25 26.685 ; 
                RECT 9.93 3.955 10.23 26.685 ; 
                RECT 16.61 3.955 16.91 26.685 ; 
                RECT 23.29 3.955 23.59 26.685 ; 
                RECT 29.97 3.955 30.27 26.685 ; 
                RECT 36.35 3.955 36.65 26.685 ; 
        END 
    END VSS 
    OBS 
        LAYER TopMetal1 ;
            RECT 0.58 6.78 5.62 11.82 ; 
            RECT 7.26 6.78 12.3 11.82 ; 
            RECT 13.94 6.78 18.98 11.82 ; 
            RECT 20.62 6.78 25.66 11.82 ; 
            RECT 27.3 6.78 32.34 11.82 ; 
            RECT 33.98 6.78 39.02 11.82 ; 
            RECT 0.58 13.46 5.62 18.5 ; 
            RECT 33.98 13.46 39.02 18.5 ; 
            RECT 0.58 20.14 5.62 25.18 ; 
            RECT 33.98 20.14 39.02 25.18 ; 
            RECT 0.58 26.82 5.62 31.86 ; 
            RECT 7.26 26.82 12.3 31.86 ; 
            RECT 13.94 26.82 18.98 31.86 ; 
            RECT 20.62 26.82 25.66 31.86 ; 
            RECT 27.3 26.82 32.34 31.86 ; 
            RECT 33.98 26.82 39.02 31.86 ; 
    END 
END caparray_5x5_ta_ca4_tb_cb4 
END LIBRARY 

