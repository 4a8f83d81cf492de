VERSION 5.8 ; 
MACRO hvn_w40u_l1u_ng8
    CLASS BLOCK  ;
    FOREIGN hvn_w40u_l1u_ng8 0 0 ;
    ORIGIN 0 0 ;
    SIZE 12.21 BY 7.27 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.05 1.33 2.21 6.33 ; 
                RECT 2.05 6.33 2.21 7.27 ; 
                RECT 4.81 1.33 4.97 6.33 ; 
                RECT 4.81 6.33 4.97 7.27 ; 
                RECT 7.57 1.33 7.73 6.33 ; 
                RECT 7.57 6.33 7.73 7.27 ; 
                RECT 10.33 1.33 10.49 6.33 ; 
                RECT 10.33 6.33 10.49 7.27 ; 
                RECT 2.05 7.01 10.49 7.27 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 6.5 0.32 6.82 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.67 1.33 0.83 6.33 ; 
                RECT 0.67 0.63 0.83 1.33 ; 
                RECT 3.43 1.33 3.59 6.33 ; 
                RECT 3.43 0.63 3.59 1.33 ; 
                RECT 6.19 1.33 6.35 6.33 ; 
                RECT 6.19 0.63 6.35 1.33 ; 
                RECT 8.95 1.33 9.11 6.33 ; 
                RECT 8.95 0.63 9.11 1.33 ; 
                RECT 11.71 1.33 11.87 6.33 ; 
                RECT 11.71 0.63 11.87 1.33 ; 
                RECT 0.67 0.63 11.87 0.89 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.05 11.92 0.31 ; 
        END 
    END B 
END hvn_w40u_l1u_ng8 
END LIBRARY 

