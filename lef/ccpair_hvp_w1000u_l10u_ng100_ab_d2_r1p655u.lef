VERSION 5.8 ; 
MACRO ccpair_hvp_w1000u_l10u_ng100_ab_d2_r1p655u
    CLASS BLOCK  ;
    FOREIGN ccpair_hvp_w1000u_l10u_ng100_ab_d2_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1084.69 BY 30.765 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.645 3.225 33.805 14.335 ; 
                RECT 75.165 3.225 75.325 14.335 ; 
                RECT 116.685 3.225 116.845 14.335 ; 
                RECT 158.205 3.225 158.365 14.335 ; 
                RECT 199.725 3.225 199.885 14.335 ; 
                RECT 241.245 3.225 241.405 14.335 ; 
                RECT 282.765 3.225 282.925 14.335 ; 
                RECT 324.285 3.225 324.445 14.335 ; 
                RECT 365.805 3.225 365.965 14.335 ; 
                RECT 407.325 3.225 407.485 14.335 ; 
                RECT 448.845 3.225 449.005 14.335 ; 
                RECT 490.365 3.225 490.525 14.335 ; 
                RECT 531.885 3.225 532.045 14.335 ; 
                RECT 573.405 3.225 573.565 14.335 ; 
                RECT 614.925 3.225 615.085 14.335 ; 
                RECT 656.445 3.225 656.605 14.335 ; 
                RECT 697.965 3.225 698.125 14.335 ; 
                RECT 739.485 3.225 739.645 14.335 ; 
                RECT 781.005 3.225 781.165 14.335 ; 
                RECT 822.525 3.225 822.685 14.335 ; 
                RECT 864.045 3.225 864.205 14.335 ; 
                RECT 905.565 3.225 905.725 14.335 ; 
                RECT 947.085 3.225 947.245 14.335 ; 
                RECT 988.605 3.225 988.765 14.335 ; 
                RECT 1030.125 3.225 1030.285 14.335 ; 
                RECT 33.58 14.075 1051.11 14.335 ; 
                RECT 54.405 17.54 54.565 28.65 ; 
                RECT 95.925 17.54 96.085 28.65 ; 
                RECT 137.445 17.54 137.605 28.65 ; 
                RECT 178.965 17.54 179.125 28.65 ; 
                RECT 220.485 17.54 220.645 28.65 ; 
                RECT 262.005 17.54 262.165 28.65 ; 
                RECT 303.525 17.54 303.685 28.65 ; 
                RECT 345.045 17.54 345.205 28.65 ; 
                RECT 386.565 17.54 386.725 28.65 ; 
                RECT 428.085 17.54 428.245 28.65 ; 
                RECT 469.605 17.54 469.765 28.65 ; 
                RECT 511.125 17.54 511.285 28.65 ; 
                RECT 552.645 17.54 552.805 28.65 ; 
                RECT 594.165 17.54 594.325 28.65 ; 
                RECT 635.685 17.54 635.845 28.65 ; 
                RECT 677.205 17.54 677.365 28.65 ; 
                RECT 718.725 17.54 718.885 28.65 ; 
                RECT 760.245 17.54 760.405 28.65 ; 
                RECT 801.765 17.54 801.925 28.65 ; 
                RECT 843.285 17.54 843.445 28.65 ; 
                RECT 884.805 17.54 884.965 28.65 ; 
                RECT 926.325 17.54 926.485 28.65 ; 
                RECT 967.845 17.54 968.005 28.65 ; 
                RECT 1009.365 17.54 1009.525 28.65 ; 
                RECT 1050.885 17.54 1051.045 28.65 ; 
                RECT 33.58 28.39 1051.11 28.65 ; 
            LAYER Metal2 ;
                RECT 33.525 14.005 33.925 14.405 ; 
                RECT 33.525 28.32 33.925 28.72 ; 
            LAYER Metal3 ;
                RECT 33.625 14.06 33.825 28.665 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 54.405 2.115 54.565 13.225 ; 
                RECT 95.925 2.115 96.085 13.225 ; 
                RECT 137.445 2.115 137.605 13.225 ; 
                RECT 178.965 2.115 179.125 13.225 ; 
                RECT 220.485 2.115 220.645 13.225 ; 
                RECT 262.005 2.115 262.165 13.225 ; 
                RECT 303.525 2.115 303.685 13.225 ; 
                RECT 345.045 2.115 345.205 13.225 ; 
                RECT 386.565 2.115 386.725 13.225 ; 
                RECT 428.085 2.115 428.245 13.225 ; 
                RECT 469.605 2.115 469.765 13.225 ; 
                RECT 511.125 2.115 511.285 13.225 ; 
                RECT 552.645 2.115 552.805 13.225 ; 
                RECT 594.165 2.115 594.325 13.225 ; 
                RECT 635.685 2.115 635.845 13.225 ; 
                RECT 677.205 2.115 677.365 13.225 ; 
                RECT 718.725 2.115 718.885 13.225 ; 
                RECT 760.245 2.115 760.405 13.225 ; 
                RECT 801.765 2.115 801.925 13.225 ; 
                RECT 843.285 2.115 843.445 13.225 ; 
                RECT 884.805 2.115 884.965 13.225 ; 
                RECT 926.325 2.115 926.485 13.225 ; 
                RECT 967.845 2.115 968.005 13.225 ; 
                RECT 1009.365 2.115 1009.525 13.225 ; 
                RECT 1050.885 2.115 1051.045 13.225 ; 
                RECT 33.58 2.115 1051.11 2.375 ; 
                RECT 33.645 16.43 33.805 27.54 ; 
                RECT 75.165 16.43 75.325 27.54 ; 
                RECT 116.685 16.43 116.845 27.54 ; 
                RECT 158.205 16.43 158.365 27.54 ; 
                RECT 199.725 16.43 199.885 27.54 ; 
                RECT 241.245 16.43 241.405 27.54 ; 
                RECT 282.765 16.43 282.925 27.54 ; 
                RECT 324.285 16.43 324.445 27.54 ; 
                RECT 365.805 16.43 365.965 27.54 ; 
                RECT 407.325 16.43 407.485 27.54 ; 
                RECT 448.845 16.43 449.005 27.54 ; 
                RECT 490.365 16.43 490.525 27.54 ; 
                RECT 531.885 16.43 532.045 27.54 ; 
                RECT 573.405 16.43 573.565 27.54 ; 
                RECT 614.925 16.43 615.085 27.54 ; 
                RECT 656.445 16.43 656.605 27.54 ; 
                RECT 697.965 16.43 698.125 27.54 ; 
                RECT 739.485 16.43 739.645 27.54 ; 
                RECT 781.005 16.43 781.165 27.54 ; 
                RECT 822.525 16.43 822.685 27.54 ; 
                RECT 864.045 16.43 864.205 27.54 ; 
                RECT 905.565 16.43 905.725 27.54 ; 
                RECT 947.085 16.43 947.245 27.54 ; 
                RECT 988.605 16.43 988.765 27.54 ; 
                RECT 1030.125 16.43 1030.285 27.54 ; 
                RECT 33.58 16.43 1051.11 16.69 ; 
            LAYER Metal2 ;
                RECT 1050.765 2.045 1051.165 2.445 ; 
                RECT 1050.765 16.36 1051.165 16.76 ; 
            LAYER Metal3 ;
                RECT 1050.865 2.1 1051.065 16.705 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 23.195 13.575 23.495 13.895 ; 
                RECT 23.195 27.89 23.495 28.21 ; 
            LAYER Metal2 ;
                RECT 23.145 13.535 23.545 13.935 ; 
                RECT 23.145 27.85 23.545 28.25 ; 
            LAYER Metal3 ;
                RECT 23.245 13.59 23.445 28.195 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1061.195 2.555 1061.495 2.875 ; 
                RECT 1061.195 16.87 1061.495 17.19 ; 
            LAYER Metal2 ;
                RECT 1061.145 2.515 1061.545 2.915 ; 
                RECT 1061.145 16.83 1061.545 17.23 ; 
            LAYER Metal3 ;
                RECT 1061.245 2.57 1061.445 17.175 ; 
        END 
    END GB 
    PIN S 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.505 3.225 2.665 13.225 ; 
                RECT 2.48 8.08 2.69 8.37 ; 
                RECT 23.265 3.225 23.425 13.225 ; 
                RECT 23.24 8.08 23.45 8.37 ; 
                RECT 44.025 3.225 44.185 13.225 ; 
                RECT 44 8.08 44.21 8.37 ; 
                RECT 64.785 3.225 64.945 13.225 ; 
                RECT 64.76 8.08 64.97 8.37 ; 
                RECT 85.545 3.225 85.705 13.225 ; 
                RECT 85.52 8.08 85.73 8.37 ; 
                RECT 106.305 3.225 106.465 13.225 ; 
                RECT 106.28 8.08 106.49 8.37 ; 
                RECT 127.065 3.225 127.225 13.225 ; 
                RECT 127.04 8.08 127.25 8.37 ; 
                RECT 147.825 3.225 147.985 13.225 ; 
                RECT 147.8 8.08 148.01 8.37 ; 
                RECT 168.585 3.225 168.745 13.225 ; 
                RECT 168.56 8.08 168.77 8.37 ; 
                RECT 189.345 3.225 189.505 13.225 ; 
                RECT 189.32 8.08 189.53 8.37 ; 
                RECT 210.105 3.225 210.265 13.225 ; 
                RECT 210.08 8.08 210.29 8.37 ; 
                RECT 230.865 3.225 231.025 13.225 ; 
                RECT 230.84 8.08 231.05 8.37 ; 
                RECT 251.625 3.225 251.785 13.225 ; 
                RECT 251.6 8.08 251.81 8.37 ; 
                RECT 272.385 3.225 272.545 13.225 ; 
                RECT 272.36 8.08 272.57 8.37 ; 
                RECT 293.145 3.225 293.305 13.225 ; 
                RECT 293.12 8.08 293.33 8.37 ; 
                RECT 313.905 3.225 314.065 13.225 ; 
                RECT 313.88 8.08 314.09 8.37 ; 
                RECT 334.665 3.225 334.825 13.225 ; 
                RECT 334.64 8.08 334.85 8.37 ; 
                RECT 355.425 3.225 355.585 13.225 ; 
                RECT 355.4 8.08 355.61 8.37 ; 
                RECT 376.185 3.225 376.345 13.225 ; 
                RECT 376.16 8.08 376.37 8.37 ; 
                RECT 396.945 3.225 397.105 13.225 ; 
                RECT 396.92 8.08 397.13 8.37 ; 
                RECT 417.705 3.225 417.865 13.225 ; 
                RECT 417.68 8.08 417.89 8.37 ; 
                RECT 438.465 3.225 438.625 13.225 ; 
                RECT 438.44 8.08 438.65 8.37 ; 
                RECT 459.225 3.225 459.385 13.225 ; 
                RECT 459.2 8.08 459.41 8.37 ; 
                RECT 479.985 3.225 480.145 13.225 ; 
                RECT 479.96 8.08 480.17 8.37 ; 
                RECT 500.745 3.225 500.905 13.225 ; 
                RECT 500.72 8.08 500.93 8.37 ; 
                RECT 521.505 3.225 521.665 13.225 ; 
                RECT 521.48 8.08 521.69 8.37 ; 
                RECT 542.265 3.225 542.425 13.225 ; 
                RECT 542.24 8.08 542.45 8.37 ; 
                RECT 563.025 3.225 563.185 13.225 ; 
                RECT 563 8.08 563.21 8.37 ; 
                RECT 583.785 3.225 583.945 13.225 ; 
                RECT 583.76 8.08 583.97 8.37 ; 
                RECT 604.545 3.225 604.705 13.225 ; 
                RECT 604.52 8.08 604.73 8.37 ; 
                RECT 625.305 3.225 625.465 13.225 ; 
                RECT 625.28 8.08 625.49 8.37 ; 
                RECT 646.065 3.225 646.225 13.225 ; 
                RECT 646.04 8.08 646.25 8.37 ; 
                RECT 666.825 3.225 666.985 13.225 ; 
                RECT 666.8 8.08 667.01 8.37 ; 
                RECT 687.585 3.225 687.745 13.225 ; 
                RECT 687.56 8.08 687.77 8.37 ; 
                RECT 708.345 3.225 708.505 13.225 ; 
                RECT 708.32 8.08 708.53 8.37 ; 
                RECT 729.105 3.225 729.265 13.225 ; 
                RECT 729.08 8.08 729.29 8.37 ; 
                RECT 749.865 3.225 750.025 13.225 ; 
                RECT 749.84 8.08 750.05 8.37 ; 
                RECT 770.625 3.225 770.785 13.225 ; 
                RECT 770.6 8.08 770.81 8.37 ; 
                RECT 791.385 3.225 791.545 13.225 ; 
                RECT 791.36 8.08 791.57 8.37 ; 
                RECT 812.145 3.225 812.305 13.225 ; 
                RECT 812.12 8.08 812.33 8.37 ; 
                RECT 832.905 3.225 833.065 13.225 ; 
                RECT 832.88 8.08 833.09 8.37 ; 
                RECT 853.665 3.225 853.825 13.225 ; 
                RECT 853.64 8.08 853.85 8.37 ; 
                RECT 874.425 3.225 874.585 13.225 ; 
                RECT 874.4 8.08 874.61 8.37 ; 
                RECT 895.185 3.225 895.345 13.225 ; 
                RECT 895.16 8.08 895.37 8.37 ; 
                RECT 915.945 3.225 916.105 13.225 ; 
                RECT 915.92 8.08 916.13 8.37 ; 
                RECT 936.705 3.225 936.865 13.225 ; 
                RECT 936.68 8.08 936.89 8.37 ; 
                RECT 957.465 3.225 957.625 13.225 ; 
                RECT 957.44 8.08 957.65 8.37 ; 
                RECT 978.225 3.225 978.385 13.225 ; 
                RECT 978.2 8.08 978.41 8.37 ; 
                RECT 998.985 3.225 999.145 13.225 ; 
                RECT 998.96 8.08 999.17 8.37 ; 
                RECT 1019.745 3.225 1019.905 13.225 ; 
                RECT 1019.72 8.08 1019.93 8.37 ; 
                RECT 1040.505 3.225 1040.665 13.225 ; 
                RECT 1040.48 8.08 1040.69 8.37 ; 
                RECT 1061.265 3.225 1061.425 13.225 ; 
                RECT 1061.24 8.08 1061.45 8.37 ; 
                RECT 1082.025 3.225 1082.185 13.225 ; 
                RECT 1082 8.08 1082.21 8.37 ; 
                RECT 2.505 17.54 2.665 27.54 ; 
                RECT 2.48 22.395 2.69 22.685 ; 
                RECT 23.265 17.54 23.425 27.54 ; 
                RECT 23.24 22.395 23.45 22.685 ; 
                RECT 44.025 17.54 44.185 27.54 ; 
                RECT 44 22.395 44.21 22.685 ; 
                RECT 64.785 17.54 64.945 27.54 ; 
                RECT 64.76 22.395 64.97 22.685 ; 
                RECT 85.545 17.54 85.705 27.54 ; 
                RECT 85.52 22.395 85.73 22.685 ; 
                RECT 106.305 17.54 106.465 27.54 ; 
                RECT 106.28 22.395 106.49 22.685 ; 
                RECT 127.065 17.54 127.225 27.54 ; 
                RECT 127.04 22.395 127.25 22.685 ; 
                RECT 147.825 17.54 147.985 27.54 ; 
                RECT 147.8 22.395 148.01 22.685 ; 
                RECT 168.585 17.54 168.745 27.54 ; 
                RECT 168.56 22.395 168.77 22.685 ; 
                RECT 189.345 17.54 189.505 27.54 ; 
                RECT 189.32 22.395 189.53 22.685 ; 
                RECT 210.105 17.54 210.265 27.54 ; 
                RECT 210.08 22.395 210.29 22.685 ; 
                RECT 230.865 17.54 231.025 27.54 ; 
                RECT 230.84 22.395 231.05 22.685 ; 
                RECT 251.625 17.54 251.785 27.54 ; 
                RECT 251.6 22.395 251.81 22.685 ; 
                RECT 272.385 17.54 272.545 27.54 ; 
                RECT 272.36 22.395 272.57 22.685 ; 
                RECT 293.145 17.54 293.305 27.54 ; 
                RECT 293.12 22.395 293.33 22.685 ; 
                RECT 313.905 17.54 314.065 27.54 ; 
                RECT 313.88 22.395 314.09 22.685 ; 
                RECT 334.665 17.54 334.825 27.54 ; 
                RECT 334.64 22.395 334.85 22.685 ; 
                RECT 355.425 17.54 355.585 27.54 ; 
                RECT 355.4 22.395 355.61 22.685 ; 
                RECT 376.185 17.54 376.345 27.54 ; 
                RECT 376.16 22.395 376.37 22.685 ; 
                RECT 396.945 17.54 397.105 27.54 ; 
                RECT 396.92 22.395 397.13 22.685 ; 
                RECT 417.705 17.54 417.865 27.54 ; 
                RECT 417.68 22.395 417.89 22.685 ; 
                RECT 438.465 17.54 438.625 27.54 ; 
                RECT 438.44 22.395 438.65 22.685 ; 
                RECT 459.225 17.54 459.385 27.54 ; 
                RECT 459.2 22.395 459.41 22.685 ; 
                RECT 479.985 17.54 480.145 27.54 ; 
                RECT 479.96 22.395 480.17 22.685 ; 
                RECT 500.745 17.54 500.905 27.54 ; 
                RECT 500.72 22.395 500.93 22.685 ; 
                RECT 521.505 17.54 521.665 27.54 ; 
                RECT 521.48 22.395 521.69 22.685 ; 
                RECT 542.265 17.54 542.425 27.54 ; 
                RECT 542.24 22.395 542.45 22.685 ; 
                RECT 563.025 17.54 563.185 27.54 ; 
                RECT 563 22.395 563.21 22.685 ; 
                RECT 583.785 17.54 583.945 27.54 ; 
                RECT 583.76 22.395 583.97 22.685 ; 
                RECT 604.545 17.54 604.705 27.54 ; 
                RECT 604.52 22.395 604.73 22.685 ; 
                RECT 625.305 17.54 625.465 27.54 ; 
                RECT 625.28 22.395 625.49 22.685 ; 
                RECT 646.065 17.54 646.225 27.54 ; 
                RECT 646.04 22.395 646.25 22.685 ; 
                RECT 666.825 17.54 666.985 27.54 ; 
                RECT 666.8 22.395 667.01 22.685 ; 
                RECT 687.585 17.54 687.745 27.54 ; 
                RECT 687.56 22.395 687.77 22.685 ; 
                RECT 708.345 17.54 708.505 27.54 ; 
                RECT 708.32 22.395 708.53 22.685 ; 
                RECT 729.105 17.54 729.265 27.54 ; 
                RECT 729.08 22.395 729.29 22.685 ; 
                RECT 749.865 17.54 750.025 27.54 ; 
                RECT 749.84 22.395 750.05 22.685 ; 
                RECT 770.625 17.54 770.785 27.54 ; 
                RECT 770.6 22.395 770.81 22.685 ; 
                RECT 791.385 17.54 791.545 27.54 ; 
                RECT 791.36 22.395 791.57 22.685 ; 
                RECT 812.145 17.54 812.305 27.54 ; 
                RECT 812.12 22.395 812.33 22.685 ; 
                RECT 832.905 17.54 833.065 27.54 ; 
                RECT 832.88 22.395 833.09 22.685 ; 
                RECT 853.665 17.54 853.825 27.54 ; 
                RECT 853.64 22.395 853.85 22.685 ; 
                RECT 874.425 17.54 874.585 27.54 ; 
                RECT 874.4 22.395 874.61 22.685 ; 
                RECT 895.185 17.54 895.345 27.54 ; 
                RECT 895.16 22.395 895.37 22.685 ; 
                RECT 915.945 17.54 916.105 27.54 ; 
                RECT 915.92 22.395 916.13 22.685 ; 
                RECT 936.705 17.54 936.865 27.54 ; 
                RECT 936.68 22.395 936.89 22.685 ; 
                RECT 957.465 17.54 957.625 27.54 ; 
                RECT 957.44 22.395 957.65 22.685 ; 
                RECT 978.225 17.54 978.385 27.54 ; 
                RECT 978.2 22.395 978.41 22.685 ; 
                RECT 998.985 17.54 999.145 27.54 ; 
                RECT 998.96 22.395 999.17 22.685 ; 
                RECT 1019.745 17.54 1019.905 27.54 ; 
                RECT 1019.72 22.395 1019.93 22.685 ; 
                RECT 1040.505 17.54 1040.665 27.54 ; 
                RECT 1040.48 22.395 1040.69 22.685 ; 
                RECT 1061.265 17.54 1061.425 27.54 ; 
                RECT 1061.24 22.395 1061.45 22.685 ; 
                RECT 1082.025 17.54 1082.185 27.54 ; 
                RECT 1082 22.395 1082.21 22.685 ; 
            LAYER Metal2 ;
                RECT 2.44 8.125 1082.25 8.325 ; 
                RECT 2.44 22.44 1082.25 22.64 ; 
                RECT 542.245 8.125 542.445 22.64 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.695 0.24 7.855 3.135 ; 
                RECT 18.075 0.24 18.235 3.135 ; 
                RECT 1066.455 13.315 1066.615 16.21 ; 
                RECT 1076.835 13.315 1076.995 16.21 ; 
                RECT 12.885 3.225 13.045 16.21 ; 
                RECT 1071.645 0.24 1071.805 13.225 ; 
                RECT 7.695 14.555 7.855 17.45 ; 
                RECT 18.075 14.555 18.235 17.45 ; 
                RECT 1066.455 27.63 1066.615 30.525 ; 
                RECT 1076.835 27.63 1076.995 30.525 ; 
                RECT 12.885 17.54 13.045 30.525 ; 
                RECT 1071.645 14.555 1071.805 27.54 ; 
                RECT 0.24 0.24 1084.45 1.895 ; 
                RECT 0.24 14.555 1084.45 16.21 ; 
                RECT 0.24 1.895 1.895 14.555 ; 
                RECT 1082.795 1.895 1084.45 14.555 ; 
                RECT 0.24 28.87 1084.45 30.525 ; 
                RECT 0.24 16.21 1.895 28.87 ; 
                RECT 1082.795 16.21 1084.45 28.87 ; 
        END 
    END B 
END ccpair_hvp_w1000u_l10u_ng100_ab_d2_r1p655u 
END LIBRARY 

