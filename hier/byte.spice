* the seven other lanes of a byte on the shared nets, powered from a supply of their own

* Wire estimates: a byte of eight lanes at about 50 um pitch, so each shared net runs about 400 um
* further at about 0.09 fF/um.

* The shared strobe feeds seven more deskew lines. Each takes its first unit and the unit that
* clocks its code latches on both rails, and the first unit drives the second as in the line.
.subckt byte_strobe_loads shared shared_c vdd_byte vss
Xclock1 shared shared_c latch1_b latch1 vdd_byte vdd_byte vss delay_unit
Xunit1 shared_c shared tap_c1 tap_t1 vdd_byte vdd_byte vss delay_unit
Xnext1 tap_t1 tap_c1 next_t1 next_c1 vdd_byte vdd_byte vss delay_unit
Xclock2 shared shared_c latch2_b latch2 vdd_byte vdd_byte vss delay_unit
Xunit2 shared_c shared tap_c2 tap_t2 vdd_byte vdd_byte vss delay_unit
Xnext2 tap_t2 tap_c2 next_t2 next_c2 vdd_byte vdd_byte vss delay_unit
Xclock3 shared shared_c latch3_b latch3 vdd_byte vdd_byte vss delay_unit
Xunit3 shared_c shared tap_c3 tap_t3 vdd_byte vdd_byte vss delay_unit
Xnext3 tap_t3 tap_c3 next_t3 next_c3 vdd_byte vdd_byte vss delay_unit
Xclock4 shared shared_c latch4_b latch4 vdd_byte vdd_byte vss delay_unit
Xunit4 shared_c shared tap_c4 tap_t4 vdd_byte vdd_byte vss delay_unit
Xnext4 tap_t4 tap_c4 next_t4 next_c4 vdd_byte vdd_byte vss delay_unit
Xclock5 shared shared_c latch5_b latch5 vdd_byte vdd_byte vss delay_unit
Xunit5 shared_c shared tap_c5 tap_t5 vdd_byte vdd_byte vss delay_unit
Xnext5 tap_t5 tap_c5 next_t5 next_c5 vdd_byte vdd_byte vss delay_unit
Xclock6 shared shared_c latch6_b latch6 vdd_byte vdd_byte vss delay_unit
Xunit6 shared_c shared tap_c6 tap_t6 vdd_byte vdd_byte vss delay_unit
Xnext6 tap_t6 tap_c6 next_t6 next_c6 vdd_byte vdd_byte vss delay_unit
Xclock7 shared shared_c latch7_b latch7 vdd_byte vdd_byte vss delay_unit
Xunit7 shared_c shared tap_c7 tap_t7 vdd_byte vdd_byte vss delay_unit
Xnext7 tap_t7 tap_c7 next_t7 next_c7 vdd_byte vdd_byte vss delay_unit
Cw_shared shared vss 25f ; with the lane's own 10 fF, 35 fF across the byte
Cw_shared_c shared_c vss 25f
.ends

