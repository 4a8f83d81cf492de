VERSION 5.8 ; 
MACRO ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u
    CLASS BLOCK  ;
    FOREIGN ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1004.04 BY 1005.27 ;
    PIN PLUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 335.715 2.225 668.325 2.485 ; 
        END 
    END PLUS 
    PIN MINUS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 335.715 1002.785 668.325 1003.045 ; 
        END 
    END MINUS 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 1004.01 1.685 ; 
                RECT 0.03 1003.585 1004.01 1005.24 ; 
                RECT 0.03 1.685 1.685 1003.585 ; 
                RECT 1002.355 1.685 1004.01 1003.585 ; 
                RECT 2.245 2.225 334.855 2.485 ; 
                RECT 2.245 0.03 334.855 2.225 ; 
                RECT 669.185 2.225 1001.795 2.485 ; 
                RECT 669.185 0.03 1001.795 2.225 ; 
        END 
    END B 
    OBS 
        LAYER Metal1 ;
            RECT 2.245 1002.785 334.855 1003.045 ; 
            RECT 669.185 1002.785 1001.795 1003.045 ; 
    END 
END ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u 
END LIBRARY 

