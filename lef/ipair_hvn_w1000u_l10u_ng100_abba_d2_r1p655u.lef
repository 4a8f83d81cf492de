VERSION 5.8 ; 
MACRO ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u
    CLASS BLOCK  ;
    FOREIGN ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2122.27 BY 16.03 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.435 3.015 33.595 14.125 ; 
                RECT 95.715 3.015 95.875 14.125 ; 
                RECT 116.475 3.015 116.635 14.125 ; 
                RECT 178.755 3.015 178.915 14.125 ; 
                RECT 199.515 3.015 199.675 14.125 ; 
                RECT 261.795 3.015 261.955 14.125 ; 
                RECT 282.555 3.015 282.715 14.125 ; 
                RECT 344.835 3.015 344.995 14.125 ; 
                RECT 365.595 3.015 365.755 14.125 ; 
                RECT 427.875 3.015 428.035 14.125 ; 
                RECT 448.635 3.015 448.795 14.125 ; 
                RECT 510.915 3.015 511.075 14.125 ; 
                RECT 531.675 3.015 531.835 14.125 ; 
                RECT 593.955 3.015 594.115 14.125 ; 
                RECT 614.715 3.015 614.875 14.125 ; 
                RECT 676.995 3.015 677.155 14.125 ; 
                RECT 697.755 3.015 697.915 14.125 ; 
                RECT 760.035 3.015 760.195 14.125 ; 
                RECT 780.795 3.015 780.955 14.125 ; 
                RECT 843.075 3.015 843.235 14.125 ; 
                RECT 863.835 3.015 863.995 14.125 ; 
                RECT 926.115 3.015 926.275 14.125 ; 
                RECT 946.875 3.015 947.035 14.125 ; 
                RECT 1009.155 3.015 1009.315 14.125 ; 
                RECT 1029.915 3.015 1030.075 14.125 ; 
                RECT 1092.195 3.015 1092.355 14.125 ; 
                RECT 1112.955 3.015 1113.115 14.125 ; 
                RECT 1175.235 3.015 1175.395 14.125 ; 
                RECT 1195.995 3.015 1196.155 14.125 ; 
                RECT 1258.275 3.015 1258.435 14.125 ; 
                RECT 1279.035 3.015 1279.195 14.125 ; 
                RECT 1341.315 3.015 1341.475 14.125 ; 
                RECT 1362.075 3.015 1362.235 14.125 ; 
                RECT 1424.355 3.015 1424.515 14.125 ; 
                RECT 1445.115 3.015 1445.275 14.125 ; 
                RECT 1507.395 3.015 1507.555 14.125 ; 
                RECT 1528.155 3.015 1528.315 14.125 ; 
                RECT 1590.435 3.015 1590.595 14.125 ; 
                RECT 1611.195 3.015 1611.355 14.125 ; 
                RECT 1673.475 3.015 1673.635 14.125 ; 
                RECT 1694.235 3.015 1694.395 14.125 ; 
                RECT 1756.515 3.015 1756.675 14.125 ; 
                RECT 1777.275 3.015 1777.435 14.125 ; 
                RECT 1839.555 3.015 1839.715 14.125 ; 
                RECT 1860.315 3.015 1860.475 14.125 ; 
                RECT 1922.595 3.015 1922.755 14.125 ; 
                RECT 1943.355 3.015 1943.515 14.125 ; 
                RECT 2005.635 3.015 2005.795 14.125 ; 
                RECT 2026.395 3.015 2026.555 14.125 ; 
                RECT 2088.675 3.015 2088.835 14.125 ; 
                RECT 33.435 13.865 2088.835 14.125 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 54.195 1.905 54.355 13.015 ; 
                RECT 74.955 1.905 75.115 13.015 ; 
                RECT 137.235 1.905 137.395 13.015 ; 
                RECT 157.995 1.905 158.155 13.015 ; 
                RECT 220.275 1.905 220.435 13.015 ; 
                RECT 241.035 1.905 241.195 13.015 ; 
                RECT 303.315 1.905 303.475 13.015 ; 
                RECT 324.075 1.905 324.235 13.015 ; 
                RECT 386.355 1.905 386.515 13.015 ; 
                RECT 407.115 1.905 407.275 13.015 ; 
                RECT 469.395 1.905 469.555 13.015 ; 
                RECT 490.155 1.905 490.315 13.015 ; 
                RECT 552.435 1.905 552.595 13.015 ; 
                RECT 573.195 1.905 573.355 13.015 ; 
                RECT 635.475 1.905 635.635 13.015 ; 
                RECT 656.235 1.905 656.395 13.015 ; 
                RECT 718.515 1.905 718.675 13.015 ; 
                RECT 739.275 1.905 739.435 13.015 ; 
                RECT 801.555 1.905 801.715 13.015 ; 
                RECT 822.315 1.905 822.475 13.015 ; 
                RECT 884.595 1.905 884.755 13.015 ; 
                RECT 905.355 1.905 905.515 13.015 ; 
                RECT 967.635 1.905 967.795 13.015 ; 
                RECT 988.395 1.905 988.555 13.015 ; 
                RECT 1050.675 1.905 1050.835 13.015 ; 
                RECT 1071.435 1.905 1071.595 13.015 ; 
                RECT 1133.715 1.905 1133.875 13.015 ; 
                RECT 1154.475 1.905 1154.635 13.015 ; 
                RECT 1216.755 1.905 1216.915 13.015 ; 
                RECT 1237.515 1.905 1237.675 13.015 ; 
                RECT 1299.795 1.905 1299.955 13.015 ; 
                RECT 1320.555 1.905 1320.715 13.015 ; 
                RECT 1382.835 1.905 1382.995 13.015 ; 
                RECT 1403.595 1.905 1403.755 13.015 ; 
                RECT 1465.875 1.905 1466.035 13.015 ; 
                RECT 1486.635 1.905 1486.795 13.015 ; 
                RECT 1548.915 1.905 1549.075 13.015 ; 
                RECT 1569.675 1.905 1569.835 13.015 ; 
                RECT 1631.955 1.905 1632.115 13.015 ; 
                RECT 1652.715 1.905 1652.875 13.015 ; 
                RECT 1714.995 1.905 1715.155 13.015 ; 
                RECT 1735.755 1.905 1735.915 13.015 ; 
                RECT 1798.035 1.905 1798.195 13.015 ; 
                RECT 1818.795 1.905 1818.955 13.015 ; 
                RECT 1881.075 1.905 1881.235 13.015 ; 
                RECT 1901.835 1.905 1901.995 13.015 ; 
                RECT 1964.115 1.905 1964.275 13.015 ; 
                RECT 1984.875 1.905 1985.035 13.015 ; 
                RECT 2047.155 1.905 2047.315 13.015 ; 
                RECT 2067.915 1.905 2068.075 13.015 ; 
                RECT 54.195 1.905 2068.075 2.165 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 22.985 13.365 23.285 13.685 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2078.225 2.345 2078.525 2.665 ; 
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
                RECT 1102.575 3.015 1102.735 13.015 ; 
                RECT 1102.55 7.87 1102.76 8.16 ; 
                RECT 1123.335 3.015 1123.495 13.015 ; 
                RECT 1123.31 7.87 1123.52 8.16 ; 
                RECT 1144.095 3.015 1144.255 13.015 ; 
                RECT 1144.07 7.87 1144.28 8.16 ; 
                RECT 1164.855 3.015 1165.015 13.015 ; 
                RECT 1164.83 7.87 1165.04 8.16 ; 
                RECT 1185.615 3.015 1185.775 13.015 ; 
                RECT 1185.59 7.87 1185.8 8.16 ; 
                RECT 1206.375 3.015 1206.535 13.015 ; 
                RECT 1206.35 7.87 1206.56 8.16 ; 
                RECT 1227.135 3.015 1227.295 13.015 ; 
                RECT 1227.11 7.87 1227.32 8.16 ; 
                RECT 1247.895 3.015 1248.055 13.015 ; 
                RECT 1247.87 7.87 1248.08 8.16 ; 
                RECT 1268.655 3.015 1268.815 13.015 ; 
                RECT 1268.63 7.87 1268.84 8.16 ; 
                RECT 1289.415 3.015 1289.575 13.015 ; 
                RECT 1289.39 7.87 1289.6 8.16 ; 
                RECT 1310.175 3.015 1310.335 13.015 ; 
                RECT 1310.15 7.87 1310.36 8.16 ; 
                RECT 1330.935 3.015 1331.095 13.015 ; 
                RECT 1330.91 7.87 1331.12 8.16 ; 
                RECT 1351.695 3.015 1351.855 13.015 ; 
                RECT 1351.67 7.87 1351.88 8.16 ; 
                RECT 1372.455 3.015 1372.615 13.015 ; 
                RECT 1372.43 7.87 1372.64 8.16 ; 
                RECT 1393.215 3.015 1393.375 13.015 ; 
                RECT 1393.19 7.87 1393.4 8.16 ; 
                RECT 1413.975 3.015 1414.135 13.015 ; 
                RECT 1413.95 7.87 1414.16 8.16 ; 
                RECT 1434.735 3.015 1434.895 13.015 ; 
                RECT 1434.71 7.87 1434.92 8.16 ; 
                RECT 1455.495 3.015 1455.655 13.015 ; 
                RECT 1455.47 7.87 1455.68 8.16 ; 
                RECT 1476.255 3.015 1476.415 13.015 ; 
                RECT 1476.23 7.87 1476.44 8.16 ; 
                RECT 1497.015 3.015 1497.175 13.015 ; 
                RECT 1496.99 7.87 1497.2 8.16 ; 
                RECT 1517.775 3.015 1517.935 13.015 ; 
                RECT 1517.75 7.87 1517.96 8.16 ; 
                RECT 1538.535 3.015 1538.695 13.015 ; 
                RECT 1538.51 7.87 1538.72 8.16 ; 
                RECT 1559.295 3.015 1559.455 13.015 ; 
                RECT 1559.27 7.87 1559.48 8.16 ; 
                RECT 1580.055 3.015 1580.215 13.015 ; 
                RECT 1580.03 7.87 1580.24 8.16 ; 
                RECT 1600.815 3.015 1600.975 13.015 ; 
                RECT 1600.79 7.87 1601 8.16 ; 
                RECT 1621.575 3.015 1621.735 13.015 ; 
                RECT 1621.55 7.87 1621.76 8.16 ; 
                RECT 1642.335 3.015 1642.495 13.015 ; 
                RECT 1642.31 7.87 1642.52 8.16 ; 
                RECT 1663.095 3.015 1663.255 13.015 ; 
                RECT 1663.07 7.87 1663.28 8.16 ; 
                RECT 1683.855 3.015 1684.015 13.015 ; 
                RECT 1683.83 7.87 1684.04 8.16 ; 
                RECT 1704.615 3.015 1704.775 13.015 ; 
                RECT 1704.59 7.87 1704.8 8.16 ; 
                RECT 1725.375 3.015 1725.535 13.015 ; 
                RECT 1725.35 7.87 1725.56 8.16 ; 
                RECT 1746.135 3.015 1746.295 13.015 ; 
                RECT 1746.11 7.87 1746.32 8.16 ; 
                RECT 1766.895 3.015 1767.055 13.015 ; 
                RECT 1766.87 7.87 1767.08 8.16 ; 
                RECT 1787.655 3.015 1787.815 13.015 ; 
                RECT 1787.63 7.87 1787.84 8.16 ; 
                RECT 1808.415 3.015 1808.575 13.015 ; 
                RECT 1808.39 7.87 1808.6 8.16 ; 
                RECT 1829.175 3.015 1829.335 13.015 ; 
                RECT 1829.15 7.87 1829.36 8.16 ; 
                RECT 1849.935 3.015 1850.095 13.015 ; 
                RECT 1849.91 7.87 1850.12 8.16 ; 
                RECT 1870.695 3.015 1870.855 13.015 ; 
                RECT 1870.67 7.87 1870.88 8.16 ; 
                RECT 1891.455 3.015 1891.615 13.015 ; 
                RECT 1891.43 7.87 1891.64 8.16 ; 
                RECT 1912.215 3.015 1912.375 13.015 ; 
                RECT 1912.19 7.87 1912.4 8.16 ; 
                RECT 1932.975 3.015 1933.135 13.015 ; 
                RECT 1932.95 7.87 1933.16 8.16 ; 
                RECT 1953.735 3.015 1953.895 13.015 ; 
                RECT 1953.71 7.87 1953.92 8.16 ; 
                RECT 1974.495 3.015 1974.655 13.015 ; 
                RECT 1974.47 7.87 1974.68 8.16 ; 
                RECT 1995.255 3.015 1995.415 13.015 ; 
                RECT 1995.23 7.87 1995.44 8.16 ; 
                RECT 2016.015 3.015 2016.175 13.015 ; 
                RECT 2015.99 7.87 2016.2 8.16 ; 
                RECT 2036.775 3.015 2036.935 13.015 ; 
                RECT 2036.75 7.87 2036.96 8.16 ; 
                RECT 2057.535 3.015 2057.695 13.015 ; 
                RECT 2057.51 7.87 2057.72 8.16 ; 
                RECT 2078.295 3.015 2078.455 13.015 ; 
                RECT 2078.27 7.87 2078.48 8.16 ; 
                RECT 2099.055 3.015 2099.215 13.015 ; 
                RECT 2099.03 7.87 2099.24 8.16 ; 
                RECT 2119.815 3.015 2119.975 13.015 ; 
                RECT 2119.79 7.87 2120 8.16 ; 
            LAYER Metal2 ;
                RECT 2.23 7.915 2120.04 8.115 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 2122.24 1.685 ; 
                RECT 0.03 14.345 2122.24 16 ; 
                RECT 0.03 1.685 1.685 14.345 ; 
                RECT 2120.585 1.685 2122.24 14.345 ; 
                RECT 7.485 0.03 7.645 2.925 ; 
                RECT 17.865 0.03 18.025 2.925 ; 
                RECT 2104.245 13.105 2104.405 16 ; 
                RECT 2114.625 13.105 2114.785 16 ; 
                RECT 12.675 3.015 12.835 16 ; 
                RECT 2109.435 0.03 2109.595 13.015 ; 
        END 
    END B 
END ipair_hvn_w1000u_l10u_ng100_abba_d2_r1p655u 
END LIBRARY 

