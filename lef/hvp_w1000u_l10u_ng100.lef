VERSION 5.8 ; 
MACRO hvp_w1000u_l10u_ng100
    CLASS BLOCK  ;
    FOREIGN hvp_w1000u_l10u_ng100 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1039.54 BY 12.54 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.07 1.6 11.23 11.6 ; 
                RECT 11.07 11.6 11.23 12.54 ; 
                RECT 31.83 1.6 31.99 11.6 ; 
                RECT 31.83 11.6 31.99 12.54 ; 
                RECT 52.59 1.6 52.75 11.6 ; 
                RECT 52.59 11.6 52.75 12.54 ; 
                RECT 73.35 1.6 73.51 11.6 ; 
                RECT 73.35 11.6 73.51 12.54 ; 
                RECT 94.11 1.6 94.27 11.6 ; 
                RECT 94.11 11.6 94.27 12.54 ; 
                RECT 114.87 1.6 115.03 11.6 ; 
                RECT 114.87 11.6 115.03 12.54 ; 
                RECT 135.63 1.6 135.79 11.6 ; 
                RECT 135.63 11.6 135.79 12.54 ; 
                RECT 156.39 1.6 156.55 11.6 ; 
                RECT 156.39 11.6 156.55 12.54 ; 
                RECT 177.15 1.6 177.31 11.6 ; 
                RECT 177.15 11.6 177.31 12.54 ; 
                RECT 197.91 1.6 198.07 11.6 ; 
                RECT 197.91 11.6 198.07 12.54 ; 
                RECT 218.67 1.6 218.83 11.6 ; 
                RECT 218.67 11.6 218.83 12.54 ; 
                RECT 239.43 1.6 239.59 11.6 ; 
                RECT 239.43 11.6 239.59 12.54 ; 
                RECT 260.19 1.6 260.35 11.6 ; 
                RECT 260.19 11.6 260.35 12.54 ; 
                RECT 280.95 1.6 281.11 11.6 ; 
                RECT 280.95 11.6 281.11 12.54 ; 
                RECT 301.71 1.6 301.87 11.6 ; 
                RECT 301.71 11.6 301.87 12.54 ; 
                RECT 322.47 1.6 322.63 11.6 ; 
                RECT 322.47 11.6 322.63 12.54 ; 
                RECT 343.23 1.6 343.39 11.6 ; 
                RECT 343.23 11.6 343.39 12.54 ; 
                RECT 363.99 1.6 364.15 11.6 ; 
                RECT 363.99 11.6 364.15 12.54 ; 
                RECT 384.75 1.6 384.91 11.6 ; 
                RECT 384.75 11.6 384.91 12.54 ; 
                RECT 405.51 1.6 405.67 11.6 ; 
                RECT 405.51 11.6 405.67 12.54 ; 
                RECT 426.27 1.6 426.43 11.6 ; 
                RECT 426.27 11.6 426.43 12.54 ; 
                RECT 447.03 1.6 447.19 11.6 ; 
                RECT 447.03 11.6 447.19 12.54 ; 
                RECT 467.79 1.6 467.95 11.6 ; 
                RECT 467.79 11.6 467.95 12.54 ; 
                RECT 488.55 1.6 488.71 11.6 ; 
                RECT 488.55 11.6 488.71 12.54 ; 
                RECT 509.31 1.6 509.47 11.6 ; 
                RECT 509.31 11.6 509.47 12.54 ; 
                RECT 530.07 1.6 530.23 11.6 ; 
                RECT 530.07 11.6 530.23 12.54 ; 
                RECT 550.83 1.6 550.99 11.6 ; 
                RECT 550.83 11.6 550.99 12.54 ; 
                RECT 571.59 1.6 571.75 11.6 ; 
                RECT 571.59 11.6 571.75 12.54 ; 
                RECT 592.35 1.6 592.51 11.6 ; 
                RECT 592.35 11.6 592.51 12.54 ; 
                RECT 613.11 1.6 613.27 11.6 ; 
                RECT 613.11 11.6 613.27 12.54 ; 
                RECT 633.87 1.6 634.03 11.6 ; 
                RECT 633.87 11.6 634.03 12.54 ; 
                RECT 654.63 1.6 654.79 11.6 ; 
                RECT 654.63 11.6 654.79 12.54 ; 
                RECT 675.39 1.6 675.55 11.6 ; 
                RECT 675.39 11.6 675.55 12.54 ; 
                RECT 696.15 1.6 696.31 11.6 ; 
                RECT 696.15 11.6 696.31 12.54 ; 
                RECT 716.91 1.6 717.07 11.6 ; 
                RECT 716.91 11.6 717.07 12.54 ; 
                RECT 737.67 1.6 737.83 11.6 ; 
                RECT 737.67 11.6 737.83 12.54 ; 
                RECT 758.43 1.6 758.59 11.6 ; 
                RECT 758.43 11.6 758.59 12.54 ; 
                RECT 779.19 1.6 779.35 11.6 ; 
                RECT 779.19 11.6 779.35 12.54 ; 
                RECT 799.95 1.6 800.11 11.6 ; 
                RECT 799.95 11.6 800.11 12.54 ; 
                RECT 820.71 1.6 820.87 11.6 ; 
                RECT 820.71 11.6 820.87 12.54 ; 
                RECT 841.47 1.6 841.63 11.6 ; 
                RECT 841.47 11.6 841.63 12.54 ; 
                RECT 862.23 1.6 862.39 11.6 ; 
                RECT 862.23 11.6 862.39 12.54 ; 
                RECT 882.99 1.6 883.15 11.6 ; 
                RECT 882.99 11.6 883.15 12.54 ; 
                RECT 903.75 1.6 903.91 11.6 ; 
                RECT 903.75 11.6 903.91 12.54 ; 
                RECT 924.51 1.6 924.67 11.6 ; 
                RECT 924.51 11.6 924.67 12.54 ; 
                RECT 945.27 1.6 945.43 11.6 ; 
                RECT 945.27 11.6 945.43 12.54 ; 
                RECT 966.03 1.6 966.19 11.6 ; 
                RECT 966.03 11.6 966.19 12.54 ; 
                RECT 986.79 1.6 986.95 11.6 ; 
                RECT 986.79 11.6 986.95 12.54 ; 
                RECT 1007.55 1.6 1007.71 11.6 ; 
                RECT 1007.55 11.6 1007.71 12.54 ; 
                RECT 1028.31 1.6 1028.47 11.6 ; 
                RECT 1028.31 11.6 1028.47 12.54 ; 
                RECT 11.07 12.28 1028.47 12.54 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.02 11.77 0.34 12.09 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.69 1.6 0.85 11.6 ; 
                RECT 0.69 0.9 0.85 1.6 ; 
                RECT 21.45 1.6 21.61 11.6 ; 
                RECT 21.45 0.9 21.61 1.6 ; 
                RECT 42.21 1.6 42.37 11.6 ; 
                RECT 42.21 0.9 42.37 1.6 ; 
                RECT 62.97 1.6 63.13 11.6 ; 
                RECT 62.97 0.9 63.13 1.6 ; 
                RECT 83.73 1.6 83.89 11.6 ; 
                RECT 83.73 0.9 83.89 1.6 ; 
                RECT 104.49 1.6 104.65 11.6 ; 
                RECT 104.49 0.9 104.65 1.6 ; 
                RECT 125.25 1.6 125.41 11.6 ; 
                RECT 125.25 0.9 125.41 1.6 ; 
                RECT 146.01 1.6 146.17 11.6 ; 
                RECT 146.01 0.9 146.17 1.6 ; 
                RECT 166.77 1.6 166.93 11.6 ; 
                RECT 166.77 0.9 166.93 1.6 ; 
                RECT 187.53 1.6 187.69 11.6 ; 
                RECT 187.53 0.9 187.69 1.6 ; 
                RECT 208.29 1.6 208.45 11.6 ; 
                RECT 208.29 0.9 208.45 1.6 ; 
                RECT 229.05 1.6 229.21 11.6 ; 
                RECT 229.05 0.9 229.21 1.6 ; 
                RECT 249.81 1.6 249.97 11.6 ; 
                RECT 249.81 0.9 249.97 1.6 ; 
                RECT 270.57 1.6 270.73 11.6 ; 
                RECT 270.57 0.9 270.73 1.6 ; 
                RECT 291.33 1.6 291.49 11.6 ; 
                RECT 291.33 0.9 291.49 1.6 ; 
                RECT 312.09 1.6 312.25 11.6 ; 
                RECT 312.09 0.9 312.25 1.6 ; 
                RECT 332.85 1.6 333.01 11.6 ; 
                RECT 332.85 0.9 333.01 1.6 ; 
                RECT 353.61 1.6 353.77 11.6 ; 
                RECT 353.61 0.9 353.77 1.6 ; 
                RECT 374.37 1.6 374.53 11.6 ; 
                RECT 374.37 0.9 374.53 1.6 ; 
                RECT 395.13 1.6 395.29 11.6 ; 
                RECT 395.13 0.9 395.29 1.6 ; 
                RECT 415.89 1.6 416.05 11.6 ; 
                RECT 415.89 0.9 416.05 1.6 ; 
                RECT 436.65 1.6 436.81 11.6 ; 
                RECT 436.65 0.9 436.81 1.6 ; 
                RECT 457.41 1.6 457.57 11.6 ; 
                RECT 457.41 0.9 457.57 1.6 ; 
                RECT 478.17 1.6 478.33 11.6 ; 
                RECT 478.17 0.9 478.33 1.6 ; 
                RECT 498.93 1.6 499.09 11.6 ; 
                RECT 498.93 0.9 499.09 1.6 ; 
                RECT 519.69 1.6 519.85 11.6 ; 
                RECT 519.69 0.9 519.85 1.6 ; 
                RECT 540.45 1.6 540.61 11.6 ; 
                RECT 540.45 0.9 540.61 1.6 ; 
                RECT 561.21 1.6 561.37 11.6 ; 
                RECT 561.21 0.9 561.37 1.6 ; 
                RECT 581.97 1.6 582.13 11.6 ; 
                RECT 581.97 0.9 582.13 1.6 ; 
                RECT 602.73 1.6 602.89 11.6 ; 
                RECT 602.73 0.9 602.89 1.6 ; 
                RECT 623.49 1.6 623.65 11.6 ; 
                RECT 623.49 0.9 623.65 1.6 ; 
                RECT 644.25 1.6 644.41 11.6 ; 
                RECT 644.25 0.9 644.41 1.6 ; 
                RECT 665.01 1.6 665.17 11.6 ; 
                RECT 665.01 0.9 665.17 1.6 ; 
                RECT 685.77 1.6 685.93 11.6 ; 
                RECT 685.77 0.9 685.93 1.6 ; 
                RECT 706.53 1.6 706.69 11.6 ; 
                RECT 706.53 0.9 706.69 1.6 ; 
                RECT 727.29 1.6 727.45 11.6 ; 
                RECT 727.29 0.9 727.45 1.6 ; 
                RECT 748.05 1.6 748.21 11.6 ; 
                RECT 748.05 0.9 748.21 1.6 ; 
                RECT 768.81 1.6 768.97 11.6 ; 
                RECT 768.81 0.9 768.97 1.6 ; 
                RECT 789.57 1.6 789.73 11.6 ; 
                RECT 789.57 0.9 789.73 1.6 ; 
                RECT 810.33 1.6 810.49 11.6 ; 
                RECT 810.33 0.9 810.49 1.6 ; 
                RECT 831.09 1.6 831.25 11.6 ; 
                RECT 831.09 0.9 831.25 1.6 ; 
                RECT 851.85 1.6 852.01 11.6 ; 
                RECT 851.85 0.9 852.01 1.6 ; 
                RECT 872.61 1.6 872.77 11.6 ; 
                RECT 872.61 0.9 872.77 1.6 ; 
                RECT 893.37 1.6 893.53 11.6 ; 
                RECT 893.37 0.9 893.53 1.6 ; 
                RECT 914.13 1.6 914.29 11.6 ; 
                RECT 914.13 0.9 914.29 1.6 ; 
                RECT 934.89 1.6 935.05 11.6 ; 
                RECT 934.89 0.9 935.05 1.6 ; 
                RECT 955.65 1.6 955.81 11.6 ; 
                RECT 955.65 0.9 955.81 1.6 ; 
                RECT 976.41 1.6 976.57 11.6 ; 
                RECT 976.41 0.9 976.57 1.6 ; 
                RECT 997.17 1.6 997.33 11.6 ; 
                RECT 997.17 0.9 997.33 1.6 ; 
                RECT 1017.93 1.6 1018.09 11.6 ; 
                RECT 1017.93 0.9 1018.09 1.6 ; 
                RECT 1038.69 1.6 1038.85 11.6 ; 
                RECT 1038.69 0.9 1038.85 1.6 ; 
                RECT 0.69 0.9 1038.85 1.16 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.64 0.32 1038.9 0.58 ; 
        END 
    END B 
END hvp_w1000u_l10u_ng100 
END LIBRARY 

