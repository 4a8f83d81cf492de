VERSION 5.8 ; 
MACRO chop_hvn_w200u_l10u_ng20_hvp_w200u_l10u_ng20_r1p655u
    CLASS BLOCK  ;
    FOREIGN chop_hvn_w200u_l10u_ng20_hvp_w200u_l10u_ng20_r1p655u 0 0 ;
    ORIGIN 0 0 ;
    SIZE 1688.455 BY 42.67 ;
    PIN INP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.835 3.85 2.995 13.85 ; 
                RECT 2.835 3.15 2.995 3.85 ; 
                RECT 23.595 3.85 23.755 13.85 ; 
                RECT 23.595 3.15 23.755 3.85 ; 
                RECT 44.355 3.85 44.515 13.85 ; 
                RECT 44.355 3.15 44.515 3.85 ; 
                RECT 65.115 3.85 65.275 13.85 ; 
                RECT 65.115 3.15 65.275 3.85 ; 
                RECT 85.875 3.85 86.035 13.85 ; 
                RECT 85.875 3.15 86.035 3.85 ; 
                RECT 106.635 3.85 106.795 13.85 ; 
                RECT 106.635 3.15 106.795 3.85 ; 
                RECT 127.395 3.85 127.555 13.85 ; 
                RECT 127.395 3.15 127.555 3.85 ; 
                RECT 148.155 3.85 148.315 13.85 ; 
                RECT 148.155 3.15 148.315 3.85 ; 
                RECT 168.915 3.85 169.075 13.85 ; 
                RECT 168.915 3.15 169.075 3.85 ; 
                RECT 189.675 3.85 189.835 13.85 ; 
                RECT 189.675 3.15 189.835 3.85 ; 
                RECT 210.435 3.85 210.595 13.85 ; 
                RECT 210.435 3.15 210.595 3.85 ; 
                RECT 2.835 3.15 210.595 3.41 ; 
                RECT 2.81 2.455 3.02 3.41 ; 
                RECT 842.015 3.85 842.175 13.85 ; 
                RECT 842.015 3.15 842.175 3.85 ; 
                RECT 862.775 3.85 862.935 13.85 ; 
                RECT 862.775 3.15 862.935 3.85 ; 
                RECT 883.535 3.85 883.695 13.85 ; 
                RECT 883.535 3.15 883.695 3.85 ; 
                RECT 904.295 3.85 904.455 13.85 ; 
                RECT 904.295 3.15 904.455 3.85 ; 
                RECT 925.055 3.85 925.215 13.85 ; 
                RECT 925.055 3.15 925.215 3.85 ; 
                RECT 945.815 3.85 945.975 13.85 ; 
                RECT 945.815 3.15 945.975 3.85 ; 
                RECT 966.575 3.85 966.735 13.85 ; 
                RECT 966.575 3.15 966.735 3.85 ; 
                RECT 987.335 3.85 987.495 13.85 ; 
                RECT 987.335 3.15 987.495 3.85 ; 
                RECT 1008.095 3.85 1008.255 13.85 ; 
                RECT 1008.095 3.15 1008.255 3.85 ; 
                RECT 1028.855 3.85 1029.015 13.85 ; 
                RECT 1028.855 3.15 1029.015 3.85 ; 
                RECT 1049.615 3.85 1049.775 13.85 ; 
                RECT 1049.615 3.15 1049.775 3.85 ; 
                RECT 842.015 3.15 1049.775 3.41 ; 
                RECT 841.99 2.455 842.2 3.41 ; 
                RECT 2.855 26.17 3.015 36.17 ; 
                RECT 2.855 25.47 3.015 26.17 ; 
                RECT 23.615 26.17 23.775 36.17 ; 
                RECT 23.615 25.47 23.775 26.17 ; 
                RECT 44.375 26.17 44.535 36.17 ; 
                RECT 44.375 25.47 44.535 26.17 ; 
                RECT 65.135 26.17 65.295 36.17 ; 
                RECT 65.135 25.47 65.295 26.17 ; 
                RECT 85.895 26.17 86.055 36.17 ; 
                RECT 85.895 25.47 86.055 26.17 ; 
                RECT 106.655 26.17 106.815 36.17 ; 
                RECT 106.655 25.47 106.815 26.17 ; 
                RECT 127.415 26.17 127.575 36.17 ; 
                RECT 127.415 25.47 127.575 26.17 ; 
                RECT 148.175 26.17 148.335 36.17 ; 
                RECT 148.175 25.47 148.335 26.17 ; 
                RECT 168.935 26.17 169.095 36.17 ; 
                RECT 168.935 25.47 169.095 26.17 ; 
                RECT 189.695 26.17 189.855 36.17 ; 
                RECT 189.695 25.47 189.855 26.17 ; 
                RECT 210.455 26.17 210.615 36.17 ; 
                RECT 210.455 25.47 210.615 26.17 ; 
                RECT 2.855 25.47 210.615 25.73 ; 
                RECT 2.83 24.775 3.04 25.73 ; 
                RECT 843.415 26.17 843.575 36.17 ; 
                RECT 843.415 25.47 843.575 26.17 ; 
                RECT 864.175 26.17 864.335 36.17 ; 
                RECT 864.175 25.47 864.335 26.17 ; 
                RECT 884.935 26.17 885.095 36.17 ; 
                RECT 884.935 25.47 885.095 26.17 ; 
                RECT 905.695 26.17 905.855 36.17 ; 
                RECT 905.695 25.47 905.855 26.17 ; 
                RECT 926.455 26.17 926.615 36.17 ; 
                RECT 926.455 25.47 926.615 26.17 ; 
                RECT 947.215 26.17 947.375 36.17 ; 
                RECT 947.215 25.47 947.375 26.17 ; 
                RECT 967.975 26.17 968.135 36.17 ; 
                RECT 967.975 25.47 968.135 26.17 ; 
                RECT 988.735 26.17 988.895 36.17 ; 
                RECT 988.735 25.47 988.895 26.17 ; 
                RECT 1009.495 26.17 1009.655 36.17 ; 
                RECT 1009.495 25.47 1009.655 26.17 ; 
                RECT 1030.255 26.17 1030.415 36.17 ; 
                RECT 1030.255 25.47 1030.415 26.17 ; 
                RECT 1051.015 26.17 1051.175 36.17 ; 
                RECT 1051.015 25.47 1051.175 26.17 ; 
                RECT 843.415 25.47 1051.175 25.73 ; 
                RECT 843.39 24.775 843.6 25.73 ; 
            LAYER Metal2 ;
                RECT 2.77 2.45 1684.955 2.75 ; 
                RECT 2.79 24.77 1684.955 25.07 ; 
            LAYER Metal3 ;
                RECT 1684.71 2.455 1684.91 25.065 ; 
        END 
    END INP 
    PIN INN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 422.425 3.85 422.585 13.85 ; 
                RECT 422.425 3.15 422.585 3.85 ; 
                RECT 443.185 3.85 443.345 13.85 ; 
                RECT 443.185 3.15 443.345 3.85 ; 
                RECT 463.945 3.85 464.105 13.85 ; 
                RECT 463.945 3.15 464.105 3.85 ; 
                RECT 484.705 3.85 484.865 13.85 ; 
                RECT 484.705 3.15 484.865 3.85 ; 
                RECT 505.465 3.85 505.625 13.85 ; 
                RECT 505.465 3.15 505.625 3.85 ; 
                RECT 526.225 3.85 526.385 13.85 ; 
                RECT 526.225 3.15 526.385 3.85 ; 
                RECT 546.985 3.85 547.145 13.85 ; 
                RECT 546.985 3.15 547.145 3.85 ; 
                RECT 567.745 3.85 567.905 13.85 ; 
                RECT 567.745 3.15 567.905 3.85 ; 
                RECT 588.505 3.85 588.665 13.85 ; 
                RECT 588.505 3.15 588.665 3.85 ; 
                RECT 609.265 3.85 609.425 13.85 ; 
                RECT 609.265 3.15 609.425 3.85 ; 
                RECT 630.025 3.85 630.185 13.85 ; 
                RECT 630.025 3.15 630.185 3.85 ; 
                RECT 422.425 3.15 630.185 3.41 ; 
                RECT 422.4 1.905 422.61 3.41 ; 
                RECT 1261.605 3.85 1261.765 13.85 ; 
                RECT 1261.605 3.15 1261.765 3.85 ; 
                RECT 1282.365 3.85 1282.525 13.85 ; 
                RECT 1282.365 3.15 1282.525 3.85 ; 
                RECT 1303.125 3.85 1303.285 13.85 ; 
                RECT 1303.125 3.15 1303.285 3.85 ; 
                RECT 1323.885 3.85 1324.045 13.85 ; 
                RECT 1323.885 3.15 1324.045 3.85 ; 
                RECT 1344.645 3.85 1344.805 13.85 ; 
                RECT 1344.645 3.15 1344.805 3.85 ; 
                RECT 1365.405 3.85 1365.565 13.85 ; 
                RECT 1365.405 3.15 1365.565 3.85 ; 
                RECT 1386.165 3.85 1386.325 13.85 ; 
                RECT 1386.165 3.15 1386.325 3.85 ; 
                RECT 1406.925 3.85 1407.085 13.85 ; 
                RECT 1406.925 3.15 1407.085 3.85 ; 
                RECT 1427.685 3.85 1427.845 13.85 ; 
                RECT 1427.685 3.15 1427.845 3.85 ; 
                RECT 1448.445 3.85 1448.605 13.85 ; 
                RECT 1448.445 3.15 1448.605 3.85 ; 
                RECT 1469.205 3.85 1469.365 13.85 ; 
                RECT 1469.205 3.15 1469.365 3.85 ; 
                RECT 1261.605 3.15 1469.365 3.41 ; 
                RECT 1261.58 1.905 1261.79 3.41 ; 
                RECT 423.135 26.17 423.295 36.17 ; 
                RECT 423.135 25.47 423.295 26.17 ; 
                RECT 443.895 26.17 444.055 36.17 ; 
                RECT 443.895 25.47 444.055 26.17 ; 
                RECT 464.655 26.17 464.815 36.17 ; 
                RECT 464.655 25.47 464.815 26.17 ; 
                RECT 485.415 26.17 485.575 36.17 ; 
                RECT 485.415 25.47 485.575 26.17 ; 
                RECT 506.175 26.17 506.335 36.17 ; 
                RECT 506.175 25.47 506.335 26.17 ; 
                RECT 526.935 26.17 527.095 36.17 ; 
                RECT 526.935 25.47 527.095 26.17 ; 
                RECT 547.695 26.17 547.855 36.17 ; 
                RECT 547.695 25.47 547.855 26.17 ; 
                RECT 568.455 26.17 568.615 36.17 ; 
                RECT 568.455 25.47 568.615 26.17 ; 
                RECT 589.215 26.17 589.375 36.17 ; 
                RECT 589.215 25.47 589.375 26.17 ; 
                RECT 609.975 26.17 610.135 36.17 ; 
                RECT 609.975 25.47 610.135 26.17 ; 
                RECT 630.735 26.17 630.895 36.17 ; 
                RECT 630.735 25.47 630.895 26.17 ; 
                RECT 423.135 25.47 630.895 25.73 ; 
                RECT 423.11 24.225 423.32 25.73 ; 
                RECT 1263.695 26.17 1263.855 36.17 ; 
                RECT 1263.695 25.47 1263.855 26.17 ; 
                RECT 1284.455 26.17 1284.615 36.17 ; 
                RECT 1284.455 25.47 1284.615 26.17 ; 
                RECT 1305.215 26.17 1305.375 36.17 ; 
                RECT 1305.215 25.47 1305.375 26.17 ; 
                RECT 1325.975 26.17 1326.135 36.17 ; 
                RECT 1325.975 25.47 1326.135 26.17 ; 
                RECT 1346.735 26.17 1346.895 36.17 ; 
                RECT 1346.735 25.47 1346.895 26.17 ; 
                RECT 1367.495 26.17 1367.655 36.17 ; 
                RECT 1367.495 25.47 1367.655 26.17 ; 
                RECT 1388.255 26.17 1388.415 36.17 ; 
                RECT 1388.255 25.47 1388.415 26.17 ; 
                RECT 1409.015 26.17 1409.175 36.17 ; 
                RECT 1409.015 25.47 1409.175 26.17 ; 
                RECT 1429.775 26.17 1429.935 36.17 ; 
                RECT 1429.775 25.47 1429.935 26.17 ; 
                RECT 1450.535 26.17 1450.695 36.17 ; 
                RECT 1450.535 25.47 1450.695 26.17 ; 
                RECT 1471.295 26.17 1471.455 36.17 ; 
                RECT 1471.295 25.47 1471.455 26.17 ; 
                RECT 1263.695 25.47 1471.455 25.73 ; 
                RECT 1263.67 24.225 1263.88 25.73 ; 
            LAYER Metal2 ;
                RECT 422.36 1.9 1685.455 2.2 ; 
                RECT 423.07 24.22 1685.455 24.52 ; 
            LAYER Metal3 ;
                RECT 1685.21 1.905 1685.41 24.515 ; 
        END 
    END INN 
    PIN OUTP 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.215 3.85 13.375 13.85 ; 
                RECT 13.215 13.85 13.375 14.79 ; 
                RECT 33.975 3.85 34.135 13.85 ; 
                RECT 33.975 13.85 34.135 14.79 ; 
                RECT 54.735 3.85 54.895 13.85 ; 
                RECT 54.735 13.85 54.895 14.79 ; 
                RECT 75.495 3.85 75.655 13.85 ; 
                RECT 75.495 13.85 75.655 14.79 ; 
                RECT 96.255 3.85 96.415 13.85 ; 
                RECT 96.255 13.85 96.415 14.79 ; 
                RECT 117.015 3.85 117.175 13.85 ; 
                RECT 117.015 13.85 117.175 14.79 ; 
                RECT 137.775 3.85 137.935 13.85 ; 
                RECT 137.775 13.85 137.935 14.79 ; 
                RECT 158.535 3.85 158.695 13.85 ; 
                RECT 158.535 13.85 158.695 14.79 ; 
                RECT 179.295 3.85 179.455 13.85 ; 
                RECT 179.295 13.85 179.455 14.79 ; 
                RECT 200.055 3.85 200.215 13.85 ; 
                RECT 200.055 13.85 200.215 14.79 ; 
                RECT 13.215 14.53 200.215 14.79 ; 
                RECT 13.19 14.53 13.4 15.485 ; 
                RECT 222.985 3.85 223.145 8.85 ; 
                RECT 222.985 8.85 223.145 9.79 ; 
                RECT 243.745 3.85 243.905 8.85 ; 
                RECT 243.745 8.85 243.905 9.79 ; 
                RECT 264.505 3.85 264.665 8.85 ; 
                RECT 264.505 8.85 264.665 9.79 ; 
                RECT 285.265 3.85 285.425 8.85 ; 
                RECT 285.265 8.85 285.425 9.79 ; 
                RECT 306.025 3.85 306.185 8.85 ; 
                RECT 306.025 8.85 306.185 9.79 ; 
                RECT 326.785 3.85 326.945 8.85 ; 
                RECT 326.785 8.85 326.945 9.79 ; 
                RECT 347.545 3.85 347.705 8.85 ; 
                RECT 347.545 8.85 347.705 9.79 ; 
                RECT 368.305 3.85 368.465 8.85 ; 
                RECT 368.305 8.85 368.465 9.79 ; 
                RECT 389.065 3.85 389.225 8.85 ; 
                RECT 389.065 8.85 389.225 9.79 ; 
                RECT 409.825 3.85 409.985 8.85 ; 
                RECT 409.825 8.85 409.985 9.79 ; 
                RECT 222.985 9.53 409.985 9.79 ; 
                RECT 222.96 9.53 223.17 15.485 ; 
                RECT 212.605 3.85 212.765 8.85 ; 
                RECT 212.605 3.15 212.765 3.85 ; 
                RECT 233.365 3.85 233.525 8.85 ; 
                RECT 233.365 3.15 233.525 3.85 ; 
                RECT 254.125 3.85 254.285 8.85 ; 
                RECT 254.125 3.15 254.285 3.85 ; 
                RECT 274.885 3.85 275.045 8.85 ; 
                RECT 274.885 3.15 275.045 3.85 ; 
                RECT 295.645 3.85 295.805 8.85 ; 
                RECT 295.645 3.15 295.805 3.85 ; 
                RECT 316.405 3.85 316.565 8.85 ; 
                RECT 316.405 3.15 316.565 3.85 ; 
                RECT 337.165 3.85 337.325 8.85 ; 
                RECT 337.165 3.15 337.325 3.85 ; 
                RECT 357.925 3.85 358.085 8.85 ; 
                RECT 357.925 3.15 358.085 3.85 ; 
                RECT 378.685 3.85 378.845 8.85 ; 
                RECT 378.685 3.15 378.845 3.85 ; 
                RECT 399.445 3.85 399.605 8.85 ; 
                RECT 399.445 3.15 399.605 3.85 ; 
                RECT 420.205 3.85 420.365 8.85 ; 
                RECT 420.205 3.15 420.365 3.85 ; 
                RECT 212.605 3.15 420.365 3.41 ; 
                RECT 420.545 3.15 420.755 9.79 ; 
                RECT 212.605 3.15 420.755 3.41 ; 
                RECT 222.985 9.53 420.755 9.79 ; 
                RECT 1271.985 3.85 1272.145 13.85 ; 
                RECT 1271.985 13.85 1272.145 14.79 ; 
                RECT 1292.745 3.85 1292.905 13.85 ; 
                RECT 1292.745 13.85 1292.905 14.79 ; 
                RECT 1313.505 3.85 1313.665 13.85 ; 
                RECT 1313.505 13.85 1313.665 14.79 ; 
                RECT 1334.265 3.85 1334.425 13.85 ; 
                RECT 1334.265 13.85 1334.425 14.79 ; 
                RECT 1355.025 3.85 1355.185 13.85 ; 
                RECT 1355.025 13.85 1355.185 14.79 ; 
                RECT 1375.785 3.85 1375.945 13.85 ; 
                RECT 1375.785 13.85 1375.945 14.79 ; 
                RECT 1396.545 3.85 1396.705 13.85 ; 
                RECT 1396.545 13.85 1396.705 14.79 ; 
                RECT 1417.305 3.85 1417.465 13.85 ; 
                RECT 1417.305 13.85 1417.465 14.79 ; 
                RECT 1438.065 3.85 1438.225 13.85 ; 
                RECT 1438.065 13.85 1438.225 14.79 ; 
                RECT 1458.825 3.85 1458.985 13.85 ; 
                RECT 1458.825 13.85 1458.985 14.79 ; 
                RECT 1271.985 14.53 1458.985 14.79 ; 
                RECT 1271.96 14.53 1272.17 15.485 ; 
                RECT 1481.755 3.85 1481.915 8.85 ; 
                RECT 1481.755 8.85 1481.915 9.79 ; 
                RECT 1502.515 3.85 1502.675 8.85 ; 
                RECT 1502.515 8.85 1502.675 9.79 ; 
                RECT 1523.275 3.85 1523.435 8.85 ; 
                RECT 1523.275 8.85 1523.435 9.79 ; 
                RECT 1544.035 3.85 1544.195 8.85 ; 
                RECT 1544.035 8.85 1544.195 9.79 ; 
                RECT 1564.795 3.85 1564.955 8.85 ; 
                RECT 1564.795 8.85 1564.955 9.79 ; 
                RECT 1585.555 3.85 1585.715 8.85 ; 
                RECT 1585.555 8.85 1585.715 9.79 ; 
                RECT 1606.315 3.85 1606.475 8.85 ; 
                RECT 1606.315 8.85 1606.475 9.79 ; 
                RECT 1627.075 3.85 1627.235 8.85 ; 
                RECT 1627.075 8.85 1627.235 9.79 ; 
                RECT 1647.835 3.85 1647.995 8.85 ; 
                RECT 1647.835 8.85 1647.995 9.79 ; 
                RECT 1668.595 3.85 1668.755 8.85 ; 
                RECT 1668.595 8.85 1668.755 9.79 ; 
                RECT 1481.755 9.53 1668.755 9.79 ; 
                RECT 1481.73 9.53 1481.94 15.485 ; 
                RECT 1471.375 3.85 1471.535 8.85 ; 
                RECT 1471.375 3.15 1471.535 3.85 ; 
                RECT 1492.135 3.85 1492.295 8.85 ; 
                RECT 1492.135 3.15 1492.295 3.85 ; 
                RECT 1512.895 3.85 1513.055 8.85 ; 
                RECT 1512.895 3.15 1513.055 3.85 ; 
                RECT 1533.655 3.85 1533.815 8.85 ; 
                RECT 1533.655 3.15 1533.815 3.85 ; 
                RECT 1554.415 3.85 1554.575 8.85 ; 
                RECT 1554.415 3.15 1554.575 3.85 ; 
                RECT 1575.175 3.85 1575.335 8.85 ; 
                RECT 1575.175 3.15 1575.335 3.85 ; 
                RECT 1595.935 3.85 1596.095 8.85 ; 
                RECT 1595.935 3.15 1596.095 3.85 ; 
                RECT 1616.695 3.85 1616.855 8.85 ; 
                RECT 1616.695 3.15 1616.855 3.85 ; 
                RECT 1637.455 3.85 1637.615 8.85 ; 
                RECT 1637.455 3.15 1637.615 3.85 ; 
                RECT 1658.215 3.85 1658.375 8.85 ; 
                RECT 1658.215 3.15 1658.375 3.85 ; 
                RECT 1678.975 3.85 1679.135 8.85 ; 
                RECT 1678.975 3.15 1679.135 3.85 ; 
                RECT 1471.375 3.15 1679.135 3.41 ; 
                RECT 1679.315 3.15 1679.525 9.79 ; 
                RECT 1471.375 3.15 1679.525 3.41 ; 
                RECT 1481.755 9.53 1679.525 9.79 ; 
                RECT 13.235 26.17 13.395 36.17 ; 
                RECT 13.235 36.17 13.395 37.11 ; 
                RECT 33.995 26.17 34.155 36.17 ; 
                RECT 33.995 36.17 34.155 37.11 ; 
                RECT 54.755 26.17 54.915 36.17 ; 
                RECT 54.755 36.17 54.915 37.11 ; 
                RECT 75.515 26.17 75.675 36.17 ; 
                RECT 75.515 36.17 75.675 37.11 ; 
                RECT 96.275 26.17 96.435 36.17 ; 
                RECT 96.275 36.17 96.435 37.11 ; 
                RECT 117.035 26.17 117.195 36.17 ; 
                RECT 117.035 36.17 117.195 37.11 ; 
                RECT 137.795 26.17 137.955 36.17 ; 
                RECT 137.795 36.17 137.955 37.11 ; 
                RECT 158.555 26.17 158.715 36.17 ; 
                RECT 158.555 36.17 158.715 37.11 ; 
                RECT 179.315 26.17 179.475 36.17 ; 
                RECT 179.315 36.17 179.475 37.11 ; 
                RECT 200.075 26.17 200.235 36.17 ; 
                RECT 200.075 36.17 200.235 37.11 ; 
                RECT 13.235 36.85 200.235 37.11 ; 
                RECT 13.21 36.85 13.42 37.805 ; 
                RECT 223.375 26.17 223.535 31.17 ; 
                RECT 223.375 31.17 223.535 32.11 ; 
                RECT 244.135 26.17 244.295 31.17 ; 
                RECT 244.135 31.17 244.295 32.11 ; 
                RECT 264.895 26.17 265.055 31.17 ; 
                RECT 264.895 31.17 265.055 32.11 ; 
                RECT 285.655 26.17 285.815 31.17 ; 
                RECT 285.655 31.17 285.815 32.11 ; 
                RECT 306.415 26.17 306.575 31.17 ; 
                RECT 306.415 31.17 306.575 32.11 ; 
                RECT 327.175 26.17 327.335 31.17 ; 
                RECT 327.175 31.17 327.335 32.11 ; 
                RECT 347.935 26.17 348.095 31.17 ; 
                RECT 347.935 31.17 348.095 32.11 ; 
                RECT 368.695 26.17 368.855 31.17 ; 
                RECT 368.695 31.17 368.855 32.11 ; 
                RECT 389.455 26.17 389.615 31.17 ; 
                RECT 389.455 31.17 389.615 32.11 ; 
                RECT 410.215 26.17 410.375 31.17 ; 
                RECT 410.215 31.17 410.375 32.11 ; 
                RECT 223.375 31.85 410.375 32.11 ; 
                RECT 223.35 31.85 223.56 37.805 ; 
                RECT 212.995 26.17 213.155 31.17 ; 
                RECT 212.995 25.47 213.155 26.17 ; 
                RECT 233.755 26.17 233.915 31.17 ; 
                RECT 233.755 25.47 233.915 26.17 ; 
                RECT 254.515 26.17 254.675 31.17 ; 
                RECT 254.515 25.47 254.675 26.17 ; 
                RECT 275.275 26.17 275.435 31.17 ; 
                RECT 275.275 25.47 275.435 26.17 ; 
                RECT 296.035 26.17 296.195 31.17 ; 
                RECT 296.035 25.47 296.195 26.17 ; 
                RECT 316.795 26.17 316.955 31.17 ; 
                RECT 316.795 25.47 316.955 26.17 ; 
                RECT 337.555 26.17 337.715 31.17 ; 
                RECT 337.555 25.47 337.715 26.17 ; 
                RECT 358.315 26.17 358.475 31.17 ; 
                RECT 358.315 25.47 358.475 26.17 ; 
                RECT 379.075 26.17 379.235 31.17 ; 
                RECT 379.075 25.47 379.235 26.17 ; 
                RECT 399.835 26.17 399.995 31.17 ; 
                RECT 399.835 25.47 399.995 26.17 ; 
                RECT 420.595 26.17 420.755 31.17 ; 
                RECT 420.595 25.47 420.755 26.17 ; 
                RECT 212.995 25.47 420.755 25.73 ; 
                RECT 420.935 25.47 421.145 32.11 ; 
                RECT 212.995 25.47 421.145 25.73 ; 
                RECT 223.375 31.85 421.145 32.11 ; 
                RECT 1274.075 26.17 1274.235 36.17 ; 
                RECT 1274.075 36.17 1274.235 37.11 ; 
                RECT 1294.835 26.17 1294.995 36.17 ; 
                RECT 1294.835 36.17 1294.995 37.11 ; 
                RECT 1315.595 26.17 1315.755 36.17 ; 
                RECT 1315.595 36.17 1315.755 37.11 ; 
                RECT 1336.355 26.17 1336.515 36.17 ; 
                RECT 1336.355 36.17 1336.515 37.11 ; 
                RECT 1357.115 26.17 1357.275 36.17 ; 
                RECT 1357.115 36.17 1357.275 37.11 ; 
                RECT 1377.875 26.17 1378.035 36.17 ; 
                RECT 1377.875 36.17 1378.035 37.11 ; 
                RECT 1398.635 26.17 1398.795 36.17 ; 
                RECT 1398.635 36.17 1398.795 37.11 ; 
                RECT 1419.395 26.17 1419.555 36.17 ; 
                RECT 1419.395 36.17 1419.555 37.11 ; 
                RECT 1440.155 26.17 1440.315 36.17 ; 
                RECT 1440.155 36.17 1440.315 37.11 ; 
                RECT 1460.915 26.17 1461.075 36.17 ; 
                RECT 1460.915 36.17 1461.075 37.11 ; 
                RECT 1274.075 36.85 1461.075 37.11 ; 
                RECT 1274.05 36.85 1274.26 37.805 ; 
                RECT 1484.215 26.17 1484.375 31.17 ; 
                RECT 1484.215 31.17 1484.375 32.11 ; 
                RECT 1504.975 26.17 1505.135 31.17 ; 
                RECT 1504.975 31.17 1505.135 32.11 ; 
                RECT 1525.735 26.17 1525.895 31.17 ; 
                RECT 1525.735 31.17 1525.895 32.11 ; 
                RECT 1546.495 26.17 1546.655 31.17 ; 
                RECT 1546.495 31.17 1546.655 32.11 ; 
                RECT 1567.255 26.17 1567.415 31.17 ; 
                RECT 1567.255 31.17 1567.415 32.11 ; 
                RECT 1588.015 26.17 1588.175 31.17 ; 
                RECT 1588.015 31.17 1588.175 32.11 ; 
                RECT 1608.775 26.17 1608.935 31.17 ; 
                RECT 1608.775 31.17 1608.935 32.11 ; 
                RECT 1629.535 26.17 1629.695 31.17 ; 
                RECT 1629.535 31.17 1629.695 32.11 ; 
                RECT 1650.295 26.17 1650.455 31.17 ; 
                RECT 1650.295 31.17 1650.455 32.11 ; 
                RECT 1671.055 26.17 1671.215 31.17 ; 
                RECT 1671.055 31.17 1671.215 32.11 ; 
                RECT 1484.215 31.85 1671.215 32.11 ; 
                RECT 1484.19 31.85 1484.4 37.805 ; 
                RECT 1473.835 26.17 1473.995 31.17 ; 
                RECT 1473.835 25.47 1473.995 26.17 ; 
                RECT 1494.595 26.17 1494.755 31.17 ; 
                RECT 1494.595 25.47 1494.755 26.17 ; 
                RECT 1515.355 26.17 1515.515 31.17 ; 
                RECT 1515.355 25.47 1515.515 26.17 ; 
                RECT 1536.115 26.17 1536.275 31.17 ; 
                RECT 1536.115 25.47 1536.275 26.17 ; 
                RECT 1556.875 26.17 1557.035 31.17 ; 
                RECT 1556.875 25.47 1557.035 26.17 ; 
                RECT 1577.635 26.17 1577.795 31.17 ; 
                RECT 1577.635 25.47 1577.795 26.17 ; 
                RECT 1598.395 26.17 1598.555 31.17 ; 
                RECT 1598.395 25.47 1598.555 26.17 ; 
                RECT 1619.155 26.17 1619.315 31.17 ; 
                RECT 1619.155 25.47 1619.315 26.17 ; 
                RECT 1639.915 26.17 1640.075 31.17 ; 
                RECT 1639.915 25.47 1640.075 26.17 ; 
                RECT 1660.675 26.17 1660.835 31.17 ; 
                RECT 1660.675 25.47 1660.835 26.17 ; 
                RECT 1681.435 26.17 1681.595 31.17 ; 
                RECT 1681.435 25.47 1681.595 26.17 ; 
                RECT 1473.835 25.47 1681.595 25.73 ; 
                RECT 1681.775 25.47 1681.985 32.11 ; 
                RECT 1473.835 25.47 1681.985 25.73 ; 
                RECT 1484.215 31.85 1681.985 32.11 ; 
            LAYER Metal2 ;
                RECT 13.15 15.19 1685.955 15.49 ; 
                RECT 13.17 37.51 1685.955 37.81 ; 
            LAYER Metal3 ;
                RECT 1685.71 15.195 1685.91 37.805 ; 
        END 
    END OUTP 
    PIN OUTN 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 432.805 3.85 432.965 13.85 ; 
                RECT 432.805 13.85 432.965 14.79 ; 
                RECT 453.565 3.85 453.725 13.85 ; 
                RECT 453.565 13.85 453.725 14.79 ; 
                RECT 474.325 3.85 474.485 13.85 ; 
                RECT 474.325 13.85 474.485 14.79 ; 
                RECT 495.085 3.85 495.245 13.85 ; 
                RECT 495.085 13.85 495.245 14.79 ; 
                RECT 515.845 3.85 516.005 13.85 ; 
                RECT 515.845 13.85 516.005 14.79 ; 
                RECT 536.605 3.85 536.765 13.85 ; 
                RECT 536.605 13.85 536.765 14.79 ; 
                RECT 557.365 3.85 557.525 13.85 ; 
                RECT 557.365 13.85 557.525 14.79 ; 
                RECT 578.125 3.85 578.285 13.85 ; 
                RECT 578.125 13.85 578.285 14.79 ; 
                RECT 598.885 3.85 599.045 13.85 ; 
                RECT 598.885 13.85 599.045 14.79 ; 
                RECT 619.645 3.85 619.805 13.85 ; 
                RECT 619.645 13.85 619.805 14.79 ; 
                RECT 432.805 14.53 619.805 14.79 ; 
                RECT 432.78 14.53 432.99 16.035 ; 
                RECT 642.575 3.85 642.735 8.85 ; 
                RECT 642.575 8.85 642.735 9.79 ; 
                RECT 663.335 3.85 663.495 8.85 ; 
                RECT 663.335 8.85 663.495 9.79 ; 
                RECT 684.095 3.85 684.255 8.85 ; 
                RECT 684.095 8.85 684.255 9.79 ; 
                RECT 704.855 3.85 705.015 8.85 ; 
                RECT 704.855 8.85 705.015 9.79 ; 
                RECT 725.615 3.85 725.775 8.85 ; 
                RECT 725.615 8.85 725.775 9.79 ; 
                RECT 746.375 3.85 746.535 8.85 ; 
                RECT 746.375 8.85 746.535 9.79 ; 
                RECT 767.135 3.85 767.295 8.85 ; 
                RECT 767.135 8.85 767.295 9.79 ; 
                RECT 787.895 3.85 788.055 8.85 ; 
                RECT 787.895 8.85 788.055 9.79 ; 
                RECT 808.655 3.85 808.815 8.85 ; 
                RECT 808.655 8.85 808.815 9.79 ; 
                RECT 829.415 3.85 829.575 8.85 ; 
                RECT 829.415 8.85 829.575 9.79 ; 
                RECT 642.575 9.53 829.575 9.79 ; 
                RECT 642.55 9.53 642.76 16.035 ; 
                RECT 632.195 3.85 632.355 8.85 ; 
                RECT 632.195 3.15 632.355 3.85 ; 
                RECT 652.955 3.85 653.115 8.85 ; 
                RECT 652.955 3.15 653.115 3.85 ; 
                RECT 673.715 3.85 673.875 8.85 ; 
                RECT 673.715 3.15 673.875 3.85 ; 
                RECT 694.475 3.85 694.635 8.85 ; 
                RECT 694.475 3.15 694.635 3.85 ; 
                RECT 715.235 3.85 715.395 8.85 ; 
                RECT 715.235 3.15 715.395 3.85 ; 
                RECT 735.995 3.85 736.155 8.85 ; 
                RECT 735.995 3.15 736.155 3.85 ; 
                RECT 756.755 3.85 756.915 8.85 ; 
                RECT 756.755 3.15 756.915 3.85 ; 
                RECT 777.515 3.85 777.675 8.85 ; 
                RECT 777.515 3.15 777.675 3.85 ; 
                RECT 798.275 3.85 798.435 8.85 ; 
                RECT 798.275 3.15 798.435 3.85 ; 
                RECT 819.035 3.85 819.195 8.85 ; 
                RECT 819.035 3.15 819.195 3.85 ; 
                RECT 839.795 3.85 839.955 8.85 ; 
                RECT 839.795 3.15 839.955 3.85 ; 
                RECT 632.195 3.15 839.955 3.41 ; 
                RECT 840.135 3.15 840.345 9.79 ; 
                RECT 632.195 3.15 840.345 3.41 ; 
                RECT 642.575 9.53 840.345 9.79 ; 
                RECT 852.395 3.85 852.555 13.85 ; 
                RECT 852.395 13.85 852.555 14.79 ; 
                RECT 873.155 3.85 873.315 13.85 ; 
                RECT 873.155 13.85 873.315 14.79 ; 
                RECT 893.915 3.85 894.075 13.85 ; 
                RECT 893.915 13.85 894.075 14.79 ; 
                RECT 914.675 3.85 914.835 13.85 ; 
                RECT 914.675 13.85 914.835 14.79 ; 
                RECT 935.435 3.85 935.595 13.85 ; 
                RECT 935.435 13.85 935.595 14.79 ; 
                RECT 956.195 3.85 956.355 13.85 ; 
                RECT 956.195 13.85 956.355 14.79 ; 
                RECT 976.955 3.85 977.115 13.85 ; 
                RECT 976.955 13.85 977.115 14.79 ; 
                RECT 997.715 3.85 997.875 13.85 ; 
                RECT 997.715 13.85 997.875 14.79 ; 
                RECT 1018.475 3.85 1018.635 13.85 ; 
                RECT 1018.475 13.85 1018.635 14.79 ; 
                RECT 1039.235 3.85 1039.395 13.85 ; 
                RECT 1039.235 13.85 1039.395 14.79 ; 
                RECT 852.395 14.53 1039.395 14.79 ; 
                RECT 852.37 14.53 852.58 16.035 ; 
                RECT 1062.165 3.85 1062.325 8.85 ; 
                RECT 1062.165 8.85 1062.325 9.79 ; 
                RECT 1082.925 3.85 1083.085 8.85 ; 
                RECT 1082.925 8.85 1083.085 9.79 ; 
                RECT 1103.685 3.85 1103.845 8.85 ; 
                RECT 1103.685 8.85 1103.845 9.79 ; 
                RECT 1124.445 3.85 1124.605 8.85 ; 
                RECT 1124.445 8.85 1124.605 9.79 ; 
                RECT 1145.205 3.85 1145.365 8.85 ; 
                RECT 1145.205 8.85 1145.365 9.79 ; 
                RECT 1165.965 3.85 1166.125 8.85 ; 
                RECT 1165.965 8.85 1166.125 9.79 ; 
                RECT 1186.725 3.85 1186.885 8.85 ; 
                RECT 1186.725 8.85 1186.885 9.79 ; 
                RECT 1207.485 3.85 1207.645 8.85 ; 
                RECT 1207.485 8.85 1207.645 9.79 ; 
                RECT 1228.245 3.85 1228.405 8.85 ; 
                RECT 1228.245 8.85 1228.405 9.79 ; 
                RECT 1249.005 3.85 1249.165 8.85 ; 
                RECT 1249.005 8.85 1249.165 9.79 ; 
                RECT 1062.165 9.53 1249.165 9.79 ; 
                RECT 1062.14 9.53 1062.35 16.035 ; 
                RECT 1051.785 3.85 1051.945 8.85 ; 
                RECT 1051.785 3.15 1051.945 3.85 ; 
                RECT 1072.545 3.85 1072.705 8.85 ; 
                RECT 1072.545 3.15 1072.705 3.85 ; 
                RECT 1093.305 3.85 1093.465 8.85 ; 
                RECT 1093.305 3.15 1093.465 3.85 ; 
                RECT 1114.065 3.85 1114.225 8.85 ; 
                RECT 1114.065 3.15 1114.225 3.85 ; 
                RECT 1134.825 3.85 1134.985 8.85 ; 
                RECT 1134.825 3.15 1134.985 3.85 ; 
                RECT 1155.585 3.85 1155.745 8.85 ; 
                RECT 1155.585 3.15 1155.745 3.85 ; 
                RECT 1176.345 3.85 1176.505 8.85 ; 
                RECT 1176.345 3.15 1176.505 3.85 ; 
                RECT 1197.105 3.85 1197.265 8.85 ; 
                RECT 1197.105 3.15 1197.265 3.85 ; 
                RECT 1217.865 3.85 1218.025 8.85 ; 
                RECT 1217.865 3.15 1218.025 3.85 ; 
                RECT 1238.625 3.85 1238.785 8.85 ; 
                RECT 1238.625 3.15 1238.785 3.85 ; 
                RECT 1259.385 3.85 1259.545 8.85 ; 
                RECT 1259.385 3.15 1259.545 3.85 ; 
                RECT 1051.785 3.15 1259.545 3.41 ; 
                RECT 1259.725 3.15 1259.935 9.79 ; 
                RECT 1051.785 3.15 1259.935 3.41 ; 
                RECT 1062.165 9.53 1259.935 9.79 ; 
                RECT 433.515 26.17 433.675 36.17 ; 
                RECT 433.515 36.17 433.675 37.11 ; 
                RECT 454.275 26.17 454.435 36.17 ; 
                RECT 454.275 36.17 454.435 37.11 ; 
                RECT 475.035 26.17 475.195 36.17 ; 
                RECT 475.035 36.17 475.195 37.11 ; 
                RECT 495.795 26.17 495.955 36.17 ; 
                RECT 495.795 36.17 495.955 37.11 ; 
                RECT 516.555 26.17 516.715 36.17 ; 
                RECT 516.555 36.17 516.715 37.11 ; 
                RECT 537.315 26.17 537.475 36.17 ; 
                RECT 537.315 36.17 537.475 37.11 ; 
                RECT 558.075 26.17 558.235 36.17 ; 
                RECT 558.075 36.17 558.235 37.11 ; 
                RECT 578.835 26.17 578.995 36.17 ; 
                RECT 578.835 36.17 578.995 37.11 ; 
                RECT 599.595 26.17 599.755 36.17 ; 
                RECT 599.595 36.17 599.755 37.11 ; 
                RECT 620.355 26.17 620.515 36.17 ; 
                RECT 620.355 36.17 620.515 37.11 ; 
                RECT 433.515 36.85 620.515 37.11 ; 
                RECT 433.49 36.85 433.7 38.355 ; 
                RECT 643.655 26.17 643.815 31.17 ; 
                RECT 643.655 31.17 643.815 32.11 ; 
                RECT 664.415 26.17 664.575 31.17 ; 
                RECT 664.415 31.17 664.575 32.11 ; 
                RECT 685.175 26.17 685.335 31.17 ; 
                RECT 685.175 31.17 685.335 32.11 ; 
                RECT 705.935 26.17 706.095 31.17 ; 
                RECT 705.935 31.17 706.095 32.11 ; 
                RECT 726.695 26.17 726.855 31.17 ; 
                RECT 726.695 31.17 726.855 32.11 ; 
                RECT 747.455 26.17 747.615 31.17 ; 
                RECT 747.455 31.17 747.615 32.11 ; 
                RECT 768.215 26.17 768.375 31.17 ; 
                RECT 768.215 31.17 768.375 32.11 ; 
                RECT 788.975 26.17 789.135 31.17 ; 
                RECT 788.975 31.17 789.135 32.11 ; 
                RECT 809.735 26.17 809.895 31.17 ; 
                RECT 809.735 31.17 809.895 32.11 ; 
                RECT 830.495 26.17 830.655 31.17 ; 
                RECT 830.495 31.17 830.655 32.11 ; 
                RECT 643.655 31.85 830.655 32.11 ; 
                RECT 643.63 31.85 643.84 38.355 ; 
                RECT 633.275 26.17 633.435 31.17 ; 
                RECT 633.275 25.47 633.435 26.17 ; 
                RECT 654.035 26.17 654.195 31.17 ; 
                RECT 654.035 25.47 654.195 26.17 ; 
                RECT 674.795 26.17 674.955 31.17 ; 
                RECT 674.795 25.47 674.955 26.17 ; 
                RECT 695.555 26.17 695.715 31.17 ; 
                RECT 695.555 25.47 695.715 26.17 ; 
                RECT 716.315 26.17 716.475 31.17 ; 
                RECT 716.315 25.47 716.475 26.17 ; 
                RECT 737.075 26.17 737.235 31.17 ; 
                RECT 737.075 25.47 737.235 26.17 ; 
                RECT 757.835 26.17 757.995 31.17 ; 
                RECT 757.835 25.47 757.995 26.17 ; 
                RECT 778.595 26.17 778.755 31.17 ; 
                RECT 778.595 25.47 778.755 26.17 ; 
                RECT 799.355 26.17 799.515 31.17 ; 
                RECT 799.355 25.47 799.515 26.17 ; 
                RECT 820.115 26.17 820.275 31.17 ; 
                RECT 820.115 25.47 820.275 26.17 ; 
                RECT 840.875 26.17 841.035 31.17 ; 
                RECT 840.875 25.47 841.035 26.17 ; 
                RECT 633.275 25.47 841.035 25.73 ; 
                RECT 841.215 25.47 841.425 32.11 ; 
                RECT 633.275 25.47 841.425 25.73 ; 
                RECT 643.655 31.85 841.425 32.11 ; 
                RECT 853.795 26.17 853.955 36.17 ; 
                RECT 853.795 36.17 853.955 37.11 ; 
                RECT 874.555 26.17 874.715 36.17 ; 
                RECT 874.555 36.17 874.715 37.11 ; 
                RECT 895.315 26.17 895.475 36.17 ; 
                RECT 895.315 36.17 895.475 37.11 ; 
                RECT 916.075 26.17 916.235 36.17 ; 
                RECT 916.075 36.17 916.235 37.11 ; 
                RECT 936.835 26.17 936.995 36.17 ; 
                RECT 936.835 36.17 936.995 37.11 ; 
                RECT 957.595 26.17 957.755 36.17 ; 
                RECT 957.595 36.17 957.755 37.11 ; 
                RECT 978.355 26.17 978.515 36.17 ; 
                RECT 978.355 36.17 978.515 37.11 ; 
                RECT 999.115 26.17 999.275 36.17 ; 
                RECT 999.115 36.17 999.275 37.11 ; 
                RECT 1019.875 26.17 1020.035 36.17 ; 
                RECT 1019.875 36.17 1020.035 37.11 ; 
                RECT 1040.635 26.17 1040.795 36.17 ; 
                RECT 1040.635 36.17 1040.795 37.11 ; 
                RECT 853.795 36.85 1040.795 37.11 ; 
                RECT 853.77 36.85 853.98 38.355 ; 
                RECT 1063.935 26.17 1064.095 31.17 ; 
                RECT 1063.935 31.17 1064.095 32.11 ; 
                RECT 1084.695 26.17 1084.855 31.17 ; 
                RECT 1084.695 31.17 1084.855 32.11 ; 
                RECT 1105.455 26.17 1105.615 31.17 ; 
                RECT 1105.455 31.17 1105.615 32.11 ; 
                RECT 1126.215 26.17 1126.375 31.17 ; 
                RECT 1126.215 31.17 1126.375 32.11 ; 
                RECT 1146.975 26.17 1147.135 31.17 ; 
                RECT 1146.975 31.17 1147.135 32.11 ; 
                RECT 1167.735 26.17 1167.895 31.17 ; 
                RECT 1167.735 31.17 1167.895 32.11 ; 
                RECT 1188.495 26.17 1188.655 31.17 ; 
                RECT 1188.495 31.17 1188.655 32.11 ; 
                RECT 1209.255 26.17 1209.415 31.17 ; 
                RECT 1209.255 31.17 1209.415 32.11 ; 
                RECT 1230.015 26.17 1230.175 31.17 ; 
                RECT 1230.015 31.17 1230.175 32.11 ; 
                RECT 1250.775 26.17 1250.935 31.17 ; 
                RECT 1250.775 31.17 1250.935 32.11 ; 
                RECT 1063.935 31.85 1250.935 32.11 ; 
                RECT 1063.91 31.85 1064.12 38.355 ; 
                RECT 1053.555 26.17 1053.715 31.17 ; 
                RECT 1053.555 25.47 1053.715 26.17 ; 
                RECT 1074.315 26.17 1074.475 31.17 ; 
                RECT 1074.315 25.47 1074.475 26.17 ; 
                RECT 1095.075 26.17 1095.235 31.17 ; 
                RECT 1095.075 25.47 1095.235 26.17 ; 
                RECT 1115.835 26.17 1115.995 31.17 ; 
                RECT 1115.835 25.47 1115.995 26.17 ; 
                RECT 1136.595 26.17 1136.755 31.17 ; 
                RECT 1136.595 25.47 1136.755 26.17 ; 
                RECT 1157.355 26.17 1157.515 31.17 ; 
                RECT 1157.355 25.47 1157.515 26.17 ; 
                RECT 1178.115 26.17 1178.275 31.17 ; 
                RECT 1178.115 25.47 1178.275 26.17 ; 
                RECT 1198.875 26.17 1199.035 31.17 ; 
                RECT 1198.875 25.47 1199.035 26.17 ; 
                RECT 1219.635 26.17 1219.795 31.17 ; 
                RECT 1219.635 25.47 1219.795 26.17 ; 
                RECT 1240.395 26.17 1240.555 31.17 ; 
                RECT 1240.395 25.47 1240.555 26.17 ; 
                RECT 1261.155 26.17 1261.315 31.17 ; 
                RECT 1261.155 25.47 1261.315 26.17 ; 
                RECT 1053.555 25.47 1261.315 25.73 ; 
                RECT 1261.495 25.47 1261.705 32.11 ; 
                RECT 1053.555 25.47 1261.705 25.73 ; 
                RECT 1063.935 31.85 1261.705 32.11 ; 
            LAYER Metal2 ;
                RECT 432.74 15.74 1686.455 16.04 ; 
                RECT 433.45 38.06 1686.455 38.36 ; 
            LAYER Metal3 ;
                RECT 1686.21 15.745 1686.41 38.355 ; 
        END 
    END OUTN 
    PIN PH1 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.165 14.02 2.485 14.34 ; 
                RECT 2.22 14.02 2.43 16.585 ; 
                RECT 421.755 14.02 422.075 14.34 ; 
                RECT 421.81 14.02 422.02 16.585 ; 
                RECT 212.325 31.34 212.645 31.66 ; 
                RECT 212.38 31.34 212.59 38.905 ; 
                RECT 632.605 31.34 632.925 31.66 ; 
                RECT 632.66 31.34 632.87 38.905 ; 
            LAYER Metal2 ;
                RECT 2.18 16.29 1686.955 16.59 ; 
                RECT 212.34 38.61 1686.955 38.91 ; 
            LAYER Metal3 ;
                RECT 1686.71 16.295 1686.91 38.905 ; 
        END 
    END PH1 
    PIN PH1B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 211.935 9.02 212.255 9.34 ; 
                RECT 211.99 9.02 212.2 17.135 ; 
                RECT 631.525 9.02 631.845 9.34 ; 
                RECT 631.58 9.02 631.79 17.135 ; 
                RECT 2.185 36.34 2.505 36.66 ; 
                RECT 2.24 36.34 2.45 39.455 ; 
                RECT 422.465 36.34 422.785 36.66 ; 
                RECT 422.52 36.34 422.73 39.455 ; 
            LAYER Metal2 ;
                RECT 211.95 16.84 1687.455 17.14 ; 
                RECT 2.2 39.16 1687.455 39.46 ; 
            LAYER Metal3 ;
                RECT 1687.21 16.845 1687.41 39.455 ; 
        END 
    END PH1B 
    PIN PH2 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 841.345 14.02 841.665 14.34 ; 
                RECT 841.4 14.02 841.61 17.685 ; 
                RECT 1260.935 14.02 1261.255 14.34 ; 
                RECT 1260.99 14.02 1261.2 17.685 ; 
                RECT 1052.885 31.34 1053.205 31.66 ; 
                RECT 1052.94 31.34 1053.15 40.005 ; 
                RECT 1473.165 31.34 1473.485 31.66 ; 
                RECT 1473.22 31.34 1473.43 40.005 ; 
            LAYER Metal2 ;
                RECT 841.36 17.39 1687.955 17.69 ; 
                RECT 1052.9 39.71 1687.955 40.01 ; 
            LAYER Metal3 ;
                RECT 1687.71 17.395 1687.91 40.005 ; 
        END 
    END PH2 
    PIN PH2B 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 1051.115 9.02 1051.435 9.34 ; 
                RECT 1051.17 9.02 1051.38 18.235 ; 
                RECT 1470.705 9.02 1471.025 9.34 ; 
                RECT 1470.76 9.02 1470.97 18.235 ; 
                RECT 842.745 36.34 843.065 36.66 ; 
                RECT 842.8 36.34 843.01 40.555 ; 
                RECT 1263.025 36.34 1263.345 36.66 ; 
                RECT 1263.08 36.34 1263.29 40.555 ; 
            LAYER Metal2 ;
                RECT 1051.13 17.94 1688.455 18.24 ; 
                RECT 842.76 40.26 1688.455 40.56 ; 
            LAYER Metal3 ;
                RECT 1688.21 17.945 1688.41 40.555 ; 
        END 
    END PH2B 
    PIN VDD 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 22.35 1684.21 24.005 ; 
                RECT 0.24 40.775 1684.21 42.43 ; 
                RECT 0.24 24.005 1.895 40.775 ; 
                RECT 1682.555 24.005 1684.21 40.775 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.29 0.03 1681.4 1.685 ; 
                RECT 0.29 18.455 1681.4 20.11 ; 
                RECT 0.29 1.685 1.945 18.455 ; 
                RECT 1679.745 1.685 1681.4 18.455 ; 
        END 
    END VSS 
END chop_hvn_w200u_l10u_ng20_hvp_w200u_l10u_ng20_r1p655u 
END LIBRARY 

