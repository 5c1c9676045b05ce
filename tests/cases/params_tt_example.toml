# Model test parameters (tt-like). Each per-code delay table was built from the former coarse and fine tables as coarse[k] + fine[f] for code 8k + f.
# 40 ps coarse unit, 4.75 ps fine step (also the duty step), even and odd deskew alike, 2.5x preamp with one pole at 2 GHz
# (steps from tests/cases/preamp_steps.py, whose 50 % delay for the 20 ps pad step is 55.4 ps)
corner = "tt"
vdd = 1.8
termination_ohm = 60.2
pad_capacitance_ff = 201.0

[preamp]
long_file = "preamp_long_steps.txt"
short_file = "preamp_short_steps.txt"
delay_ps = 55.4

[slicer]
even_offset_mv = 0.0
odd_offset_mv = 0.0
trim_step_mv = 7.5

[dqs_receiver]
offset_mv = 0.0
trim_step_mv = 1.5

[strobe]
even_ps = [
    250.00, 254.75, 259.50, 264.25, 269.00, 273.75, 278.50, 283.25,
    290.00, 294.75, 299.50, 304.25, 309.00, 313.75, 318.50, 323.25,
    330.00, 334.75, 339.50, 344.25, 349.00, 353.75, 358.50, 363.25,
    370.00, 374.75, 379.50, 384.25, 389.00, 393.75, 398.50, 403.25,
    410.00, 414.75, 419.50, 424.25, 429.00, 433.75, 438.50, 443.25,
    450.00, 454.75, 459.50, 464.25, 469.00, 473.75, 478.50, 483.25,
    490.00, 494.75, 499.50, 504.25, 509.00, 513.75, 518.50, 523.25,
    530.00, 534.75, 539.50, 544.25, 549.00, 553.75, 558.50, 563.25,
    570.00, 574.75, 579.50, 584.25, 589.00, 593.75, 598.50, 603.25,
    610.00, 614.75, 619.50, 624.25, 629.00, 633.75, 638.50, 643.25,
    650.00, 654.75, 659.50, 664.25, 669.00, 673.75, 678.50, 683.25,
    690.00, 694.75, 699.50, 704.25, 709.00, 713.75, 718.50, 723.25,
    730.00, 734.75, 739.50, 744.25, 749.00, 753.75, 758.50, 763.25,
    770.00, 774.75, 779.50, 784.25, 789.00, 793.75, 798.50, 803.25,
    810.00, 814.75, 819.50, 824.25, 829.00, 833.75, 838.50, 843.25,
    850.00, 854.75, 859.50, 864.25, 869.00, 873.75, 878.50, 883.25,
    890.00, 894.75, 899.50, 904.25, 909.00, 913.75, 918.50, 923.25,
    930.00, 934.75, 939.50, 944.25, 949.00, 953.75, 958.50, 963.25,
    970.00, 974.75, 979.50, 984.25, 989.00, 993.75, 998.50, 1003.25,
    1010.00, 1014.75, 1019.50, 1024.25, 1029.00, 1033.75, 1038.50, 1043.25,
    1050.00, 1054.75, 1059.50, 1064.25, 1069.00, 1073.75, 1078.50, 1083.25,
    1090.00, 1094.75, 1099.50, 1104.25, 1109.00, 1113.75, 1118.50, 1123.25,
    1130.00, 1134.75, 1139.50, 1144.25, 1149.00, 1153.75, 1158.50, 1163.25,
    1170.00, 1174.75, 1179.50, 1184.25, 1189.00, 1193.75, 1198.50, 1203.25,
    1210.00, 1214.75, 1219.50, 1224.25, 1229.00, 1233.75, 1238.50, 1243.25,
    1250.00, 1254.75, 1259.50, 1264.25, 1269.00, 1273.75, 1278.50, 1283.25,
    1290.00, 1294.75, 1299.50, 1304.25, 1309.00, 1313.75, 1318.50, 1323.25,
    1330.00, 1334.75, 1339.50, 1344.25, 1349.00, 1353.75, 1358.50, 1363.25,
    1370.00, 1374.75, 1379.50, 1384.25, 1389.00, 1393.75, 1398.50, 1403.25,
    1410.00, 1414.75, 1419.50, 1424.25, 1429.00, 1433.75, 1438.50, 1443.25,
    1450.00, 1454.75, 1459.50, 1464.25, 1469.00, 1473.75, 1478.50, 1483.25,
    1490.00, 1494.75, 1499.50, 1504.25, 1509.00, 1513.75, 1518.50, 1523.25,
]
odd_ps = [
    253.00, 257.75, 262.50, 267.25, 272.00, 276.75, 281.50, 286.25,
    293.00, 297.75, 302.50, 307.25, 312.00, 316.75, 321.50, 326.25,
    333.00, 337.75, 342.50, 347.25, 352.00, 356.75, 361.50, 366.25,
    373.00, 377.75, 382.50, 387.25, 392.00, 396.75, 401.50, 406.25,
    413.00, 417.75, 422.50, 427.25, 432.00, 436.75, 441.50, 446.25,
    453.00, 457.75, 462.50, 467.25, 472.00, 476.75, 481.50, 486.25,
    493.00, 497.75, 502.50, 507.25, 512.00, 516.75, 521.50, 526.25,
    533.00, 537.75, 542.50, 547.25, 552.00, 556.75, 561.50, 566.25,
    573.00, 577.75, 582.50, 587.25, 592.00, 596.75, 601.50, 606.25,
    613.00, 617.75, 622.50, 627.25, 632.00, 636.75, 641.50, 646.25,
    653.00, 657.75, 662.50, 667.25, 672.00, 676.75, 681.50, 686.25,
    693.00, 697.75, 702.50, 707.25, 712.00, 716.75, 721.50, 726.25,
    733.00, 737.75, 742.50, 747.25, 752.00, 756.75, 761.50, 766.25,
    773.00, 777.75, 782.50, 787.25, 792.00, 796.75, 801.50, 806.25,
    813.00, 817.75, 822.50, 827.25, 832.00, 836.75, 841.50, 846.25,
    853.00, 857.75, 862.50, 867.25, 872.00, 876.75, 881.50, 886.25,
    893.00, 897.75, 902.50, 907.25, 912.00, 916.75, 921.50, 926.25,
    933.00, 937.75, 942.50, 947.25, 952.00, 956.75, 961.50, 966.25,
    973.00, 977.75, 982.50, 987.25, 992.00, 996.75, 1001.50, 1006.25,
    1013.00, 1017.75, 1022.50, 1027.25, 1032.00, 1036.75, 1041.50, 1046.25,
    1053.00, 1057.75, 1062.50, 1067.25, 1072.00, 1076.75, 1081.50, 1086.25,
    1093.00, 1097.75, 1102.50, 1107.25, 1112.00, 1116.75, 1121.50, 1126.25,
    1133.00, 1137.75, 1142.50, 1147.25, 1152.00, 1156.75, 1161.50, 1166.25,
    1173.00, 1177.75, 1182.50, 1187.25, 1192.00, 1196.75, 1201.50, 1206.25,
    1213.00, 1217.75, 1222.50, 1227.25, 1232.00, 1236.75, 1241.50, 1246.25,
    1253.00, 1257.75, 1262.50, 1267.25, 1272.00, 1276.75, 1281.50, 1286.25,
    1293.00, 1297.75, 1302.50, 1307.25, 1312.00, 1316.75, 1321.50, 1326.25,
    1333.00, 1337.75, 1342.50, 1347.25, 1352.00, 1356.75, 1361.50, 1366.25,
    1373.00, 1377.75, 1382.50, 1387.25, 1392.00, 1396.75, 1401.50, 1406.25,
    1413.00, 1417.75, 1422.50, 1427.25, 1432.00, 1436.75, 1441.50, 1446.25,
    1453.00, 1457.75, 1462.50, 1467.25, 1472.00, 1476.75, 1481.50, 1486.25,
    1493.00, 1497.75, 1502.50, 1507.25, 1512.00, 1516.75, 1521.50, 1526.25,
]

