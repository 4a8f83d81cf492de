VERSION 5.8 ; 
MACRO caparray_2p4x2p4_t_c1
    CLASS BLOCK  ;
    FOREIGN caparray_2p4x2p4_t_c1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 11.92 BY 22.12 ;
    PIN T 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 4.7 9.9 7.22 12.42 ; 
            LAYER TopMetal2 ;
                RECT 4.96 10.21 6.96 22.12 ; 
                RECT 4.96 19.12 6.96 22.12 ; 
        END 
    END T 
    PIN C 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 4.16 9.36 7.76 12.96 ; 
            LAYER Metal4 ;
                RECT 5.51 1.155 5.81 9.805 ; 
            LAYER Metal3 ;
                RECT 5.515 1 5.805 1.6 ; 
        END 
    END C 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 5.2 3.6 8.8 ; 
                RECT 4.16 5.2 7.76 8.8 ; 
                RECT 8.32 5.2 11.92 8.8 ; 
                RECT 0 9.36 3.6 12.96 ; 
                RECT 8.32 9.36 11.92 12.96 ; 
                RECT 0 13.52 3.6 17.12 ; 
                RECT 4.16 13.52 7.76 17.12 ; 
                RECT 8.32 13.52 11.92 17.12 ; 
                RECT 0 0 11.92 3.6 ; 
            LAYER Metal4 ;
                RECT 1.65 2.955 1.95 13.965 ; 
                RECT 6.11 2.955 6.41 13.965 ; 
                RECT 9.97 2.955 10.27 13.965 ; 
        END 
    END VSS 
    OBS 
        LAYER TopMetal1 ;
            RECT 0.54 5.74 3.06 8.26 ; 
            RECT 4.7 5.74 7.22 8.26 ; 
            RECT 8.86 5.74 11.38 8.26 ; 
            RECT 0.54 9.9 3.06 12.42 ; 
            RECT 8.86 9.9 11.38 12.42 ; 
            RECT 0.54 14.06 3.06 16.58 ; 
            RECT 4.7 14.06 7.22 16.58 ; 
            RECT 8.86 14.06 11.38 16.58 ; 
    END 
END caparray_2p4x2p4_t_c1 
END LIBRARY 

