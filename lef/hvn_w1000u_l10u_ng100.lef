VERSION 5.8 ; 
MACRO hvn_w1000u_l10u_ng100
    CLASS BLOCK  ;
    FOREIGN hvn_w1000u_l10u_ng100 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1039.17 BY 12.27 ;
    PIN D 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.05 1.33 11.21 11.33 ; 
                RECT 11.05 11.33 11.21 12.27 ; 
                RECT 31.81 1.33 31.97 11.33 ; 
                RECT 31.81 11.33 31.97 12.27 ; 
                RECT 52.57 1.33 52.73 11.33 ; 
                RECT 52.57 11.33 52.73 12.27 ; 
                RECT 73.33 1.33 73.49 11.33 ; 
                RECT 73.33 11.33 73.49 12.27 ; 
                RECT 94.09 1.33 94.25 11.33 ; 
                RECT 94.09 11.33 94.25 12.27 ; 
                RECT 114.85 1.33 115.01 11.33 ; 
                RECT 114.85 11.33 115.01 12.27 ; 
                RECT 135.61 1.33 135.77 11.33 ; 
                RECT 135.61 11.33 135.77 12.27 ; 
                RECT 156.37 1.33 156.53 11.33 ; 
                RECT 156.37 11.33 156.53 12.27 ; 
                RECT 177.13 1.33 177.29 11.33 ; 
                RECT 177.13 11.33 177.29 12.27 ; 
                RECT 197.89 1.33 198.05 11.33 ; 
                RECT 197.89 11.33 198.05 12.27 ; 
                RECT 218.65 1.33 218.81 11.33 ; 
                RECT 218.65 11.33 218.81 12.27 ; 
                RECT 239.41 1.33 239.57 11.33 ; 
                RECT 239.41 11.33 239.57 12.27 ; 
                RECT 260.17 1.33 260.33 11.33 ; 
                RECT 260.17 11.33 260.33 12.27 ; 
                RECT 280.93 1.33 281.09 11.33 ; 
                RECT 280.93 11.33 281.09 12.27 ; 
                RECT 301.69 1.33 301.85 11.33 ; 
                RECT 301.69 11.33 301.85 12.27 ; 
                RECT 322.45 1.33 322.61 11.33 ; 
                RECT 322.45 11.33 322.61 12.27 ; 
                RECT 343.21 1.33 343.37 11.33 ; 
                RECT 343.21 11.33 343.37 12.27 ; 
                RECT 363.97 1.33 364.13 11.33 ; 
                RECT 363.97 11.33 364.13 12.27 ; 
                RECT 384.73 1.33 384.89 11.33 ; 
                RECT 384.73 11.33 384.89 12.27 ; 
                RECT 405.49 1.33 405.65 11.33 ; 
                RECT 405.49 11.33 405.65 12.27 ; 
                RECT 426.25 1.33 426.41 11.33 ; 
                RECT 426.25 11.33 426.41 12.27 ; 
                RECT 447.01 1.33 447.17 11.33 ; 
                RECT 447.01 11.33 447.17 12.27 ; 
                RECT 467.77 1.33 467.93 11.33 ; 
                RECT 467.77 11.33 467.93 12.27 ; 
                RECT 488.53 1.33 488.69 11.33 ; 
                RECT 488.53 11.33 488.69 12.27 ; 
                RECT 509.29 1.33 509.45 11.33 ; 
                RECT 509.29 11.33 509.45 12.27 ; 
                RECT 530.05 1.33 530.21 11.33 ; 
                RECT 530.05 11.33 530.21 12.27 ; 
                RECT 550.81 1.33 550.97 11.33 ; 
                RECT 550.81 11.33 550.97 12.27 ; 
                RECT 571.57 1.33 571.73 11.33 ; 
                RECT 571.57 11.33 571.73 12.27 ; 
                RECT 592.33 1.33 592.49 11.33 ; 
                RECT 592.33 11.33 592.49 12.27 ; 
                RECT 613.09 1.33 613.25 11.33 ; 
                RECT 613.09 11.33 613.25 12.27 ; 
                RECT 633.85 1.33 634.01 11.33 ; 
                RECT 633.85 11.33 634.01 12.27 ; 
                RECT 654.61 1.33 654.77 11.33 ; 
                RECT 654.61 11.33 654.77 12.27 ; 
                RECT 675.37 1.33 675.53 11.33 ; 
                RECT 675.37 11.33 675.53 12.27 ; 
                RECT 696.13 1.33 696.29 11.33 ; 
                RECT 696.13 11.33 696.29 12.27 ; 
                RECT 716.89 1.33 717.05 11.33 ; 
                RECT 716.89 11.33 717.05 12.27 ; 
                RECT 737.65 1.33 737.81 11.33 ; 
                RECT 737.65 11.33 737.81 12.27 ; 
                RECT 758.41 1.33 758.57 11.33 ; 
                RECT 758.41 11.33 758.57 12.27 ; 
                RECT 779.17 1.33 779.33 11.33 ; 
                RECT 779.17 11.33 779.33 12.27 ; 
                RECT 799.93 1.33 800.09 11.33 ; 
                RECT 799.93 11.33 800.09 12.27 ; 
                RECT 820.69 1.33 820.85 11.33 ; 
                RECT 820.69 11.33 820.85 12.27 ; 
                RECT 841.45 1.33 841.61 11.33 ; 
                RECT 841.45 11.33 841.61 12.27 ; 
                RECT 862.21 1.33 862.37 11.33 ; 
                RECT 862.21 11.33 862.37 12.27 ; 
                RECT 882.97 1.33 883.13 11.33 ; 
                RECT 882.97 11.33 883.13 12.27 ; 
                RECT 903.73 1.33 903.89 11.33 ; 
                RECT 903.73 11.33 903.89 12.27 ; 
                RECT 924.49 1.33 924.65 11.33 ; 
                RECT 924.49 11.33 924.65 12.27 ; 
                RECT 945.25 1.33 945.41 11.33 ; 
                RECT 945.25 11.33 945.41 12.27 ; 
                RECT 966.01 1.33 966.17 11.33 ; 
                RECT 966.01 11.33 966.17 12.27 ; 
                RECT 986.77 1.33 986.93 11.33 ; 
                RECT 986.77 11.33 986.93 12.27 ; 
                RECT 1007.53 1.33 1007.69 11.33 ; 
                RECT 1007.53 11.33 1007.69 12.27 ; 
                RECT 1028.29 1.33 1028.45 11.33 ; 
                RECT 1028.29 11.33 1028.45 12.27 ; 
                RECT 11.05 12.01 1028.45 12.27 ; 
        END 
    END D 
    PIN G 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 11.5 0.32 11.82 ; 
        END 
    END G 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.67 1.33 0.83 11.33 ; 
                RECT 0.67 0.63 0.83 1.33 ; 
                RECT 21.43 1.33 21.59 11.33 ; 
                RECT 21.43 0.63 21.59 1.33 ; 
                RECT 42.19 1.33 42.35 11.33 ; 
                RECT 42.19 0.63 42.35 1.33 ; 
                RECT 62.95 1.33 63.11 11.33 ; 
                RECT 62.95 0.63 63.11 1.33 ; 
                RECT 83.71 1.33 83.87 11.33 ; 
                RECT 83.71 0.63 83.87 1.33 ; 
                RECT 104.47 1.33 104.63 11.33 ; 
                RECT 104.47 0.63 104.63 1.33 ; 
                RECT 125.23 1.33 125.39 11.33 ; 
                RECT 125.23 0.63 125.39 1.33 ; 
                RECT 145.99 1.33 146.15 11.33 ; 
                RECT 145.99 0.63 146.15 1.33 ; 
                RECT 166.75 1.33 166.91 11.33 ; 
                RECT 166.75 0.63 166.91 1.33 ; 
                RECT 187.51 1.33 187.67 11.33 ; 
                RECT 187.51 0.63 187.67 1.33 ; 
                RECT 208.27 1.33 208.43 11.33 ; 
                RECT 208.27 0.63 208.43 1.33 ; 
                RECT 229.03 1.33 229.19 11.33 ; 
                RECT 229.03 0.63 229.19 1.33 ; 
                RECT 249.79 1.33 249.95 11.33 ; 
                RECT 249.79 0.63 249.95 1.33 ; 
                RECT 270.55 1.33 270.71 11.33 ; 
                RECT 270.55 0.63 270.71 1.33 ; 
                RECT 291.31 1.33 291.47 11.33 ; 
                RECT 291.31 0.63 291.47 1.33 ; 
                RECT 312.07 1.33 312.23 11.33 ; 
                RECT 312.07 0.63 312.23 1.33 ; 
                RECT 332.83 1.33 332.99 11.33 ; 
                RECT 332.83 0.63 332.99 1.33 ; 
                RECT 353.59 1.33 353.75 11.33 ; 
                RECT 353.59 0.63 353.75 1.33 ; 
                RECT 374.35 1.33 374.51 11.33 ; 
                RECT 374.35 0.63 374.51 1.33 ; 
                RECT 395.11 1.33 395.27 11.33 ; 
                RECT 395.11 0.63 395.27 1.33 ; 
                RECT 415.87 1.33 416.03 11.33 ; 
                RECT 415.87 0.63 416.03 1.33 ; 
                RECT 436.63 1.33 436.79 11.33 ; 
                RECT 436.63 0.63 436.79 1.33 ; 
                RECT 457.39 1.33 457.55 11.33 ; 
                RECT 457.39 0.63 457.55 1.33 ; 
                RECT 478.15 1.33 478.31 11.33 ; 
                RECT 478.15 0.63 478.31 1.33 ; 
                RECT 498.91 1.33 499.07 11.33 ; 
                RECT 498.91 0.63 499.07 1.33 ; 
                RECT 519.67 1.33 519.83 11.33 ; 
                RECT 519.67 0.63 519.83 1.33 ; 
                RECT 540.43 1.33 540.59 11.33 ; 
                RECT 540.43 0.63 540.59 1.33 ; 
                RECT 561.19 1.33 561.35 11.33 ; 
                RECT 561.19 0.63 561.35 1.33 ; 
                RECT 581.95 1.33 582.11 11.33 ; 
                RECT 581.95 0.63 582.11 1.33 ; 
                RECT 602.71 1.33 602.87 11.33 ; 
                RECT 602.71 0.63 602.87 1.33 ; 
                RECT 623.47 1.33 623.63 11.33 ; 
                RECT 623.47 0.63 623.63 1.33 ; 
                RECT 644.23 1.33 644.39 11.33 ; 
                RECT 644.23 0.63 644.39 1.33 ; 
                RECT 664.99 1.33 665.15 11.33 ; 
                RECT 664.99 0.63 665.15 1.33 ; 
                RECT 685.75 1.33 685.91 11.33 ; 
                RECT 685.75 0.63 685.91 1.33 ; 
                RECT 706.51 1.33 706.67 11.33 ; 
                RECT 706.51 0.63 706.67 1.33 ; 
                RECT 727.27 1.33 727.43 11.33 ; 
                RECT 727.27 0.63 727.43 1.33 ; 
                RECT 748.03 1.33 748.19 11.33 ; 
                RECT 748.03 0.63 748.19 1.33 ; 
                RECT 768.79 1.33 768.95 11.33 ; 
                RECT 768.79 0.63 768.95 1.33 ; 
                RECT 789.55 1.33 789.71 11.33 ; 
                RECT 789.55 0.63 789.71 1.33 ; 
                RECT 810.31 1.33 810.47 11.33 ; 
                RECT 810.31 0.63 810.47 1.33 ; 
                RECT 831.07 1.33 831.23 11.33 ; 
                RECT 831.07 0.63 831.23 1.33 ; 
                RECT 851.83 1.33 851.99 11.33 ; 
                RECT 851.83 0.63 851.99 1.33 ; 
                RECT 872.59 1.33 872.75 11.33 ; 
                RECT 872.59 0.63 872.75 1.33 ; 
                RECT 893.35 1.33 893.51 11.33 ; 
                RECT 893.35 0.63 893.51 1.33 ; 
                RECT 914.11 1.33 914.27 11.33 ; 
                RECT 914.11 0.63 914.27 1.33 ; 
                RECT 934.87 1.33 935.03 11.33 ; 
                RECT 934.87 0.63 935.03 1.33 ; 
                RECT 955.63 1.33 955.79 11.33 ; 
                RECT 955.63 0.63 955.79 1.33 ; 
                RECT 976.39 1.33 976.55 11.33 ; 
                RECT 976.39 0.63 976.55 1.33 ; 
                RECT 997.15 1.33 997.31 11.33 ; 
                RECT 997.15 0.63 997.31 1.33 ; 
                RECT 1017.91 1.33 1018.07 11.33 ; 
                RECT 1017.91 0.63 1018.07 1.33 ; 
                RECT 1038.67 1.33 1038.83 11.33 ; 
                RECT 1038.67 0.63 1038.83 1.33 ; 
                RECT 0.67 0.63 1038.83 0.89 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.05 1038.88 0.31 ; 
        END 
    END B 
END hvn_w1000u_l10u_ng100 
END LIBRARY 