[deskew]
even_ps = [
    -160.00, -155.25, -150.50, -145.75, -141.00, -136.25, -131.50, -126.75,
    -120.00, -115.25, -110.50, -105.75, -101.00, -96.25, -91.50, -86.75,
    -80.00, -75.25, -70.50, -65.75, -61.00, -56.25, -51.50, -46.75,
    -40.00, -35.25, -30.50, -25.75, -21.00, -16.25, -11.50, -6.75,
    0.00, 4.75, 9.50, 14.25, 19.00, 23.75, 28.50, 33.25,
    40.00, 44.75, 49.50, 54.25, 59.00, 63.75, 68.50, 73.25,
    80.00, 84.75, 89.50, 94.25, 99.00, 103.75, 108.50, 113.25,
    120.00, 124.75, 129.50, 134.25, 139.00, 143.75, 148.50, 153.25,
]
odd_ps = [
    -160.00, -155.25, -150.50, -145.75, -141.00, -136.25, -131.50, -126.75,
    -120.00, -115.25, -110.50, -105.75, -101.00, -96.25, -91.50, -86.75,
    -80.00, -75.25, -70.50, -65.75, -61.00, -56.25, -51.50, -46.75,
    -40.00, -35.25, -30.50, -25.75, -21.00, -16.25, -11.50, -6.75,
    0.00, 4.75, 9.50, 14.25, 19.00, 23.75, 28.50, 33.25,
    40.00, 44.75, 49.50, 54.25, 59.00, 63.75, 68.50, 73.25,
    80.00, 84.75, 89.50, 94.25, 99.00, 103.75, 108.50, 113.25,
    120.00, 124.75, 129.50, 134.25, 139.00, 143.75, 148.50, 153.25,
]

