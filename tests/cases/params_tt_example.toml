# Block parameters for the model tests (tt-like): 40 ps coarse unit, 2.5x preamp with one pole at 2 GHz
corner = "tt"
vdd = 1.8
termination_ohm = 60.2
pad_capacitance_ff = 201.0

[preamp]
long_file = "preamp_long.txt"
short_file = "preamp_short.txt"

[slicer]
even_offset_mv = 0.0
odd_offset_mv = 0.0
trim_step_mv = 7.5

[dqs_receiver]
offset_mv = 0.0
trim_step_mv = 1.5

[strobe]
even_coarse_ps = [
    250.00, 290.00, 330.00, 370.00, 410.00, 450.00, 490.00, 530.00,
    570.00, 610.00, 650.00, 690.00, 730.00, 770.00, 810.00, 850.00,
    890.00, 930.00, 970.00, 1010.00, 1050.00, 1090.00, 1130.00, 1170.00,
    1210.00, 1250.00, 1290.00, 1330.00, 1370.00, 1410.00, 1450.00, 1490.00,
]
odd_coarse_ps = [
    253.00, 293.00, 333.00, 373.00, 413.00, 453.00, 493.00, 533.00,
    573.00, 613.00, 653.00, 693.00, 733.00, 773.00, 813.00, 853.00,
    893.00, 933.00, 973.00, 1013.00, 1053.00, 1093.00, 1133.00, 1173.00,
    1213.00, 1253.00, 1293.00, 1333.00, 1373.00, 1413.00, 1453.00, 1493.00,
]
fine_ps = [
    0.00, 4.75, 9.50, 14.25, 19.00, 23.75, 28.50, 33.25,
]

[deskew]
coarse_ps = [
    -160.00, -120.00, -80.00, -40.00, 0.00, 40.00, 80.00, 120.00,
]
fine_ps = [
    0.00, 4.75, 9.50, 14.25, 19.00, 23.75, 28.50, 33.25,
]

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