* ck4 clocks four stage-two flops of each lane and ck4b eight. Each load flop toggles (d from its
* own qb), as a data flop does under alternating bits.
.subckt byte_clock_loads ck4 ck4b vdd_byte vss
Xa1_0 a1_0n ck4 a1_0 a1_0n vdd_byte vss flop
Xa1_1 a1_1n ck4 a1_1 a1_1n vdd_byte vss flop
Xa1_2 a1_2n ck4 a1_2 a1_2n vdd_byte vss flop
Xa1_3 a1_3n ck4 a1_3 a1_3n vdd_byte vss flop
Xa2_0 a2_0n ck4 a2_0 a2_0n vdd_byte vss flop
Xa2_1 a2_1n ck4 a2_1 a2_1n vdd_byte vss flop
Xa2_2 a2_2n ck4 a2_2 a2_2n vdd_byte vss flop
Xa2_3 a2_3n ck4 a2_3 a2_3n vdd_byte vss flop
Xa3_0 a3_0n ck4 a3_0 a3_0n vdd_byte vss flop
Xa3_1 a3_1n ck4 a3_1 a3_1n vdd_byte vss flop
Xa3_2 a3_2n ck4 a3_2 a3_2n vdd_byte vss flop
Xa3_3 a3_3n ck4 a3_3 a3_3n vdd_byte vss flop
Xa4_0 a4_0n ck4 a4_0 a4_0n vdd_byte vss flop
Xa4_1 a4_1n ck4 a4_1 a4_1n vdd_byte vss flop
Xa4_2 a4_2n ck4 a4_2 a4_2n vdd_byte vss flop
Xa4_3 a4_3n ck4 a4_3 a4_3n vdd_byte vss flop
Xa5_0 a5_0n ck4 a5_0 a5_0n vdd_byte vss flop
Xa5_1 a5_1n ck4 a5_1 a5_1n vdd_byte vss flop
Xa5_2 a5_2n ck4 a5_2 a5_2n vdd_byte vss flop
Xa5_3 a5_3n ck4 a5_3 a5_3n vdd_byte vss flop
Xa6_0 a6_0n ck4 a6_0 a6_0n vdd_byte vss flop
Xa6_1 a6_1n ck4 a6_1 a6_1n vdd_byte vss flop
Xa6_2 a6_2n ck4 a6_2 a6_2n vdd_byte vss flop
Xa6_3 a6_3n ck4 a6_3 a6_3n vdd_byte vss flop
Xa7_0 a7_0n ck4 a7_0 a7_0n vdd_byte vss flop
Xa7_1 a7_1n ck4 a7_1 a7_1n vdd_byte vss flop
Xa7_2 a7_2n ck4 a7_2 a7_2n vdd_byte vss flop
Xa7_3 a7_3n ck4 a7_3 a7_3n vdd_byte vss flop
Xb1_0 b1_0n ck4b b1_0 b1_0n vdd_byte vss flop
Xb1_1 b1_1n ck4b b1_1 b1_1n vdd_byte vss flop
Xb1_2 b1_2n ck4b b1_2 b1_2n vdd_byte vss flop
Xb1_3 b1_3n ck4b b1_3 b1_3n vdd_byte vss flop
Xb1_4 b1_4n ck4b b1_4 b1_4n vdd_byte vss flop
Xb1_5 b1_5n ck4b b1_5 b1_5n vdd_byte vss flop
Xb1_6 b1_6n ck4b b1_6 b1_6n vdd_byte vss flop
Xb1_7 b1_7n ck4b b1_7 b1_7n vdd_byte vss flop
Xb2_0 b2_0n ck4b b2_0 b2_0n vdd_byte vss flop
Xb2_1 b2_1n ck4b b2_1 b2_1n vdd_byte vss flop
Xb2_2 b2_2n ck4b b2_2 b2_2n vdd_byte vss flop
Xb2_3 b2_3n ck4b b2_3 b2_3n vdd_byte vss flop
Xb2_4 b2_4n ck4b b2_4 b2_4n vdd_byte vss flop
Xb2_5 b2_5n ck4b b2_5 b2_5n vdd_byte vss flop
Xb2_6 b2_6n ck4b b2_6 b2_6n vdd_byte vss flop
Xb2_7 b2_7n ck4b b2_7 b2_7n vdd_byte vss flop
Xb3_0 b3_0n ck4b b3_0 b3_0n vdd_byte vss flop
Xb3_1 b3_1n ck4b b3_1 b3_1n vdd_byte vss flop
Xb3_2 b3_2n ck4b b3_2 b3_2n vdd_byte vss flop
Xb3_3 b3_3n ck4b b3_3 b3_3n vdd_byte vss flop
Xb3_4 b3_4n ck4b b3_4 b3_4n vdd_byte vss flop
Xb3_5 b3_5n ck4b b3_5 b3_5n vdd_byte vss flop
Xb3_6 b3_6n ck4b b3_6 b3_6n vdd_byte vss flop
Xb3_7 b3_7n ck4b b3_7 b3_7n vdd_byte vss flop
Xb4_0 b4_0n ck4b b4_0 b4_0n vdd_byte vss flop
Xb4_1 b4_1n ck4b b4_1 b4_1n vdd_byte vss flop
Xb4_2 b4_2n ck4b b4_2 b4_2n vdd_byte vss flop
Xb4_3 b4_3n ck4b b4_3 b4_3n vdd_byte vss flop
Xb4_4 b4_4n ck4b b4_4 b4_4n vdd_byte vss flop
Xb4_5 b4_5n ck4b b4_5 b4_5n vdd_byte vss flop
Xb4_6 b4_6n ck4b b4_6 b4_6n vdd_byte vss flop
Xb4_7 b4_7n ck4b b4_7 b4_7n vdd_byte vss flop
Xb5_0 b5_0n ck4b b5_0 b5_0n vdd_byte vss flop
Xb5_1 b5_1n ck4b b5_1 b5_1n vdd_byte vss flop
Xb5_2 b5_2n ck4b b5_2 b5_2n vdd_byte vss flop
Xb5_3 b5_3n ck4b b5_3 b5_3n vdd_byte vss flop
Xb5_4 b5_4n ck4b b5_4 b5_4n vdd_byte vss flop
Xb5_5 b5_5n ck4b b5_5 b5_5n vdd_byte vss flop
Xb5_6 b5_6n ck4b b5_6 b5_6n vdd_byte vss flop
Xb5_7 b5_7n ck4b b5_7 b5_7n vdd_byte vss flop
Xb6_0 b6_0n ck4b b6_0 b6_0n vdd_byte vss flop
Xb6_1 b6_1n ck4b b6_1 b6_1n vdd_byte vss flop
Xb6_2 b6_2n ck4b b6_2 b6_2n vdd_byte vss flop
Xb6_3 b6_3n ck4b b6_3 b6_3n vdd_byte vss flop
Xb6_4 b6_4n ck4b b6_4 b6_4n vdd_byte vss flop
Xb6_5 b6_5n ck4b b6_5 b6_5n vdd_byte vss flop
Xb6_6 b6_6n ck4b b6_6 b6_6n vdd_byte vss flop
Xb6_7 b6_7n ck4b b6_7 b6_7n vdd_byte vss flop
Xb7_0 b7_0n ck4b b7_0 b7_0n vdd_byte vss flop
Xb7_1 b7_1n ck4b b7_1 b7_1n vdd_byte vss flop
Xb7_2 b7_2n ck4b b7_2 b7_2n vdd_byte vss flop
Xb7_3 b7_3n ck4b b7_3 b7_3n vdd_byte vss flop
Xb7_4 b7_4n ck4b b7_4 b7_4n vdd_byte vss flop
Xb7_5 b7_5n ck4b b7_5 b7_5n vdd_byte vss flop
Xb7_6 b7_6n ck4b b7_6 b7_6n vdd_byte vss flop
Xb7_7 b7_7n ck4b b7_7 b7_7n vdd_byte vss flop
Cw_ck4 ck4 vss 35f
Cw_ck4b ck4b vss 35f
.ends
