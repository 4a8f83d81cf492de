VERSION 5.8 ; 
MACRO ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1
    CLASS BLOCK  ;
    FOREIGN ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1043.03 BY 15.45 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 12.955 2.605 13.115 12.605 ; 
                RECT 12.955 12.605 13.115 13.545 ; 
                RECT 33.715 2.605 33.875 12.605 ; 
                RECT 33.715 12.605 33.875 13.545 ; 
                RECT 54.475 2.605 54.635 12.605 ; 
                RECT 54.475 12.605 54.635 13.545 ; 
                RECT 75.235 2.605 75.395 12.605 ; 
                RECT 75.235 12.605 75.395 13.545 ; 
                RECT 95.995 2.605 96.155 12.605 ; 
                RECT 95.995 12.605 96.155 13.545 ; 
                RECT 116.755 2.605 116.915 12.605 ; 
                RECT 116.755 12.605 116.915 13.545 ; 
                RECT 137.515 2.605 137.675 12.605 ; 
                RECT 137.515 12.605 137.675 13.545 ; 
                RECT 158.275 2.605 158.435 12.605 ; 
                RECT 158.275 12.605 158.435 13.545 ; 
                RECT 179.035 2.605 179.195 12.605 ; 
                RECT 179.035 12.605 179.195 13.545 ; 
                RECT 199.795 2.605 199.955 12.605 ; 
                RECT 199.795 12.605 199.955 13.545 ; 
                RECT 220.555 2.605 220.715 12.605 ; 
                RECT 220.555 12.605 220.715 13.545 ; 
                RECT 241.315 2.605 241.475 12.605 ; 
                RECT 241.315 12.605 241.475 13.545 ; 
                RECT 262.075 2.605 262.235 12.605 ; 
                RECT 262.075 12.605 262.235 13.545 ; 
                RECT 282.835 2.605 282.995 12.605 ; 
                RECT 282.835 12.605 282.995 13.545 ; 
                RECT 303.595 2.605 303.755 12.605 ; 
                RECT 303.595 12.605 303.755 13.545 ; 
                RECT 324.355 2.605 324.515 12.605 ; 
                RECT 324.355 12.605 324.515 13.545 ; 
                RECT 345.115 2.605 345.275 12.605 ; 
                RECT 345.115 12.605 345.275 13.545 ; 
                RECT 365.875 2.605 366.035 12.605 ; 
                RECT 365.875 12.605 366.035 13.545 ; 
                RECT 386.635 2.605 386.795 12.605 ; 
                RECT 386.635 12.605 386.795 13.545 ; 
                RECT 407.395 2.605 407.555 12.605 ; 
                RECT 407.395 12.605 407.555 13.545 ; 
                RECT 428.155 2.605 428.315 12.605 ; 
                RECT 428.155 12.605 428.315 13.545 ; 
                RECT 448.915 2.605 449.075 12.605 ; 
                RECT 448.915 12.605 449.075 13.545 ; 
                RECT 469.675 2.605 469.835 12.605 ; 
                RECT 469.675 12.605 469.835 13.545 ; 
                RECT 490.435 2.605 490.595 12.605 ; 
                RECT 490.435 12.605 490.595 13.545 ; 
                RECT 511.195 2.605 511.355 12.605 ; 
                RECT 511.195 12.605 511.355 13.545 ; 
                RECT 531.955 2.605 532.115 12.605 ; 
                RECT 531.955 12.605 532.115 13.545 ; 
                RECT 552.715 2.605 552.875 12.605 ; 
                RECT 552.715 12.605 552.875 13.545 ; 
                RECT 573.475 2.605 573.635 12.605 ; 
                RECT 573.475 12.605 573.635 13.545 ; 
                RECT 594.235 2.605 594.395 12.605 ; 
                RECT 594.235 12.605 594.395 13.545 ; 
                RECT 614.995 2.605 615.155 12.605 ; 
                RECT 614.995 12.605 615.155 13.545 ; 
                RECT 635.755 2.605 635.915 12.605 ; 
                RECT 635.755 12.605 635.915 13.545 ; 
                RECT 656.515 2.605 656.675 12.605 ; 
                RECT 656.515 12.605 656.675 13.545 ; 
                RECT 677.275 2.605 677.435 12.605 ; 
                RECT 677.275 12.605 677.435 13.545 ; 
                RECT 698.035 2.605 698.195 12.605 ; 
                RECT 698.035 12.605 698.195 13.545 ; 
                RECT 718.795 2.605 718.955 12.605 ; 
                RECT 718.795 12.605 718.955 13.545 ; 
                RECT 739.555 2.605 739.715 12.605 ; 
                RECT 739.555 12.605 739.715 13.545 ; 
                RECT 760.315 2.605 760.475 12.605 ; 
                RECT 760.315 12.605 760.475 13.545 ; 
                RECT 781.075 2.605 781.235 12.605 ; 
                RECT 781.075 12.605 781.235 13.545 ; 
                RECT 801.835 2.605 801.995 12.605 ; 
                RECT 801.835 12.605 801.995 13.545 ; 
                RECT 822.595 2.605 822.755 12.605 ; 
                RECT 822.595 12.605 822.755 13.545 ; 
                RECT 843.355 2.605 843.515 12.605 ; 
                RECT 843.355 12.605 843.515 13.545 ; 
                RECT 864.115 2.605 864.275 12.605 ; 
                RECT 864.115 12.605 864.275 13.545 ; 
                RECT 884.875 2.605 885.035 12.605 ; 
                RECT 884.875 12.605 885.035 13.545 ; 
                RECT 905.635 2.605 905.795 12.605 ; 
                RECT 905.635 12.605 905.795 13.545 ; 
                RECT 926.395 2.605 926.555 12.605 ; 
                RECT 926.395 12.605 926.555 13.545 ; 
                RECT 947.155 2.605 947.315 12.605 ; 
                RECT 947.155 12.605 947.315 13.545 ; 
                RECT 967.915 2.605 968.075 12.605 ; 
                RECT 967.915 12.605 968.075 13.545 ; 
                RECT 988.675 2.605 988.835 12.605 ; 
                RECT 988.675 12.605 988.835 13.545 ; 
                RECT 1009.435 2.605 1009.595 12.605 ; 
                RECT 1009.435 12.605 1009.595 13.545 ; 
                RECT 1030.195 2.605 1030.355 12.605 ; 
                RECT 1030.195 12.605 1030.355 13.545 ; 
                RECT 12.955 13.285 1030.355 13.545 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.905 12.775 2.225 13.095 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.575 2.605 2.735 12.605 ; 
                RECT 2.575 1.905 2.735 2.605 ; 
                RECT 23.335 2.605 23.495 12.605 ; 
                RECT 23.335 1.905 23.495 2.605 ; 
                RECT 44.095 2.605 44.255 12.605 ; 
                RECT 44.095 1.905 44.255 2.605 ; 
                RECT 64.855 2.605 65.015 12.605 ; 
                RECT 64.855 1.905 65.015 2.605 ; 
                RECT 85.615 2.605 85.775 12.605 ; 
                RECT 85.615 1.905 85.775 2.605 ; 
                RECT 106.375 2.605 106.535 12.605 ; 
                RECT 106.375 1.905 106.535 2.605 ; 
                RECT 127.135 2.605 127.295 12.605 ; 
                RECT 127.135 1.905 127.295 2.605 ; 
                RECT 147.895 2.605 148.055 12.605 ; 
                RECT 147.895 1.905 148.055 2.605 ; 
                RECT 168.655 2.605 168.815 12.605 ; 
                RECT 168.655 1.905 168.815 2.605 ; 
                RECT 189.415 2.605 189.575 12.605 ; 
                RECT 189.415 1.905 189.575 2.605 ; 
                RECT 210.175 2.605 210.335 12.605 ; 
                RECT 210.175 1.905 210.335 2.605 ; 
                RECT 230.935 2.605 231.095 12.605 ; 
                RECT 230.935 1.905 231.095 2.605 ; 
                RECT 251.695 2.605 251.855 12.605 ; 
                RECT 251.695 1.905 251.855 2.605 ; 
                RECT 272.455 2.605 272.615 12.605 ; 
                RECT 272.455 1.905 272.615 2.605 ; 
                RECT 293.215 2.605 293.375 12.605 ; 
                RECT 293.215 1.905 293.375 2.605 ; 
                RECT 313.975 2.605 314.135 12.605 ; 
                RECT 313.975 1.905 314.135 2.605 ; 
                RECT 334.735 2.605 334.895 12.605 ; 
                RECT 334.735 1.905 334.895 2.605 ; 
                RECT 355.495 2.605 355.655 12.605 ; 
                RECT 355.495 1.905 355.655 2.605 ; 
                RECT 376.255 2.605 376.415 12.605 ; 
                RECT 376.255 1.905 376.415 2.605 ; 
                RECT 397.015 2.605 397.175 12.605 ; 
                RECT 397.015 1.905 397.175 2.605 ; 
                RECT 417.775 2.605 417.935 12.605 ; 
                RECT 417.775 1.905 417.935 2.605 ; 
                RECT 438.535 2.605 438.695 12.605 ; 
                RECT 438.535 1.905 438.695 2.605 ; 
                RECT 459.295 2.605 459.455 12.605 ; 
                RECT 459.295 1.905 459.455 2.605 ; 
                RECT 480.055 2.605 480.215 12.605 ; 
                RECT 480.055 1.905 480.215 2.605 ; 
                RECT 500.815 2.605 500.975 12.605 ; 
                RECT 500.815 1.905 500.975 2.605 ; 
                RECT 521.575 2.605 521.735 12.605 ; 
                RECT 521.575 1.905 521.735 2.605 ; 
                RECT 542.335 2.605 542.495 12.605 ; 
                RECT 542.335 1.905 542.495 2.605 ; 
                RECT 563.095 2.605 563.255 12.605 ; 
                RECT 563.095 1.905 563.255 2.605 ; 
                RECT 583.855 2.605 584.015 12.605 ; 
                RECT 583.855 1.905 584.015 2.605 ; 
                RECT 604.615 2.605 604.775 12.605 ; 
                RECT 604.615 1.905 604.775 2.605 ; 
                RECT 625.375 2.605 625.535 12.605 ; 
                RECT 625.375 1.905 625.535 2.605 ; 
                RECT 646.135 2.605 646.295 12.605 ; 
                RECT 646.135 1.905 646.295 2.605 ; 
                RECT 666.895 2.605 667.055 12.605 ; 
                RECT 666.895 1.905 667.055 2.605 ; 
                RECT 687.655 2.605 687.815 12.605 ; 
                RECT 687.655 1.905 687.815 2.605 ; 
                RECT 708.415 2.605 708.575 12.605 ; 
                RECT 708.415 1.905 708.575 2.605 ; 
                RECT 729.175 2.605 729.335 12.605 ; 
                RECT 729.175 1.905 729.335 2.605 ; 
                RECT 749.935 2.605 750.095 12.605 ; 
                RECT 749.935 1.905 750.095 2.605 ; 
                RECT 770.695 2.605 770.855 12.605 ; 
                RECT 770.695 1.905 770.855 2.605 ; 
                RECT 791.455 2.605 791.615 12.605 ; 
                RECT 791.455 1.905 791.615 2.605 ; 
                RECT 812.215 2.605 812.375 12.605 ; 
                RECT 812.215 1.905 812.375 2.605 ; 
                RECT 832.975 2.605 833.135 12.605 ; 
                RECT 832.975 1.905 833.135 2.605 ; 
                RECT 853.735 2.605 853.895 12.605 ; 
                RECT 853.735 1.905 853.895 2.605 ; 
                RECT 874.495 2.605 874.655 12.605 ; 
                RECT 874.495 1.905 874.655 2.605 ; 
                RECT 895.255 2.605 895.415 12.605 ; 
                RECT 895.255 1.905 895.415 2.605 ; 
                RECT 916.015 2.605 916.175 12.605 ; 
                RECT 916.015 1.905 916.175 2.605 ; 
                RECT 936.775 2.605 936.935 12.605 ; 
                RECT 936.775 1.905 936.935 2.605 ; 
                RECT 957.535 2.605 957.695 12.605 ; 
                RECT 957.535 1.905 957.695 2.605 ; 
                RECT 978.295 2.605 978.455 12.605 ; 
                RECT 978.295 1.905 978.455 2.605 ; 
                RECT 999.055 2.605 999.215 12.605 ; 
                RECT 999.055 1.905 999.215 2.605 ; 
                RECT 1019.815 2.605 1019.975 12.605 ; 
                RECT 1019.815 1.905 1019.975 2.605 ; 
                RECT 1040.575 2.605 1040.735 12.605 ; 
                RECT 1040.575 1.905 1040.735 2.605 ; 
                RECT 2.575 1.905 1040.735 2.165 ; 
        END 
    END S1 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 1043 1.685 ; 
                RECT 0.03 13.765 1043 15.42 ; 
                RECT 0.03 1.685 1.685 13.765 ; 
                RECT 1041.345 1.685 1043 13.765 ; 
        END 
    END B 
END ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1 
END LIBRARY 