[duty]
step_ps = 4.75

[dq]
delay_ps = 95.0

[vref]
taps_v = [
    0.05000, 0.05315, 0.05630, 0.05945, 0.06260, 0.06575, 0.06890, 0.07205,
    0.07520, 0.07835, 0.08150, 0.08465, 0.08780, 0.09094, 0.09409, 0.09724,
    0.10039, 0.10354, 0.10669, 0.10984, 0.11299, 0.11614, 0.11929, 0.12244,
    0.12559, 0.12874, 0.13189, 0.13504, 0.13819, 0.14134, 0.14449, 0.14764,
    0.15079, 0.15394, 0.15709, 0.16024, 0.16339, 0.16654, 0.16969, 0.17283,
    0.17598, 0.17913, 0.18228, 0.18543, 0.18858, 0.19173, 0.19488, 0.19803,
    0.20118, 0.20433, 0.20748, 0.21063, 0.21378, 0.21693, 0.22008, 0.22323,
    0.22638, 0.22953, 0.23268, 0.23583, 0.23898, 0.24213, 0.24528, 0.24843,
    0.25157, 0.25472, 0.25787, 0.26102, 0.26417, 0.26732, 0.27047, 0.27362,
    0.27677, 0.27992, 0.28307, 0.28622, 0.28937, 0.29252, 0.29567, 0.29882,
    0.30197, 0.30512, 0.30827, 0.31142, 0.31457, 0.31772, 0.32087, 0.32402,
    0.32717, 0.33031, 0.33346, 0.33661, 0.33976, 0.34291, 0.34606, 0.34921,
    0.35236, 0.35551, 0.35866, 0.36181, 0.36496, 0.36811, 0.37126, 0.37441,
    0.37756, 0.38071, 0.38386, 0.38701, 0.39016, 0.39331, 0.39646, 0.39961,
    0.40276, 0.40591, 0.40906, 0.41220, 0.41535, 0.41850, 0.42165, 0.42480,
    0.42795, 0.43110, 0.43425, 0.43740, 0.44055, 0.44370, 0.44685, 0.45000,
]

[jitter]
rj_dq_ps = 2.0
rj_dqs_ps = 2.0
