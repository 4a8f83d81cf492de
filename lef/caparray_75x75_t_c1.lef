VERSION 5.8 ; 
MACRO caparray_75x75_t_c1
    CLASS BLOCK  ;
    FOREIGN caparray_75x75_t_c1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 229.8 BY 240 ;
    PIN T 
        DIRECTION INOUT ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 77.73 82.93 152.07 157.27 ; 
            LAYER TopMetal2 ;
                RECT 113.9 119.15 115.9 240 ; 
                RECT 113.9 237 115.9 240 ; 
        END 
    END T 
    PIN C 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 76.8 82 153 158.2 ; 
            LAYER Metal4 ;
                RECT 114.45 1.155 114.75 82.445 ; 
            LAYER Metal3 ;
                RECT 114.455 1 114.745 1.6 ; 
        END 
    END C 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 5.2 76.2 81.4 ; 
                RECT 76.8 5.2 153 81.4 ; 
                RECT 153.6 5.2 229.8 81.4 ; 
                RECT 0 82 76.2 158.2 ; 
                RECT 153.6 82 229.8 158.2 ; 
                RECT 0 158.8 76.2 235 ; 
                RECT 76.8 158.8 153 235 ; 
                RECT 153.6 158.8 229.8 235 ; 
                RECT 0 0 229.8 3.6 ; 
            LAYER Metal4 ;
                RECT 37.95 2.955 38.25 159.245 ; 
                RECT 115.05 2.955 115.35 159.245 ; 
                RECT 191.55 2.955 191.85 159.245 ; 
        END 
    END VSS 
    OBS 
        LAYER TopMetal1 ;
            RECT 0.93 6.13 75.27 80.47 ; 
            RECT 77.73 6.13 152.07 80.47 ; 
            RECT 154.53 6.13 228.87 80.47 ; 
            RECT 0.93 82.93 75.27 157.27 ; 
            RECT 154.53 82.93 228.87 157.27 ; 
            RECT 0.93 159.73 75.27 234.07 ; 
            RECT 77.73 159.73 152.07 234.07 ; 
            RECT 154.53 159.73 228.87 234.07 ; 
    END 
END caparray_75x75_t_c1 
END LIBRARY 

