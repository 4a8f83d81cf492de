VERSION 5.8 ; 
MACRO ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u
    CLASS BLOCK  ;
    FOREIGN ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2122.69 BY 16.45 ;
    PIN DA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 33.645 3.225 33.805 14.335 ; 
                RECT 95.925 3.225 96.085 14.335 ; 
                RECT 116.685 3.225 116.845 14.335 ; 
                RECT 178.965 3.225 179.125 14.335 ; 
                RECT 199.725 3.225 199.885 14.335 ; 
                RECT 262.005 3.225 262.165 14.335 ; 
                RECT 282.765 3.225 282.925 14.335 ; 
                RECT 345.045 3.225 345.205 14.335 ; 
                RECT 365.805 3.225 365.965 14.335 ; 
                RECT 428.085 3.225 428.245 14.335 ; 
                RECT 448.845 3.225 449.005 14.335 ; 
                RECT 511.125 3.225 511.285 14.335 ; 
                RECT 531.885 3.225 532.045 14.335 ; 
                RECT 594.165 3.225 594.325 14.335 ; 
                RECT 614.925 3.225 615.085 14.335 ; 
                RECT 677.205 3.225 677.365 14.335 ; 
                RECT 697.965 3.225 698.125 14.335 ; 
                RECT 760.245 3.225 760.405 14.335 ; 
                RECT 781.005 3.225 781.165 14.335 ; 
                RECT 843.285 3.225 843.445 14.335 ; 
                RECT 864.045 3.225 864.205 14.335 ; 
                RECT 926.325 3.225 926.485 14.335 ; 
                RECT 947.085 3.225 947.245 14.335 ; 
                RECT 1009.365 3.225 1009.525 14.335 ; 
                RECT 1030.125 3.225 1030.285 14.335 ; 
                RECT 1092.405 3.225 1092.565 14.335 ; 
                RECT 1113.165 3.225 1113.325 14.335 ; 
                RECT 1175.445 3.225 1175.605 14.335 ; 
                RECT 1196.205 3.225 1196.365 14.335 ; 
                RECT 1258.485 3.225 1258.645 14.335 ; 
                RECT 1279.245 3.225 1279.405 14.335 ; 
                RECT 1341.525 3.225 1341.685 14.335 ; 
                RECT 1362.285 3.225 1362.445 14.335 ; 
                RECT 1424.565 3.225 1424.725 14.335 ; 
                RECT 1445.325 3.225 1445.485 14.335 ; 
                RECT 1507.605 3.225 1507.765 14.335 ; 
                RECT 1528.365 3.225 1528.525 14.335 ; 
                RECT 1590.645 3.225 1590.805 14.335 ; 
                RECT 1611.405 3.225 1611.565 14.335 ; 
                RECT 1673.685 3.225 1673.845 14.335 ; 
                RECT 1694.445 3.225 1694.605 14.335 ; 
                RECT 1756.725 3.225 1756.885 14.335 ; 
                RECT 1777.485 3.225 1777.645 14.335 ; 
                RECT 1839.765 3.225 1839.925 14.335 ; 
                RECT 1860.525 3.225 1860.685 14.335 ; 
                RECT 1922.805 3.225 1922.965 14.335 ; 
                RECT 1943.565 3.225 1943.725 14.335 ; 
                RECT 2005.845 3.225 2006.005 14.335 ; 
                RECT 2026.605 3.225 2026.765 14.335 ; 
                RECT 2088.885 3.225 2089.045 14.335 ; 
                RECT 33.645 14.075 2089.045 14.335 ; 
        END 
    END DA 
    PIN DB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 54.405 2.115 54.565 13.225 ; 
                RECT 75.165 2.115 75.325 13.225 ; 
                RECT 137.445 2.115 137.605 13.225 ; 
                RECT 158.205 2.115 158.365 13.225 ; 
                RECT 220.485 2.115 220.645 13.225 ; 
                RECT 241.245 2.115 241.405 13.225 ; 
                RECT 303.525 2.115 303.685 13.225 ; 
                RECT 324.285 2.115 324.445 13.225 ; 
                RECT 386.565 2.115 386.725 13.225 ; 
                RECT 407.325 2.115 407.485 13.225 ; 
                RECT 469.605 2.115 469.765 13.225 ; 
                RECT 490.365 2.115 490.525 13.225 ; 
                RECT 552.645 2.115 552.805 13.225 ; 
                RECT 573.405 2.115 573.565 13.225 ; 
                RECT 635.685 2.115 635.845 13.225 ; 
                RECT 656.445 2.115 656.605 13.225 ; 
                RECT 718.725 2.115 718.885 13.225 ; 
                RECT 739.485 2.115 739.645 13.225 ; 
                RECT 801.765 2.115 801.925 13.225 ; 
                RECT 822.525 2.115 822.685 13.225 ; 
                RECT 884.805 2.115 884.965 13.225 ; 
                RECT 905.565 2.115 905.725 13.225 ; 
                RECT 967.845 2.115 968.005 13.225 ; 
                RECT 988.605 2.115 988.765 13.225 ; 
                RECT 1050.885 2.115 1051.045 13.225 ; 
                RECT 1071.645 2.115 1071.805 13.225 ; 
                RECT 1133.925 2.115 1134.085 13.225 ; 
                RECT 1154.685 2.115 1154.845 13.225 ; 
                RECT 1216.965 2.115 1217.125 13.225 ; 
                RECT 1237.725 2.115 1237.885 13.225 ; 
                RECT 1300.005 2.115 1300.165 13.225 ; 
                RECT 1320.765 2.115 1320.925 13.225 ; 
                RECT 1383.045 2.115 1383.205 13.225 ; 
                RECT 1403.805 2.115 1403.965 13.225 ; 
                RECT 1466.085 2.115 1466.245 13.225 ; 
                RECT 1486.845 2.115 1487.005 13.225 ; 
                RECT 1549.125 2.115 1549.285 13.225 ; 
                RECT 1569.885 2.115 1570.045 13.225 ; 
                RECT 1632.165 2.115 1632.325 13.225 ; 
                RECT 1652.925 2.115 1653.085 13.225 ; 
                RECT 1715.205 2.115 1715.365 13.225 ; 
                RECT 1735.965 2.115 1736.125 13.225 ; 
                RECT 1798.245 2.115 1798.405 13.225 ; 
                RECT 1819.005 2.115 1819.165 13.225 ; 
                RECT 1881.285 2.115 1881.445 13.225 ; 
                RECT 1902.045 2.115 1902.205 13.225 ; 
                RECT 1964.325 2.115 1964.485 13.225 ; 
                RECT 1985.085 2.115 1985.245 13.225 ; 
                RECT 2047.365 2.115 2047.525 13.225 ; 
                RECT 2068.125 2.115 2068.285 13.225 ; 
                RECT 54.405 2.115 2068.285 2.375 ; 
        END 
    END DB 
    PIN GA 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 23.195 13.575 23.495 13.895 ; 
        END 
    END GA 
    PIN GB 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2078.435 2.555 2078.735 2.875 ; 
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
                RECT 1102.785 3.225 1102.945 13.225 ; 
                RECT 1102.76 8.08 1102.97 8.37 ; 
                RECT 1123.545 3.225 1123.705 13.225 ; 
                RECT 1123.52 8.08 1123.73 8.37 ; 
                RECT 1144.305 3.225 1144.465 13.225 ; 
                RECT 1144.28 8.08 1144.49 8.37 ; 
                RECT 1165.065 3.225 1165.225 13.225 ; 
                RECT 1165.04 8.08 1165.25 8.37 ; 
                RECT 1185.825 3.225 1185.985 13.225 ; 
                RECT 1185.8 8.08 1186.01 8.37 ; 
                RECT 1206.585 3.225 1206.745 13.225 ; 
                RECT 1206.56 8.08 1206.77 8.37 ; 
                RECT 1227.345 3.225 1227.505 13.225 ; 
                RECT 1227.32 8.08 1227.53 8.37 ; 
                RECT 1248.105 3.225 1248.265 13.225 ; 
                RECT 1248.08 8.08 1248.29 8.37 ; 
                RECT 1268.865 3.225 1269.025 13.225 ; 
                RECT 1268.84 8.08 1269.05 8.37 ; 
                RECT 1289.625 3.225 1289.785 13.225 ; 
                RECT 1289.6 8.08 1289.81 8.37 ; 
                RECT 1310.385 3.225 1310.545 13.225 ; 
                RECT 1310.36 8.08 1310.57 8.37 ; 
                RECT 1331.145 3.225 1331.305 13.225 ; 
                RECT 1331.12 8.08 1331.33 8.37 ; 
                RECT 1351.905 3.225 1352.065 13.225 ; 
                RECT 1351.88 8.08 1352.09 8.37 ; 
                RECT 1372.665 3.225 1372.825 13.225 ; 
                RECT 1372.64 8.08 1372.85 8.37 ; 
                RECT 1393.425 3.225 1393.585 13.225 ; 
                RECT 1393.4 8.08 1393.61 8.37 ; 
                RECT 1414.185 3.225 1414.345 13.225 ; 
                RECT 1414.16 8.08 1414.37 8.37 ; 
                RECT 1434.945 3.225 1435.105 13.225 ; 
                RECT 1434.92 8.08 1435.13 8.37 ; 
                RECT 1455.705 3.225 1455.865 13.225 ; 
                RECT 1455.68 8.08 1455.89 8.37 ; 
                RECT 1476.465 3.225 1476.625 13.225 ; 
                RECT 1476.44 8.08 1476.65 8.37 ; 
                RECT 1497.225 3.225 1497.385 13.225 ; 
                RECT 1497.2 8.08 1497.41 8.37 ; 
                RECT 1517.985 3.225 1518.145 13.225 ; 
                RECT 1517.96 8.08 1518.17 8.37 ; 
                RECT 1538.745 3.225 1538.905 13.225 ; 
                RECT 1538.72 8.08 1538.93 8.37 ; 
                RECT 1559.505 3.225 1559.665 13.225 ; 
                RECT 1559.48 8.08 1559.69 8.37 ; 
                RECT 1580.265 3.225 1580.425 13.225 ; 
                RECT 1580.24 8.08 1580.45 8.37 ; 
                RECT 1601.025 3.225 1601.185 13.225 ; 
                RECT 1601 8.08 1601.21 8.37 ; 
                RECT 1621.785 3.225 1621.945 13.225 ; 
                RECT 1621.76 8.08 1621.97 8.37 ; 
                RECT 1642.545 3.225 1642.705 13.225 ; 
                RECT 1642.52 8.08 1642.73 8.37 ; 
                RECT 1663.305 3.225 1663.465 13.225 ; 
                RECT 1663.28 8.08 1663.49 8.37 ; 
                RECT 1684.065 3.225 1684.225 13.225 ; 
                RECT 1684.04 8.08 1684.25 8.37 ; 
                RECT 1704.825 3.225 1704.985 13.225 ; 
                RECT 1704.8 8.08 1705.01 8.37 ; 
                RECT 1725.585 3.225 1725.745 13.225 ; 
                RECT 1725.56 8.08 1725.77 8.37 ; 
                RECT 1746.345 3.225 1746.505 13.225 ; 
                RECT 1746.32 8.08 1746.53 8.37 ; 
                RECT 1767.105 3.225 1767.265 13.225 ; 
                RECT 1767.08 8.08 1767.29 8.37 ; 
                RECT 1787.865 3.225 1788.025 13.225 ; 
                RECT 1787.84 8.08 1788.05 8.37 ; 
                RECT 1808.625 3.225 1808.785 13.225 ; 
                RECT 1808.6 8.08 1808.81 8.37 ; 
                RECT 1829.385 3.225 1829.545 13.225 ; 
                RECT 1829.36 8.08 1829.57 8.37 ; 
                RECT 1850.145 3.225 1850.305 13.225 ; 
                RECT 1850.12 8.08 1850.33 8.37 ; 
                RECT 1870.905 3.225 1871.065 13.225 ; 
                RECT 1870.88 8.08 1871.09 8.37 ; 
                RECT 1891.665 3.225 1891.825 13.225 ; 
                RECT 1891.64 8.08 1891.85 8.37 ; 
                RECT 1912.425 3.225 1912.585 13.225 ; 
                RECT 1912.4 8.08 1912.61 8.37 ; 
                RECT 1933.185 3.225 1933.345 13.225 ; 
                RECT 1933.16 8.08 1933.37 8.37 ; 
                RECT 1953.945 3.225 1954.105 13.225 ; 
                RECT 1953.92 8.08 1954.13 8.37 ; 
                RECT 1974.705 3.225 1974.865 13.225 ; 
                RECT 1974.68 8.08 1974.89 8.37 ; 
                RECT 1995.465 3.225 1995.625 13.225 ; 
                RECT 1995.44 8.08 1995.65 8.37 ; 
                RECT 2016.225 3.225 2016.385 13.225 ; 
                RECT 2016.2 8.08 2016.41 8.37 ; 
                RECT 2036.985 3.225 2037.145 13.225 ; 
                RECT 2036.96 8.08 2037.17 8.37 ; 
                RECT 2057.745 3.225 2057.905 13.225 ; 
                RECT 2057.72 8.08 2057.93 8.37 ; 
                RECT 2078.505 3.225 2078.665 13.225 ; 
                RECT 2078.48 8.08 2078.69 8.37 ; 
                RECT 2099.265 3.225 2099.425 13.225 ; 
                RECT 2099.24 8.08 2099.45 8.37 ; 
                RECT 2120.025 3.225 2120.185 13.225 ; 
                RECT 2120 8.08 2120.21 8.37 ; 
            LAYER Metal2 ;
                RECT 2.44 8.125 2120.25 8.325 ; 
        END 
    END S 
    PIN B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 2122.45 1.895 ; 
                RECT 0.24 14.555 2122.45 16.21 ; 
                RECT 0.24 1.895 1.895 14.555 ; 
                RECT 2120.795 1.895 2122.45 14.555 ; 
                RECT 7.695 0.24 7.855 3.135 ; 
                RECT 18.075 0.24 18.235 3.135 ; 
                RECT 2104.455 13.315 2104.615 16.21 ; 
                RECT 2114.835 13.315 2114.995 16.21 ; 
                RECT 12.885 3.225 13.045 16.21 ; 
                RECT 2109.645 0.24 2109.805 13.225 ; 
        END 
    END B 
END ipair_hvp_w1000u_l10u_ng100_abba_d2_r1p655u 
END LIBRARY 

