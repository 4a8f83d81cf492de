VERSION 5.8 ; 
MACRO ringwell_r1p655u_hvp_w1000u_l10u_ng100_x1
    CLASS BLOCK  ;
    FOREIGN ringwell_r1p655u_hvp_w1000u_l10u_ng100_x1 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1043.87 BY 15.87 ;
    PIN D1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.235 2.815 13.395 12.815 ; 
                RECT 13.235 12.815 13.395 13.755 ; 
                RECT 33.995 2.815 34.155 12.815 ; 
                RECT 33.995 12.815 34.155 13.755 ; 
                RECT 54.755 2.815 54.915 12.815 ; 
                RECT 54.755 12.815 54.915 13.755 ; 
                RECT 75.515 2.815 75.675 12.815 ; 
                RECT 75.515 12.815 75.675 13.755 ; 
                RECT 96.275 2.815 96.435 12.815 ; 
                RECT 96.275 12.815 96.435 13.755 ; 
                RECT 117.035 2.815 117.195 12.815 ; 
                RECT 117.035 12.815 117.195 13.755 ; 
                RECT 137.795 2.815 137.955 12.815 ; 
                RECT 137.795 12.815 137.955 13.755 ; 
                RECT 158.555 2.815 158.715 12.815 ; 
                RECT 158.555 12.815 158.715 13.755 ; 
                RECT 179.315 2.815 179.475 12.815 ; 
                RECT 179.315 12.815 179.475 13.755 ; 
                RECT 200.075 2.815 200.235 12.815 ; 
                RECT 200.075 12.815 200.235 13.755 ; 
                RECT 220.835 2.815 220.995 12.815 ; 
                RECT 220.835 12.815 220.995 13.755 ; 
                RECT 241.595 2.815 241.755 12.815 ; 
                RECT 241.595 12.815 241.755 13.755 ; 
                RECT 262.355 2.815 262.515 12.815 ; 
                RECT 262.355 12.815 262.515 13.755 ; 
                RECT 283.115 2.815 283.275 12.815 ; 
                RECT 283.115 12.815 283.275 13.755 ; 
                RECT 303.875 2.815 304.035 12.815 ; 
                RECT 303.875 12.815 304.035 13.755 ; 
                RECT 324.635 2.815 324.795 12.815 ; 
                RECT 324.635 12.815 324.795 13.755 ; 
                RECT 345.395 2.815 345.555 12.815 ; 
                RECT 345.395 12.815 345.555 13.755 ; 
                RECT 366.155 2.815 366.315 12.815 ; 
                RECT 366.155 12.815 366.315 13.755 ; 
                RECT 386.915 2.815 387.075 12.815 ; 
                RECT 386.915 12.815 387.075 13.755 ; 
                RECT 407.675 2.815 407.835 12.815 ; 
                RECT 407.675 12.815 407.835 13.755 ; 
                RECT 428.435 2.815 428.595 12.815 ; 
                RECT 428.435 12.815 428.595 13.755 ; 
                RECT 449.195 2.815 449.355 12.815 ; 
                RECT 449.195 12.815 449.355 13.755 ; 
                RECT 469.955 2.815 470.115 12.815 ; 
                RECT 469.955 12.815 470.115 13.755 ; 
                RECT 490.715 2.815 490.875 12.815 ; 
                RECT 490.715 12.815 490.875 13.755 ; 
                RECT 511.475 2.815 511.635 12.815 ; 
                RECT 511.475 12.815 511.635 13.755 ; 
                RECT 532.235 2.815 532.395 12.815 ; 
                RECT 532.235 12.815 532.395 13.755 ; 
                RECT 552.995 2.815 553.155 12.815 ; 
                RECT 552.995 12.815 553.155 13.755 ; 
                RECT 573.755 2.815 573.915 12.815 ; 
                RECT 573.755 12.815 573.915 13.755 ; 
                RECT 594.515 2.815 594.675 12.815 ; 
                RECT 594.515 12.815 594.675 13.755 ; 
                RECT 615.275 2.815 615.435 12.815 ; 
                RECT 615.275 12.815 615.435 13.755 ; 
                RECT 636.035 2.815 636.195 12.815 ; 
                RECT 636.035 12.815 636.195 13.755 ; 
                RECT 656.795 2.815 656.955 12.815 ; 
                RECT 656.795 12.815 656.955 13.755 ; 
                RECT 677.555 2.815 677.715 12.815 ; 
                RECT 677.555 12.815 677.715 13.755 ; 
                RECT 698.315 2.815 698.475 12.815 ; 
                RECT 698.315 12.815 698.475 13.755 ; 
                RECT 719.075 2.815 719.235 12.815 ; 
                RECT 719.075 12.815 719.235 13.755 ; 
                RECT 739.835 2.815 739.995 12.815 ; 
                RECT 739.835 12.815 739.995 13.755 ; 
                RECT 760.595 2.815 760.755 12.815 ; 
                RECT 760.595 12.815 760.755 13.755 ; 
                RECT 781.355 2.815 781.515 12.815 ; 
                RECT 781.355 12.815 781.515 13.755 ; 
                RECT 802.115 2.815 802.275 12.815 ; 
                RECT 802.115 12.815 802.275 13.755 ; 
                RECT 822.875 2.815 823.035 12.815 ; 
                RECT 822.875 12.815 823.035 13.755 ; 
                RECT 843.635 2.815 843.795 12.815 ; 
                RECT 843.635 12.815 843.795 13.755 ; 
                RECT 864.395 2.815 864.555 12.815 ; 
                RECT 864.395 12.815 864.555 13.755 ; 
                RECT 885.155 2.815 885.315 12.815 ; 
                RECT 885.155 12.815 885.315 13.755 ; 
                RECT 905.915 2.815 906.075 12.815 ; 
                RECT 905.915 12.815 906.075 13.755 ; 
                RECT 926.675 2.815 926.835 12.815 ; 
                RECT 926.675 12.815 926.835 13.755 ; 
                RECT 947.435 2.815 947.595 12.815 ; 
                RECT 947.435 12.815 947.595 13.755 ; 
                RECT 968.195 2.815 968.355 12.815 ; 
                RECT 968.195 12.815 968.355 13.755 ; 
                RECT 988.955 2.815 989.115 12.815 ; 
                RECT 988.955 12.815 989.115 13.755 ; 
                RECT 1009.715 2.815 1009.875 12.815 ; 
                RECT 1009.715 12.815 1009.875 13.755 ; 
                RECT 1030.475 2.815 1030.635 12.815 ; 
                RECT 1030.475 12.815 1030.635 13.755 ; 
                RECT 13.235 13.495 1030.635 13.755 ; 
        END 
    END D1 
    PIN G1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.185 12.985 2.505 13.305 ; 
        END 
    END G1 
    PIN S1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.855 2.815 3.015 12.815 ; 
                RECT 2.855 2.115 3.015 2.815 ; 
                RECT 23.615 2.815 23.775 12.815 ; 
                RECT 23.615 2.115 23.775 2.815 ; 
                RECT 44.375 2.815 44.535 12.815 ; 
                RECT 44.375 2.115 44.535 2.815 ; 
                RECT 65.135 2.815 65.295 12.815 ; 
                RECT 65.135 2.115 65.295 2.815 ; 
                RECT 85.895 2.815 86.055 12.815 ; 
                RECT 85.895 2.115 86.055 2.815 ; 
                RECT 106.655 2.815 106.815 12.815 ; 
                RECT 106.655 2.115 106.815 2.815 ; 
                RECT 127.415 2.815 127.575 12.815 ; 
                RECT 127.415 2.115 127.575 2.815 ; 
                RECT 148.175 2.815 148.335 12.815 ; 
                RECT 148.175 2.115 148.335 2.815 ; 
                RECT 168.935 2.815 169.095 12.815 ; 
                RECT 168.935 2.115 169.095 2.815 ; 
                RECT 189.695 2.815 189.855 12.815 ; 
                RECT 189.695 2.115 189.855 2.815 ; 
                RECT 210.455 2.815 210.615 12.815 ; 
                RECT 210.455 2.115 210.615 2.815 ; 
                RECT 231.215 2.815 231.375 12.815 ; 
                RECT 231.215 2.115 231.375 2.815 ; 
                RECT 251.975 2.815 252.135 12.815 ; 
                RECT 251.975 2.115 252.135 2.815 ; 
                RECT 272.735 2.815 272.895 12.815 ; 
                RECT 272.735 2.115 272.895 2.815 ; 
                RECT 293.495 2.815 293.655 12.815 ; 
                RECT 293.495 2.115 293.655 2.815 ; 
                RECT 314.255 2.815 314.415 12.815 ; 
                RECT 314.255 2.115 314.415 2.815 ; 
                RECT 335.015 2.815 335.175 12.815 ; 
                RECT 335.015 2.115 335.175 2.815 ; 
                RECT 355.775 2.815 355.935 12.815 ; 
                RECT 355.775 2.115 355.935 2.815 ; 
                RECT 376.535 2.815 376.695 12.815 ; 
                RECT 376.535 2.115 376.695 2.815 ; 
                RECT 397.295 2.815 397.455 12.815 ; 
                RECT 397.295 2.115 397.455 2.815 ; 
                RECT 418.055 2.815 418.215 12.815 ; 
                RECT 418.055 2.115 418.215 2.815 ; 
                RECT 438.815 2.815 438.975 12.815 ; 
                RECT 438.815 2.115 438.975 2.815 ; 
                RECT 459.575 2.815 459.735 12.815 ; 
                RECT 459.575 2.115 459.735 2.815 ; 
                RECT 480.335 2.815 480.495 12.815 ; 
                RECT 480.335 2.115 480.495 2.815 ; 
                RECT 501.095 2.815 501.255 12.815 ; 
                RECT 501.095 2.115 501.255 2.815 ; 
                RECT 521.855 2.815 522.015 12.815 ; 
                RECT 521.855 2.115 522.015 2.815 ; 
                RECT 542.615 2.815 542.775 12.815 ; 
                RECT 542.615 2.115 542.775 2.815 ; 
                RECT 563.375 2.815 563.535 12.815 ; 
                RECT 563.375 2.115 563.535 2.815 ; 
                RECT 584.135 2.815 584.295 12.815 ; 
                RECT 584.135 2.115 584.295 2.815 ; 
                RECT 604.895 2.815 605.055 12.815 ; 
                RECT 604.895 2.115 605.055 2.815 ; 
                RECT 625.655 2.815 625.815 12.815 ; 
                RECT 625.655 2.115 625.815 2.815 ; 
                RECT 646.415 2.815 646.575 12.815 ; 
                RECT 646.415 2.115 646.575 2.815 ; 
                RECT 667.175 2.815 667.335 12.815 ; 
                RECT 667.175 2.115 667.335 2.815 ; 
                RECT 687.935 2.815 688.095 12.815 ; 
                RECT 687.935 2.115 688.095 2.815 ; 
                RECT 708.695 2.815 708.855 12.815 ; 
                RECT 708.695 2.115 708.855 2.815 ; 
                RECT 729.455 2.815 729.615 12.815 ; 
                RECT 729.455 2.115 729.615 2.815 ; 
                RECT 750.215 2.815 750.375 12.815 ; 
                RECT 750.215 2.115 750.375 2.815 ; 
                RECT 770.975 2.815 771.135 12.815 ; 
                RECT 770.975 2.115 771.135 2.815 ; 
                RECT 791.735 2.815 791.895 12.815 ; 
                RECT 791.735 2.115 791.895 2.815 ; 
                RECT 812.495 2.815 812.655 12.815 ; 
                RECT 812.495 2.115 812.655 2.815 ; 
                RECT 833.255 2.815 833.415 12.815 ; 
                RECT 833.255 2.115 833.415 2.815 ; 
                RECT 854.015 2.815 854.175 12.815 ; 
                RECT 854.015 2.115 854.175 2.815 ; 
                RECT 874.775 2.815 874.935 12.815 ; 
                RECT 874.775 2.115 874.935 2.815 ; 
                RECT 895.535 2.815 895.695 12.815 ; 
                RECT 895.535 2.115 895.695 2.815 ; 
                RECT 916.295 2.815 916.455 12.815 ; 
                RECT 916.295 2.115 916.455 2.815 ; 
                RECT 937.055 2.815 937.215 12.815 ; 
                RECT 937.055 2.115 937.215 2.815 ; 
                RECT 957.815 2.815 957.975 12.815 ; 
                RECT 957.815 2.115 957.975 2.815 ; 
                RECT 978.575 2.815 978.735 12.815 ; 
                RECT 978.575 2.115 978.735 2.815 ; 
                RECT 999.335 2.815 999.495 12.815 ; 
                RECT 999.335 2.115 999.495 2.815 ; 
                RECT 1020.095 2.815 1020.255 12.815 ; 
                RECT 1020.095 2.115 1020.255 2.815 ; 
                RECT 1040.855 2.815 1041.015 12.815 ; 
                RECT 1040.855 2.115 1041.015 2.815 ; 
                RECT 2.855 2.115 1041.015 2.375 ; 
        END 
    END S1 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 1043.63 1.895 ; 
                RECT 0.24 13.975 1043.63 15.63 ; 
                RECT 0.24 1.895 1.895 13.975 ; 
                RECT 1041.975 1.895 1043.63 13.975 ; 
        END 
    END B 
END ringwell_r1p655u_hvp_w1000u_l10u_ng100_x1 
END LIBRARY 

