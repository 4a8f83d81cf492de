VERSION 5.8 ; 
MACRO ccpair_hvn_w1000u_l10u_ng100_ab_d2_r1p655u
    CLASS BLOCK  ;
    FOREIGN ccpair_hvn_w1000u_l10u_ng100_ab_d2_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1084.27 BY 30.345 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.435 3.015 33.595 14.125 ; 
                RECT 74.955 3.015 75.115 14.125 ; 
                RECT 116.475 3.015 116.635 14.125 ; 
                RECT 157.995 3.015 158.155 14.125 ; 
                RECT 199.515 3.015 199.675 14.125 ; 
                RECT 241.035 3.015 241.195 14.125 ; 
                RECT 282.555 3.015 282.715 14.125 ; 
                RECT 324.075 3.015 324.235 14.125 ; 
                RECT 365.595 3.015 365.755 14.125 ; 
                RECT 407.115 3.015 407.275 14.125 ; 
                RECT 448.635 3.015 448.795 14.125 ; 
                RECT 490.155 3.015 490.315 14.125 ; 
                RECT 531.675 3.015 531.835 14.125 ; 
                RECT 573.195 3.015 573.355 14.125 ; 
                RECT 614.715 3.015 614.875 14.125 ; 
                RECT 656.235 3.015 656.395 14.125 ; 
                RECT 697.755 3.015 697.915 14.125 ; 
                RECT 739.275 3.015 739.435 14.125 ; 
                RECT 780.795 3.015 780.955 14.125 ; 
                RECT 822.315 3.015 822.475 14.125 ; 
                RECT 863.835 3.015 863.995 14.125 ; 
                RECT 905.355 3.015 905.515 14.125 ; 
                RECT 946.875 3.015 947.035 14.125 ; 
                RECT 988.395 3.015 988.555 14.125 ; 
                RECT 1029.915 3.015 1030.075 14.125 ; 
                RECT 33.37 13.865 1050.9 14.125 ; 
                RECT 54.195 17.33 54.355 28.44 ; 
                RECT 95.715 17.33 95.875 28.44 ; 
                RECT 137.235 17.33 137.395 28.44 ; 
                RECT 178.755 17.33 178.915 28.44 ; 
                RECT 220.275 17.33 220.435 28.44 ; 
                RECT 261.795 17.33 261.955 28.44 ; 
                RECT 303.315 17.33 303.475 28.44 ; 
                RECT 344.835 17.33 344.995 28.44 ; 
                RECT 386.355 17.33 386.515 28.44 ; 
                RECT 427.875 17.33 428.035 28.44 ; 
                RECT 469.395 17.33 469.555 28.44 ; 
                RECT 510.915 17.33 511.075 28.44 ; 
                RECT 552.435 17.33 552.595 28.44 ; 
                RECT 593.955 17.33 594.115 28.44 ; 
                RECT 635.475 17.33 635.635 28.44 ; 
                RECT 676.995 17.33 677.155 28.44 ; 
                RECT 718.515 17.33 718.675 28.44 ; 
                RECT 760.035 17.33 760.195 28.44 ; 
                RECT 801.555 17.33 801.715 28.44 ; 
                RECT 843.075 17.33 843.235 28.44 ; 
                RECT 884.595 17.33 884.755 28.44 ; 
                RECT 926.115 17.33 926.275 28.44 ; 
                RECT 967.635 17.33 967.795 28.44 ; 
                RECT 1009.155 17.33 1009.315 28.44 ; 
                RECT 1050.675 17.33 1050.835 28.44 ; 
                RECT 33.37 28.18 1050.9 28.44 ; 
            LAYER Metal2 ;
                RECT 33.315 13.795 33.715 14.195 ; 
                RECT 33.315 28.11 33.715 28.51 ; 
            LAYER Metal3 ;
                RECT 33.415 13.85 33.615 28.455 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 54.195 1.905 54.355 13.015 ; 
                RECT 95.715 1.905 95.875 13.015 ; 
                RECT 137.235 1.905 137.395 13.015 ; 
                RECT 178.755 1.905 178.915 13.015 ; 
                RECT 220.275 1.905 220.435 13.015 ; 
                RECT 261.795 1.905 261.955 13.015 ; 
                RECT 303.315 1.905 303.475 13.015 ; 
                RECT 344.835 1.905 344.995 13.015 ; 
                RECT 386.355 1.905 386.515 13.015 ; 
                RECT 427.875 1.905 428.035 13.015 ; 
                RECT 469.395 1.905 469.555 13.015 ; 
                RECT 510.915 1.905 511.075 13.015 ; 
                RECT 552.435 1.905 552.595 13.015 ; 
                RECT 593.955 1.905 594.115 13.015 ; 
                RECT 635.475 1.905 635.635 13.015 ; 
                RECT 676.995 1.905 677.155 13.015 ; 
                RECT 718.515 1.905 718.675 13.015 ; 
                RECT 760.035 1.905 760.195 13.015 ; 
                RECT 801.555 1.905 801.715 13.015 ; 
                RECT 843.075 1.905 843.235 13.015 ; 
                RECT 884.595 1.905 884.755 13.015 ; 
                RECT 926.115 1.905 926.275 13.015 ; 
                RECT 967.635 1.905 967.795 13.015 ; 
                RECT 1009.155 1.905 1009.315 13.015 ; 
                RECT 1050.675 1.905 1050.835 13.015 ; 
                RECT 33.37 1.905 1050.9 2.165 ; 
                RECT 33.435 16.22 33.595 27.33 ; 
                RECT 74.955 16.22 75.115 27.33 ; 
                RECT 116.475 16.22 116.635 27.33 ; 
                RECT 157.995 16.22 158.155 27.33 ; 
                RECT 199.515 16.22 199.675 27.33 ; 
                RECT 241.035 16.22 241.195 27.33 ; 
                RECT 282.555 16.22 282.715 27.33 ; 
                RECT 324.075 16.22 324.235 27.33 ; 
                RECT 365.595 16.22 365.755 27.33 ; 
                RECT 407.115 16.22 407.275 27.33 ; 
                RECT 448.635 16.22 448.795 27.33 ; 
                RECT 490.155 16.22 490.315 27.33 ; 
                RECT 531.675 16.22 531.835 27.33 ; 
                RECT 573.195 16.22 573.355 27.33 ; 
                RECT 614.715 16.22 614.875 27.33 ; 
                RECT 656.235 16.22 656.395 27.33 ; 
                RECT 697.755 16.22 697.915 27.33 ; 
                RECT 739.275 16.22 739.435 27.33 ; 
                RECT 780.795 16.22 780.955 27.33 ; 
                RECT 822.315 16.22 822.475 27.33 ; 
                RECT 863.835 16.22 863.995 27.33 ; 
                RECT 905.355 16.22 905.515 27.33 ; 
                RECT 946.875 16.22 947.035 27.33 ; 
                RECT 988.395 16.22 988.555 27.33 ; 
                RECT 1029.915 16.22 1030.075 27.33 ; 
                RECT 33.37 16.22 1050.9 16.48 ; 
            LAYER Metal2 ;
                RECT 1050.555 1.835 1050.955 2.235 ; 
                RECT 1050.555 16.15 1050.955 16.55 ; 
            LAYER Metal3 ;
                RECT 1050.655 1.89 1050.855 16.495 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 22.985 13.365 23.285 13.685 ; 
                RECT 22.985 27.68 23.285 28 ; 
            LAYER Metal2 ;
                RECT 22.935 13.325 23.335 13.725 ; 
                RECT 22.935 27.64 23.335 28.04 ; 
            LAYER Metal3 ;
                RECT 23.035 13.38 23.235 27.985 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1060.985 2.345 1061.285 2.665 ; 
                RECT 1060.985 16.66 1061.285 16.98 ; 
            LAYER Metal2 ;
                RECT 1060.935 2.305 1061.335 2.705 ; 
                RECT 1060.935 16.62 1061.335 17.02 ; 
            LAYER Metal3 ;
                RECT 1061.035 2.36 1061.235 16.965 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.295 3.015 2.455 13.015 ; 
                RECT 2.27 7.87 2.48 8.16 ; 
                RECT 23.055 3.015 23.215 13.015 ; 
                RECT 23.03 7.87 23.24 8.16 ; 
                RECT 43.815 3.015 43.975 13.015 ; 
                RECT 43.79 7.87 44 8.16 ; 
                RECT 64.575 3.015 64.735 13.015 ; 
                RECT 64.55 7.87 64.76 8.16 ; 
                RECT 85.335 3.015 85.495 13.015 ; 
                RECT 85.31 7.87 85.52 8.16 ; 
                RECT 106.095 3.015 106.255 13.015 ; 
                RECT 106.07 7.87 106.28 8.16 ; 
                RECT 126.855 3.015 127.015 13.015 ; 
                RECT 126.83 7.87 127.04 8.16 ; 
                RECT 147.615 3.015 147.775 13.015 ; 
                RECT 147.59 7.87 147.8 8.16 ; 
                RECT 168.375 3.015 168.535 13.015 ; 
                RECT 168.35 7.87 168.56 8.16 ; 
                RECT 189.135 3.015 189.295 13.015 ; 
                RECT 189.11 7.87 189.32 8.16 ; 
                RECT 209.895 3.015 210.055 13.015 ; 
                RECT 209.87 7.87 210.08 8.16 ; 
                RECT 230.655 3.015 230.815 13.015 ; 
                RECT 230.63 7.87 230.84 8.16 ; 
                RECT 251.415 3.015 251.575 13.015 ; 
                RECT 251.39 7.87 251.6 8.16 ; 
                RECT 272.175 3.015 272.335 13.015 ; 
                RECT 272.15 7.87 272.36 8.16 ; 
                RECT 292.935 3.015 293.095 13.015 ; 
                RECT 292.91 7.87 293.12 8.16 ; 
                RECT 313.695 3.015 313.855 13.015 ; 
                RECT 313.67 7.87 313.88 8.16 ; 
                RECT 334.455 3.015 334.615 13.015 ; 
                RECT 334.43 7.87 334.64 8.16 ; 
                RECT 355.215 3.015 355.375 13.015 ; 
                RECT 355.19 7.87 355.4 8.16 ; 
                RECT 375.975 3.015 376.135 13.015 ; 
                RECT 375.95 7.87 376.16 8.16 ; 
                RECT 396.735 3.015 396.895 13.015 ; 
                RECT 396.71 7.87 396.92 8.16 ; 
                RECT 417.495 3.015 417.655 13.015 ; 
                RECT 417.47 7.87 417.68 8.16 ; 
                RECT 438.255 3.015 438.415 13.015 ; 
                RECT 438.23 7.87 438.44 8.16 ; 
                RECT 459.015 3.015 459.175 13.015 ; 
                RECT 458.99 7.87 459.2 8.16 ; 
                RECT 479.775 3.015 479.935 13.015 ; 
                RECT 479.75 7.87 479.96 8.16 ; 
                RECT 500.535 3.015 500.695 13.015 ; 
                RECT 500.51 7.87 500.72 8.16 ; 
                RECT 521.295 3.015 521.455 13.015 ; 
                RECT 521.27 7.87 521.48 8.16 ; 
                RECT 542.055 3.015 542.215 13.015 ; 
                RECT 542.03 7.87 542.24 8.16 ; 
                RECT 562.815 3.015 562.975 13.015 ; 
                RECT 562.79 7.87 563 8.16 ; 
                RECT 583.575 3.015 583.735 13.015 ; 
                RECT 583.55 7.87 583.76 8.16 ; 
                RECT 604.335 3.015 604.495 13.015 ; 
                RECT 604.31 7.87 604.52 8.16 ; 
                RECT 625.095 3.015 625.255 13.015 ; 
                RECT 625.07 7.87 625.28 8.16 ; 
                RECT 645.855 3.015 646.015 13.015 ; 
                RECT 645.83 7.87 646.04 8.16 ; 
                RECT 666.615 3.015 666.775 13.015 ; 
                RECT 666.59 7.87 666.8 8.16 ; 
                RECT 687.375 3.015 687.535 13.015 ; 
                RECT 687.35 7.87 687.56 8.16 ; 
                RECT 708.135 3.015 708.295 13.015 ; 
                RECT 708.11 7.87 708.32 8.16 ; 
                RECT 728.895 3.015 729.055 13.015 ; 
                RECT 728.87 7.87 729.08 8.16 ; 
                RECT 749.655 3.015 749.815 13.015 ; 
                RECT 749.63 7.87 749.84 8.16 ; 
                RECT 770.415 3.015 770.575 13.015 ; 
                RECT 770.39 7.87 770.6 8.16 ; 
                RECT 791.175 3.015 791.335 13.015 ; 
                RECT 791.15 7.87 791.36 8.16 ; 
                RECT 811.935 3.015 812.095 13.015 ; 
                RECT 811.91 7.87 812.12 8.16 ; 
                RECT 832.695 3.015 832.855 13.015 ; 
                RECT 832.67 7.87 832.88 8.16 ; 
                RECT 853.455 3.015 853.615 13.015 ; 
                RECT 853.43 7.87 853.64 8.16 ; 
                RECT 874.215 3.015 874.375 13.015 ; 
                RECT 874.19 7.87 874.4 8.16 ; 
                RECT 894.975 3.015 895.135 13.015 ; 
                RECT 894.95 7.87 895.16 8.16 ; 
                RECT 915.735 3.015 915.895 13.015 ; 
                RECT 915.71 7.87 915.92 8.16 ; 
                RECT 936.495 3.015 936.655 13.015 ; 
                RECT 936.47 7.87 936.68 8.16 ; 
                RECT 957.255 3.015 957.415 13.015 ; 
                RECT 957.23 7.87 957.44 8.16 ; 
                RECT 978.015 3.015 978.175 13.015 ; 
                RECT 977.99 7.87 978.2 8.16 ; 
                RECT 998.775 3.015 998.935 13.015 ; 
                RECT 998.75 7.87 998.96 8.16 ; 
                RECT 1019.535 3.015 1019.695 13.015 ; 
                RECT 1019.51 7.87 1019.72 8.16 ; 
                RECT 1040.295 3.015 1040.455 13.015 ; 
                RECT 1040.27 7.87 1040.48 8.16 ; 
                RECT 1061.055 3.015 1061.215 13.015 ; 
                RECT 1061.03 7.87 1061.24 8.16 ; 
                RECT 1081.815 3.015 1081.975 13.015 ; 
                RECT 1081.79 7.87 1082 8.16 ; 
                RECT 2.295 17.33 2.455 27.33 ; 
                RECT 2.27 22.185 2.48 22.475 ; 
                RECT 23.055 17.33 23.215 27.33 ; 
                RECT 23.03 22.185 23.24 22.475 ; 
                RECT 43.815 17.33 43.975 27.33 ; 
                RECT 43.79 22.185 44 22.475 ; 
                RECT 64.575 17.33 64.735 27.33 ; 
                RECT 64.55 22.185 64.76 22.475 ; 
                RECT 85.335 17.33 85.495 27.33 ; 
                RECT 85.31 22.185 85.52 22.475 ; 
                RECT 106.095 17.33 106.255 27.33 ; 
                RECT 106.07 22.185 106.28 22.475 ; 
                RECT 126.855 17.33 127.015 27.33 ; 
                RECT 126.83 22.185 127.04 22.475 ; 
                RECT 147.615 17.33 147.775 27.33 ; 
                RECT 147.59 22.185 147.8 22.475 ; 
                RECT 168.375 17.33 168.535 27.33 ; 
                RECT 168.35 22.185 168.56 22.475 ; 
                RECT 189.135 17.33 189.295 27.33 ; 
                RECT 189.11 22.185 189.32 22.475 ; 
                RECT 209.895 17.33 210.055 27.33 ; 
                RECT 209.87 22.185 210.08 22.475 ; 
                RECT 230.655 17.33 230.815 27.33 ; 
                RECT 230.63 22.185 230.84 22.475 ; 
                RECT 251.415 17.33 251.575 27.33 ; 
                RECT 251.39 22.185 251.6 22.475 ; 
                RECT 272.175 17.33 272.335 27.33 ; 
                RECT 272.15 22.185 272.36 22.475 ; 
                RECT 292.935 17.33 293.095 27.33 ; 
                RECT 292.91 22.185 293.12 22.475 ; 
                RECT 313.695 17.33 313.855 27.33 ; 
                RECT 313.67 22.185 313.88 22.475 ; 
                RECT 334.455 17.33 334.615 27.33 ; 
                RECT 334.43 22.185 334.64 22.475 ; 
                RECT 355.215 17.33 355.375 27.33 ; 
                RECT 355.19 22.185 355.4 22.475 ; 
                RECT 375.975 17.33 376.135 27.33 ; 
                RECT 375.95 22.185 376.16 22.475 ; 
                RECT 396.735 17.33 396.895 27.33 ; 
                RECT 396.71 22.185 396.92 22.475 ; 
                RECT 417.495 17.33 417.655 27.33 ; 
                RECT 417.47 22.185 417.68 22.475 ; 
                RECT 438.255 17.33 438.415 27.33 ; 
                RECT 438.23 22.185 438.44 22.475 ; 
                RECT 459.015 17.33 459.175 27.33 ; 
                RECT 458.99 22.185 459.2 22.475 ; 
                RECT 479.775 17.33 479.935 27.33 ; 
                RECT 479.75 22.185 479.96 22.475 ; 
                RECT 500.535 17.33 500.695 27.33 ; 
                RECT 500.51 22.185 500.72 22.475 ; 
                RECT 521.295 17.33 521.455 27.33 ; 
                RECT 521.27 22.185 521.48 22.475 ; 
                RECT 542.055 17.33 542.215 27.33 ; 
                RECT 542.03 22.185 542.24 22.475 ; 
                RECT 562.815 17.33 562.975 27.33 ; 
                RECT 562.79 22.185 563 22.475 ; 
                RECT 583.575 17.33 583.735 27.33 ; 
                RECT 583.55 22.185 583.76 22.475 ; 
                RECT 604.335 17.33 604.495 27.33 ; 
                RECT 604.31 22.185 604.52 22.475 ; 
                RECT 625.095 17.33 625.255 27.33 ; 
                RECT 625.07 22.185 625.28 22.475 ; 
                RECT 645.855 17.33 646.015 27.33 ; 
                RECT 645.83 22.185 646.04 22.475 ; 
                RECT 666.615 17.33 666.775 27.33 ; 
                RECT 666.59 22.185 666.8 22.475 ; 
                RECT 687.375 17.33 687.535 27.33 ; 
                RECT 687.35 22.185 687.56 22.475 ; 
                RECT 708.135 17.33 708.295 27.33 ; 
                RECT 708.11 22.185 708.32 22.475 ; 
                RECT 728.895 17.33 729.055 27.33 ; 
                RECT 728.87 22.185 729.08 22.475 ; 
                RECT 749.655 17.33 749.815 27.33 ; 
                RECT 749.63 22.185 749.84 22.475 ; 
                RECT 770.415 17.33 770.575 27.33 ; 
                RECT 770.39 22.185 770.6 22.475 ; 
                RECT 791.175 17.33 791.335 27.33 ; 
                RECT 791.15 22.185 791.36 22.475 ; 
                RECT 811.935 17.33 812.095 27.33 ; 
                RECT 811.91 22.185 812.12 22.475 ; 
                RECT 832.695 17.33 832.855 27.33 ; 
                RECT 832.67 22.185 832.88 22.475 ; 
                RECT 853.455 17.33 853.615 27.33 ; 
                RECT 853.43 22.185 853.64 22.475 ; 
                RECT 874.215 17.33 874.375 27.33 ; 
                RECT 874.19 22.185 874.4 22.475 ; 
                RECT 894.975 17.33 895.135 27.33 ; 
                RECT 894.95 22.185 895.16 22.475 ; 
                RECT 915.735 17.33 915.895 27.33 ; 
                RECT 915.71 22.185 915.92 22.475 ; 
                RECT 936.495 17.33 936.655 27.33 ; 
                RECT 936.47 22.185 936.68 22.475 ; 
                RECT 957.255 17.33 957.415 27.33 ; 
                RECT 957.23 22.185 957.44 22.475 ; 
                RECT 978.015 17.33 978.175 27.33 ; 
                RECT 977.99 22.185 978.2 22.475 ; 
                RECT 998.775 17.33 998.935 27.33 ; 
                RECT 998.75 22.185 998.96 22.475 ; 
                RECT 1019.535 17.33 1019.695 27.33 ; 
                RECT 1019.51 22.185 1019.72 22.475 ; 
                RECT 1040.295 17.33 1040.455 27.33 ; 
                RECT 1040.27 22.185 1040.48 22.475 ; 
                RECT 1061.055 17.33 1061.215 27.33 ; 
                RECT 1061.03 22.185 1061.24 22.475 ; 
                RECT 1081.815 17.33 1081.975 27.33 ; 
                RECT 1081.79 22.185 1082 22.475 ; 
            LAYER Metal2 ;
                RECT 2.23 7.915 1082.04 8.115 ; 
                RECT 2.23 22.23 1082.04 22.43 ; 
                RECT 542.035 7.915 542.235 22.43 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.485 0.03 7.645 2.925 ; 
                RECT 17.865 0.03 18.025 2.925 ; 
                RECT 1066.245 13.105 1066.405 16 ; 
                RECT 1076.625 13.105 1076.785 16 ; 
                RECT 12.675 3.015 12.835 16 ; 
                RECT 1071.435 0.03 1071.595 13.015 ; 
                RECT 7.485 14.345 7.645 17.24 ; 
                RECT 17.865 14.345 18.025 17.24 ; 
                RECT 1066.245 27.42 1066.405 30.315 ; 
                RECT 1076.625 27.42 1076.785 30.315 ; 
                RECT 12.675 17.33 12.835 30.315 ; 
                RECT 1071.435 14.345 1071.595 27.33 ; 
                RECT 0.03 0.03 1084.24 1.685 ; 
                RECT 0.03 14.345 1084.24 16 ; 
                RECT 0.03 1.685 1.685 14.345 ; 
                RECT 1082.585 1.685 1084.24 14.345 ; 
                RECT 0.03 28.66 1084.24 30.315 ; 
                RECT 0.03 16 1.685 28.66 ; 
                RECT 1082.585 16 1084.24 28.66 ; 
        END 
    END B 
END ccpair_hvn_w1000u_l10u_ng100_ab_d2_r1p655u 
END LIBRARY 

