* strobe delay line, 33 taps on two rails, four tap trees and an interpolator
.subckt strobe_delay in_t in_c e0 e1 e2 e3 e4 o0 o1 o2 o3
+ f1 f2 f3 f4 f5 f6 f7 f8 out_t out_c vdd vss

* The code latches hang on a unit of their own, which gives in_t and in_c equal loads.
* Their clock follows in_t one unit later, so they load while the line is idle.
Xclock in_t in_c latch_clk_b latch_clk vdd vdd vss delay_unit

* code latches
Xlatch_e0 e0 latch_clk even_sel0 vdd vss code_latch
Xlatch_e1 e1 latch_clk even_sel1 vdd vss code_latch
Xlatch_e2 e2 latch_clk even_sel2 vdd vss code_latch
Xlatch_e3 e3 latch_clk even_sel3 vdd vss code_latch
Xlatch_e4 e4 latch_clk even_sel4 vdd vss code_latch
Xlatch_o0 o0 latch_clk odd_sel0 vdd vss code_latch
Xlatch_o1 o1 latch_clk odd_sel1 vdd vss code_latch
Xlatch_o2 o2 latch_clk odd_sel2 vdd vss code_latch
Xlatch_o3 o3 latch_clk odd_sel3 vdd vss code_latch
Xlatch_f1 f1 latch_clk weight1 vdd vss code_latch
Xlatch_f2 f2 latch_clk weight2 vdd vss code_latch
Xlatch_f3 f3 latch_clk weight3 vdd vss code_latch
Xlatch_f4 f4 latch_clk weight4 vdd vss code_latch
Xlatch_f5 f5 latch_clk weight5 vdd vss code_latch
Xlatch_f6 f6 latch_clk weight6 vdd vss code_latch
Xlatch_f7 f7 latch_clk weight7 vdd vss code_latch
Xlatch_f8 f8 latch_clk weight8 vdd vss code_latch

* Select decoders. Every tree leaf has a one-hot enable, high while its tree's latched select
* equals the leaf's Gray address, so an unselected leaf rests high whatever its taps do and only
* the selected path toggles. The decoders move only while the strobe is idle.
* even tree's select decoder
Xeven_selb0 even_sel0 even_selb0 vdd vss logic_inv
Xeven_selb1 even_sel1 even_selb1 vdd vss logic_inv
Xeven_selb2 even_sel2 even_selb2 vdd vss logic_inv
Xeven_selb3 even_sel3 even_selb3 vdd vss logic_inv
Xeven_selb4 even_sel4 even_selb4 vdd vss logic_inv
Xeven_lo0 even_selb1 even_selb0 even_lo_b0 vdd vss logic_nand2
Xeven_lo1 even_selb1 even_sel0 even_lo_b1 vdd vss logic_nand2
Xeven_lo2 even_sel1 even_selb0 even_lo_b2 vdd vss logic_nand2
Xeven_lo3 even_sel1 even_sel0 even_lo_b3 vdd vss logic_nand2
Xeven_hi0 even_selb3 even_selb2 even_hi_b0 vdd vss logic_nand2
Xeven_hi1 even_selb3 even_sel2 even_hi_b1 vdd vss logic_nand2
Xeven_hi2 even_sel3 even_selb2 even_hi_b2 vdd vss logic_nand2
Xeven_hi3 even_sel3 even_sel2 even_hi_b3 vdd vss logic_nand2
Xeven_en0 even_lo_b0 even_hi_b0 even_sel4 even_en0 vdd vss logic_nor3
Xeven_en1 even_lo_b1 even_hi_b0 even_sel4 even_en1 vdd vss logic_nor3
Xeven_en2 even_lo_b3 even_hi_b0 even_sel4 even_en2 vdd vss logic_nor3
Xeven_en3 even_lo_b2 even_hi_b0 even_sel4 even_en3 vdd vss logic_nor3
Xeven_en4 even_lo_b2 even_hi_b1 even_sel4 even_en4 vdd vss logic_nor3
Xeven_en5 even_lo_b3 even_hi_b1 even_sel4 even_en5 vdd vss logic_nor3
Xeven_en6 even_lo_b1 even_hi_b1 even_sel4 even_en6 vdd vss logic_nor3
Xeven_en7 even_lo_b0 even_hi_b1 even_sel4 even_en7 vdd vss logic_nor3
Xeven_en8 even_lo_b0 even_hi_b3 even_sel4 even_en8 vdd vss logic_nor3
Xeven_en9 even_lo_b1 even_hi_b3 even_sel4 even_en9 vdd vss logic_nor3
Xeven_en10 even_lo_b3 even_hi_b3 even_sel4 even_en10 vdd vss logic_nor3
Xeven_en11 even_lo_b2 even_hi_b3 even_sel4 even_en11 vdd vss logic_nor3
Xeven_en12 even_lo_b2 even_hi_b2 even_sel4 even_en12 vdd vss logic_nor3
Xeven_en13 even_lo_b3 even_hi_b2 even_sel4 even_en13 vdd vss logic_nor3
Xeven_en14 even_lo_b1 even_hi_b2 even_sel4 even_en14 vdd vss logic_nor3
Xeven_en15 even_lo_b0 even_hi_b2 even_sel4 even_en15 vdd vss logic_nor3
Xeven_en16 even_lo_b0 even_hi_b2 even_selb4 even_en16 vdd vss logic_nor3

* odd tree's select decoder
Xodd_selb0 odd_sel0 odd_selb0 vdd vss logic_inv
Xodd_selb1 odd_sel1 odd_selb1 vdd vss logic_inv
Xodd_selb2 odd_sel2 odd_selb2 vdd vss logic_inv
Xodd_selb3 odd_sel3 odd_selb3 vdd vss logic_inv
Xodd_lo0 odd_selb1 odd_selb0 odd_lo_b0 vdd vss logic_nand2
Xodd_lo1 odd_selb1 odd_sel0 odd_lo_b1 vdd vss logic_nand2
Xodd_lo2 odd_sel1 odd_selb0 odd_lo_b2 vdd vss logic_nand2
Xodd_lo3 odd_sel1 odd_sel0 odd_lo_b3 vdd vss logic_nand2
Xodd_hi0 odd_selb3 odd_selb2 odd_hi_b0 vdd vss logic_nand2
Xodd_hi1 odd_selb3 odd_sel2 odd_hi_b1 vdd vss logic_nand2
Xodd_hi2 odd_sel3 odd_selb2 odd_hi_b2 vdd vss logic_nand2
Xodd_hi3 odd_sel3 odd_sel2 odd_hi_b3 vdd vss logic_nand2
Xodd_en0 odd_lo_b0 odd_hi_b0 odd_en0 vdd vss logic_nor2
Xodd_en1 odd_lo_b1 odd_hi_b0 odd_en1 vdd vss logic_nor2
Xodd_en2 odd_lo_b3 odd_hi_b0 odd_en2 vdd vss logic_nor2
Xodd_en3 odd_lo_b2 odd_hi_b0 odd_en3 vdd vss logic_nor2
Xodd_en4 odd_lo_b2 odd_hi_b1 odd_en4 vdd vss logic_nor2
Xodd_en5 odd_lo_b3 odd_hi_b1 odd_en5 vdd vss logic_nor2
Xodd_en6 odd_lo_b1 odd_hi_b1 odd_en6 vdd vss logic_nor2
Xodd_en7 odd_lo_b0 odd_hi_b1 odd_en7 vdd vss logic_nor2
Xodd_en8 odd_lo_b0 odd_hi_b3 odd_en8 vdd vss logic_nor2
Xodd_en9 odd_lo_b1 odd_hi_b3 odd_en9 vdd vss logic_nor2
Xodd_en10 odd_lo_b3 odd_hi_b3 odd_en10 vdd vss logic_nor2
Xodd_en11 odd_lo_b2 odd_hi_b3 odd_en11 vdd vss logic_nor2
Xodd_en12 odd_lo_b2 odd_hi_b2 odd_en12 vdd vss logic_nor2
Xodd_en13 odd_lo_b3 odd_hi_b2 odd_en13 vdd vss logic_nor2
Xodd_en14 odd_lo_b1 odd_hi_b2 odd_en14 vdd vss logic_nor2
Xodd_en15 odd_lo_b0 odd_hi_b2 odd_en15 vdd vss logic_nor2

* The unit group enables come from the odd select: its leaf is k>>1, and group g (units 4g to
* 4g+3) runs from odd leaf 2g-1 up, i.e. k >= 4g-2. Each is one gate on the upper select bits
* and one leaf enable, then a driver, so it settles a few gates after the latches. upper_0 and
* upper_3 are high while the odd leaf lies in its first or last quarter.
Xcoarse_ge2 odd_en0 coarse_ge2 vdd vss enable_driver
Xgroup_lt6 odd_hi_b0 odd_en3 group_lt6 vdd vss logic_nor2
Xcoarse_ge6 group_lt6 coarse_ge6 vdd vss enable_driver
Xupper_0 odd_sel3 odd_sel2 upper_0 vdd vss logic_nor2
Xgroup_ge10 upper_0 odd_en4 group_ge10 vdd vss logic_nor2
Xgroup_lt10 group_ge10 group_lt10 vdd vss logic_inv
Xcoarse_ge10 group_lt10 coarse_ge10 vdd vss enable_driver
Xgroup_lt14 odd_sel3 odd_en7 group_lt14 vdd vss logic_nor2
Xcoarse_ge14 group_lt14 coarse_ge14 vdd vss enable_driver
Xgroup_ge18 odd_selb3 odd_en8 group_ge18 vdd vss logic_nor2
Xgroup_lt18 group_ge18 group_lt18 vdd vss logic_inv
Xcoarse_ge18 group_lt18 coarse_ge18 vdd vss enable_driver
Xupper_3 odd_selb3 odd_sel2 upper_3 vdd vss logic_nor2
Xgroup_lt22 upper_3 odd_en11 group_lt22 vdd vss logic_nor2
Xcoarse_ge22 group_lt22 coarse_ge22 vdd vss enable_driver
Xgroup_ge26 odd_hi_b2 odd_en12 group_ge26 vdd vss logic_nor2
Xgroup_lt26 group_ge26 group_lt26 vdd vss logic_inv
Xcoarse_ge26 group_lt26 coarse_ge26 vdd vss enable_driver
Xgroup_lt30 odd_en15 group_lt30 vdd vss logic_inv
Xcoarse_ge30 group_lt30 coarse_ge30 vdd vss enable_driver

* decoder wires, a leaf enable across both trees of its kind, a group enable along four units
Cw_even_selb0 even_selb0 vss 1f
Cw_even_selb1 even_selb1 vss 1f
Cw_even_selb2 even_selb2 vss 1f
Cw_even_selb3 even_selb3 vss 1f
Cw_even_selb4 even_selb4 vss 1f
Cw_even_lo_b0 even_lo_b0 vss 1f
Cw_even_lo_b1 even_lo_b1 vss 1f
Cw_even_lo_b2 even_lo_b2 vss 1f
Cw_even_lo_b3 even_lo_b3 vss 1f
Cw_even_hi_b0 even_hi_b0 vss 1f
Cw_even_hi_b1 even_hi_b1 vss 1f
Cw_even_hi_b2 even_hi_b2 vss 1f
Cw_even_hi_b3 even_hi_b3 vss 1f
Cw_even_en0 even_en0 vss 3f
Cw_even_en1 even_en1 vss 3f
Cw_even_en2 even_en2 vss 3f
Cw_even_en3 even_en3 vss 3f
Cw_even_en4 even_en4 vss 3f
Cw_even_en5 even_en5 vss 3f
Cw_even_en6 even_en6 vss 3f
Cw_even_en7 even_en7 vss 3f
Cw_even_en8 even_en8 vss 3f
Cw_even_en9 even_en9 vss 3f
Cw_even_en10 even_en10 vss 3f
Cw_even_en11 even_en11 vss 3f
Cw_even_en12 even_en12 vss 3f
Cw_even_en13 even_en13 vss 3f
Cw_even_en14 even_en14 vss 3f
Cw_even_en15 even_en15 vss 3f
Cw_even_en16 even_en16 vss 3f
Cw_odd_selb0 odd_selb0 vss 1f
Cw_odd_selb1 odd_selb1 vss 1f
Cw_odd_selb2 odd_selb2 vss 1f
Cw_odd_selb3 odd_selb3 vss 1f
Cw_odd_lo_b0 odd_lo_b0 vss 1f
Cw_odd_lo_b1 odd_lo_b1 vss 1f
Cw_odd_lo_b2 odd_lo_b2 vss 1f
Cw_odd_lo_b3 odd_lo_b3 vss 1f
Cw_odd_hi_b0 odd_hi_b0 vss 1f
Cw_odd_hi_b1 odd_hi_b1 vss 1f
Cw_odd_hi_b2 odd_hi_b2 vss 1f
Cw_odd_hi_b3 odd_hi_b3 vss 1f
Cw_odd_en0 odd_en0 vss 3f
Cw_odd_en1 odd_en1 vss 3f
Cw_odd_en2 odd_en2 vss 3f
Cw_odd_en3 odd_en3 vss 3f
Cw_odd_en4 odd_en4 vss 3f
Cw_odd_en5 odd_en5 vss 3f
Cw_odd_en6 odd_en6 vss 3f
Cw_odd_en7 odd_en7 vss 3f
Cw_odd_en8 odd_en8 vss 3f
Cw_odd_en9 odd_en9 vss 3f
Cw_odd_en10 odd_en10 vss 3f
Cw_odd_en11 odd_en11 vss 3f
Cw_odd_en12 odd_en12 vss 3f
Cw_odd_en13 odd_en13 vss 3f
Cw_odd_en14 odd_en14 vss 3f
Cw_odd_en15 odd_en15 vss 3f
Cw_coarse_ge2 coarse_ge2 vss 5f
Cw_group_lt6 group_lt6 vss 1f
Cw_coarse_ge6 coarse_ge6 vss 5f
Cw_upper_0 upper_0 vss 1f
Cw_group_ge10 group_ge10 vss 1f
Cw_group_lt10 group_lt10 vss 1f
Cw_coarse_ge10 coarse_ge10 vss 5f
Cw_group_lt14 group_lt14 vss 1f
Cw_coarse_ge14 coarse_ge14 vss 5f
Cw_group_ge18 group_ge18 vss 1f
Cw_group_lt18 group_lt18 vss 1f
Cw_coarse_ge18 coarse_ge18 vss 5f
Cw_upper_3 upper_3 vss 1f
Cw_group_lt22 group_lt22 vss 1f
Cw_coarse_ge22 coarse_ge22 vss 5f
Cw_group_ge26 group_ge26 vss 1f
Cw_group_lt26 group_lt26 vss 1f
Cw_coarse_ge26 coarse_ge26 vss 5f
Cw_group_lt30 group_lt30 vss 1f
Cw_coarse_ge30 coarse_ge30 vss 5f

* Coarse line. At coarse position k every group holding a unit up to k+2 runs, so taps k and
* k+1 and the load of tap k+1 are live. A held unit rests with its cell's out_t low, and every
* even unit takes its rails crossed so that this is its idle level.
* units 0 to 3
Xunit0 in_c in_t tap_c0 tap_t0 vdd vdd vss delay_unit
Xunit1 tap_t0 tap_c0 tap_t1 tap_c1 vdd vdd vss delay_unit
Xunit2 tap_c1 tap_t1 tap_c2 tap_t2 vdd vdd vss delay_unit
Xunit3 tap_t2 tap_c2 tap_t3 tap_c3 vdd vdd vss delay_unit

* units 4 to 7
Xunit4 tap_c3 tap_t3 tap_c4 tap_t4 coarse_ge2 vdd vss delay_unit
Xunit5 tap_t4 tap_c4 tap_t5 tap_c5 coarse_ge2 vdd vss delay_unit
Xunit6 tap_c5 tap_t5 tap_c6 tap_t6 coarse_ge2 vdd vss delay_unit
Xunit7 tap_t6 tap_c6 tap_t7 tap_c7 coarse_ge2 vdd vss delay_unit

* units 8 to 11
Xunit8 tap_c7 tap_t7 tap_c8 tap_t8 coarse_ge6 vdd vss delay_unit
Xunit9 tap_t8 tap_c8 tap_t9 tap_c9 coarse_ge6 vdd vss delay_unit
Xunit10 tap_c9 tap_t9 tap_c10 tap_t10 coarse_ge6 vdd vss delay_unit
Xunit11 tap_t10 tap_c10 tap_t11 tap_c11 coarse_ge6 vdd vss delay_unit

* units 12 to 15
Xunit12 tap_c11 tap_t11 tap_c12 tap_t12 coarse_ge10 vdd vss delay_unit
Xunit13 tap_t12 tap_c12 tap_t13 tap_c13 coarse_ge10 vdd vss delay_unit
Xunit14 tap_c13 tap_t13 tap_c14 tap_t14 coarse_ge10 vdd vss delay_unit
Xunit15 tap_t14 tap_c14 tap_t15 tap_c15 coarse_ge10 vdd vss delay_unit

* units 16 to 19
Xunit16 tap_c15 tap_t15 tap_c16 tap_t16 coarse_ge14 vdd vss delay_unit
Xunit17 tap_t16 tap_c16 tap_t17 tap_c17 coarse_ge14 vdd vss delay_unit
Xunit18 tap_c17 tap_t17 tap_c18 tap_t18 coarse_ge14 vdd vss delay_unit
Xunit19 tap_t18 tap_c18 tap_t19 tap_c19 coarse_ge14 vdd vss delay_unit

* units 20 to 23
Xunit20 tap_c19 tap_t19 tap_c20 tap_t20 coarse_ge18 vdd vss delay_unit
Xunit21 tap_t20 tap_c20 tap_t21 tap_c21 coarse_ge18 vdd vss delay_unit
Xunit22 tap_c21 tap_t21 tap_c22 tap_t22 coarse_ge18 vdd vss delay_unit
Xunit23 tap_t22 tap_c22 tap_t23 tap_c23 coarse_ge18 vdd vss delay_unit

* units 24 to 27
Xunit24 tap_c23 tap_t23 tap_c24 tap_t24 coarse_ge22 vdd vss delay_unit
Xunit25 tap_t24 tap_c24 tap_t25 tap_c25 coarse_ge22 vdd vss delay_unit
Xunit26 tap_c25 tap_t25 tap_c26 tap_t26 coarse_ge22 vdd vss delay_unit
Xunit27 tap_t26 tap_c26 tap_t27 tap_c27 coarse_ge22 vdd vss delay_unit

* units 28 to 31
Xunit28 tap_c27 tap_t27 tap_c28 tap_t28 coarse_ge26 vdd vss delay_unit
Xunit29 tap_t28 tap_c28 tap_t29 tap_c29 coarse_ge26 vdd vss delay_unit
Xunit30 tap_c29 tap_t29 tap_c30 tap_t30 coarse_ge26 vdd vss delay_unit
Xunit31 tap_t30 tap_c30 tap_t31 tap_c31 coarse_ge26 vdd vss delay_unit

* unit 32
Xunit32 tap_c31 tap_t31 tap_c32 tap_t32 coarse_ge30 vdd vss delay_unit
* the late tap sees the same next-unit load as every other tap
Xunit_end tap_t32 tap_c32 end_t end_c coarse_ge30 vdd vss delay_unit

* tap wires
Cw_tap_t0 tap_t0 vss 1.5f
Cw_tap_c0 tap_c0 vss 1.5f
Cw_tap_t1 tap_t1 vss 1.5f
Cw_tap_c1 tap_c1 vss 1.5f
Cw_tap_t2 tap_t2 vss 1.5f
Cw_tap_c2 tap_c2 vss 1.5f
Cw_tap_t3 tap_t3 vss 1.5f
Cw_tap_c3 tap_c3 vss 1.5f
Cw_tap_t4 tap_t4 vss 1.5f
Cw_tap_c4 tap_c4 vss 1.5f
Cw_tap_t5 tap_t5 vss 1.5f
Cw_tap_c5 tap_c5 vss 1.5f
Cw_tap_t6 tap_t6 vss 1.5f
Cw_tap_c6 tap_c6 vss 1.5f
Cw_tap_t7 tap_t7 vss 1.5f
Cw_tap_c7 tap_c7 vss 1.5f
Cw_tap_t8 tap_t8 vss 1.5f
Cw_tap_c8 tap_c8 vss 1.5f
Cw_tap_t9 tap_t9 vss 1.5f
Cw_tap_c9 tap_c9 vss 1.5f
Cw_tap_t10 tap_t10 vss 1.5f
Cw_tap_c10 tap_c10 vss 1.5f
Cw_tap_t11 tap_t11 vss 1.5f
Cw_tap_c11 tap_c11 vss 1.5f
Cw_tap_t12 tap_t12 vss 1.5f
Cw_tap_c12 tap_c12 vss 1.5f
Cw_tap_t13 tap_t13 vss 1.5f
Cw_tap_c13 tap_c13 vss 1.5f
Cw_tap_t14 tap_t14 vss 1.5f
Cw_tap_c14 tap_c14 vss 1.5f
Cw_tap_t15 tap_t15 vss 1.5f
Cw_tap_c15 tap_c15 vss 1.5f
Cw_tap_t16 tap_t16 vss 1.5f
Cw_tap_c16 tap_c16 vss 1.5f
Cw_tap_t17 tap_t17 vss 1.5f
Cw_tap_c17 tap_c17 vss 1.5f
Cw_tap_t18 tap_t18 vss 1.5f
Cw_tap_c18 tap_c18 vss 1.5f
Cw_tap_t19 tap_t19 vss 1.5f
Cw_tap_c19 tap_c19 vss 1.5f
Cw_tap_t20 tap_t20 vss 1.5f
Cw_tap_c20 tap_c20 vss 1.5f
Cw_tap_t21 tap_t21 vss 1.5f
Cw_tap_c21 tap_c21 vss 1.5f
Cw_tap_t22 tap_t22 vss 1.5f
Cw_tap_c22 tap_c22 vss 1.5f
Cw_tap_t23 tap_t23 vss 1.5f
Cw_tap_c23 tap_c23 vss 1.5f
Cw_tap_t24 tap_t24 vss 1.5f
Cw_tap_c24 tap_c24 vss 1.5f
Cw_tap_t25 tap_t25 vss 1.5f
Cw_tap_c25 tap_c25 vss 1.5f
Cw_tap_t26 tap_t26 vss 1.5f
Cw_tap_c26 tap_c26 vss 1.5f
Cw_tap_t27 tap_t27 vss 1.5f
Cw_tap_c27 tap_c27 vss 1.5f
Cw_tap_t28 tap_t28 vss 1.5f
Cw_tap_c28 tap_c28 vss 1.5f
Cw_tap_t29 tap_t29 vss 1.5f
Cw_tap_c29 tap_c29 vss 1.5f
Cw_tap_t30 tap_t30 vss 1.5f
Cw_tap_c30 tap_c30 vss 1.5f
Cw_tap_t31 tap_t31 vss 1.5f
Cw_tap_c31 tap_c31 vss 1.5f
Cw_tap_t32 tap_t32 vss 1.5f
Cw_tap_c32 tap_c32 vss 1.5f

* Tap trees. Leaf j of an even tree is tap 2j and of an odd tree tap 2j+1, in line order. Every
* unit inverts, so the in-phase rail of an odd tap is its tap_c. Each tap has a gated leaf of its own,
* followed by NAND3, NOR2, NAND2 and NOR2 levels, and an idle input rests at its gate's
* non-controlling level (high into a NAND, low into a NOR). Spare inputs are tied to that level, so
* every path has 5 inverting levels, each gate loaded by one gate of the next level.
* The interpolator sits between the four roots, so a root wire is short.
* even tree, in-phase rails
Xeven_t0_0 tap_t0 even_en0 even_t1_0 vdd vss tap_gate
Xeven_t0_1 tap_t2 even_en1 even_t1_1 vdd vss tap_gate
Xeven_t0_2 tap_t4 even_en2 even_t1_2 vdd vss tap_gate
Xeven_t0_3 tap_t6 even_en3 even_t1_3 vdd vss tap_gate
Xeven_t0_4 tap_t8 even_en4 even_t1_4 vdd vss tap_gate
Xeven_t0_5 tap_t10 even_en5 even_t1_5 vdd vss tap_gate
Xeven_t0_6 tap_t12 even_en6 even_t1_6 vdd vss tap_gate
Xeven_t0_7 tap_t14 even_en7 even_t1_7 vdd vss tap_gate
Xeven_t0_8 tap_t16 even_en8 even_t1_8 vdd vss tap_gate
Xeven_t0_9 tap_t18 even_en9 even_t1_9 vdd vss tap_gate
Xeven_t0_10 tap_t20 even_en10 even_t1_10 vdd vss tap_gate
Xeven_t0_11 tap_t22 even_en11 even_t1_11 vdd vss tap_gate
Xeven_t0_12 tap_t24 even_en12 even_t1_12 vdd vss tap_gate
Xeven_t0_13 tap_t26 even_en13 even_t1_13 vdd vss tap_gate
Xeven_t0_14 tap_t28 even_en14 even_t1_14 vdd vss tap_gate
Xeven_t0_15 tap_t30 even_en15 even_t1_15 vdd vss tap_gate
Xeven_t0_16 tap_t32 even_en16 even_t1_16 vdd vss tap_gate
Xeven_t1_0 even_t1_0 even_t1_1 even_t1_2 even_t2_0 vdd vss tap_nand3
Xeven_t1_1 even_t1_3 even_t1_4 even_t1_5 even_t2_1 vdd vss tap_nand3
Xeven_t1_2 even_t1_6 even_t1_7 even_t1_8 even_t2_2 vdd vss tap_nand3
Xeven_t1_3 even_t1_9 even_t1_10 even_t1_11 even_t2_3 vdd vss tap_nand3
Xeven_t1_4 even_t1_12 even_t1_13 even_t1_14 even_t2_4 vdd vss tap_nand3
Xeven_t1_5 even_t1_15 even_t1_16 vdd even_t2_5 vdd vss tap_nand3
Xeven_t2_0 even_t2_0 even_t2_1 even_t3_0 vdd vss tap_nor2
Xeven_t2_1 even_t2_2 even_t2_3 even_t3_1 vdd vss tap_nor2
Xeven_t2_2 even_t2_4 even_t2_5 even_t3_2 vdd vss tap_nor2
Xeven_t3_0 even_t3_0 even_t3_1 even_t4_0 vdd vss tap_nand2
Xeven_t3_1 even_t3_2 vdd even_t4_1 vdd vss tap_nand2
Xeven_t4_0 even_t4_0 even_t4_1 even_t_root vdd vss tap_nor2
Cw_even_t1_0 even_t1_0 vss 1f
Cw_even_t1_1 even_t1_1 vss 1f
Cw_even_t1_2 even_t1_2 vss 1f
Cw_even_t1_3 even_t1_3 vss 1f
Cw_even_t1_4 even_t1_4 vss 1f
Cw_even_t1_5 even_t1_5 vss 1f
Cw_even_t1_6 even_t1_6 vss 1f
Cw_even_t1_7 even_t1_7 vss 1f
Cw_even_t1_8 even_t1_8 vss 1f
Cw_even_t1_9 even_t1_9 vss 1f
Cw_even_t1_10 even_t1_10 vss 1f
Cw_even_t1_11 even_t1_11 vss 1f
Cw_even_t1_12 even_t1_12 vss 1f
Cw_even_t1_13 even_t1_13 vss 1f
Cw_even_t1_14 even_t1_14 vss 1f
Cw_even_t1_15 even_t1_15 vss 1f
Cw_even_t1_16 even_t1_16 vss 1f
Cw_even_t2_0 even_t2_0 vss 2f
Cw_even_t2_1 even_t2_1 vss 2f
Cw_even_t2_2 even_t2_2 vss 2f
Cw_even_t2_3 even_t2_3 vss 2f
Cw_even_t2_4 even_t2_4 vss 2f
Cw_even_t2_5 even_t2_5 vss 2f
Cw_even_t3_0 even_t3_0 vss 3f
Cw_even_t3_1 even_t3_1 vss 3f
Cw_even_t3_2 even_t3_2 vss 3f
Cw_even_t4_0 even_t4_0 vss 5f
Cw_even_t4_1 even_t4_1 vss 5f
Cw_even_t_root even_t_root vss 3f

* even tree, complement rails
Xeven_c0_0 tap_c0 even_en0 even_c1_0 vdd vss tap_gate
Xeven_c0_1 tap_c2 even_en1 even_c1_1 vdd vss tap_gate
Xeven_c0_2 tap_c4 even_en2 even_c1_2 vdd vss tap_gate
Xeven_c0_3 tap_c6 even_en3 even_c1_3 vdd vss tap_gate
Xeven_c0_4 tap_c8 even_en4 even_c1_4 vdd vss tap_gate
Xeven_c0_5 tap_c10 even_en5 even_c1_5 vdd vss tap_gate
Xeven_c0_6 tap_c12 even_en6 even_c1_6 vdd vss tap_gate
Xeven_c0_7 tap_c14 even_en7 even_c1_7 vdd vss tap_gate
Xeven_c0_8 tap_c16 even_en8 even_c1_8 vdd vss tap_gate
Xeven_c0_9 tap_c18 even_en9 even_c1_9 vdd vss tap_gate
Xeven_c0_10 tap_c20 even_en10 even_c1_10 vdd vss tap_gate
Xeven_c0_11 tap_c22 even_en11 even_c1_11 vdd vss tap_gate
Xeven_c0_12 tap_c24 even_en12 even_c1_12 vdd vss tap_gate
Xeven_c0_13 tap_c26 even_en13 even_c1_13 vdd vss tap_gate
Xeven_c0_14 tap_c28 even_en14 even_c1_14 vdd vss tap_gate
Xeven_c0_15 tap_c30 even_en15 even_c1_15 vdd vss tap_gate
Xeven_c0_16 tap_c32 even_en16 even_c1_16 vdd vss tap_gate
Xeven_c1_0 even_c1_0 even_c1_1 even_c1_2 even_c2_0 vdd vss tap_nand3
Xeven_c1_1 even_c1_3 even_c1_4 even_c1_5 even_c2_1 vdd vss tap_nand3
Xeven_c1_2 even_c1_6 even_c1_7 even_c1_8 even_c2_2 vdd vss tap_nand3
Xeven_c1_3 even_c1_9 even_c1_10 even_c1_11 even_c2_3 vdd vss tap_nand3
Xeven_c1_4 even_c1_12 even_c1_13 even_c1_14 even_c2_4 vdd vss tap_nand3
Xeven_c1_5 even_c1_15 even_c1_16 vdd even_c2_5 vdd vss tap_nand3
Xeven_c2_0 even_c2_0 even_c2_1 even_c3_0 vdd vss tap_nor2
Xeven_c2_1 even_c2_2 even_c2_3 even_c3_1 vdd vss tap_nor2
Xeven_c2_2 even_c2_4 even_c2_5 even_c3_2 vdd vss tap_nor2
Xeven_c3_0 even_c3_0 even_c3_1 even_c4_0 vdd vss tap_nand2
Xeven_c3_1 even_c3_2 vdd even_c4_1 vdd vss tap_nand2
Xeven_c4_0 even_c4_0 even_c4_1 even_c_root vdd vss tap_nor2
Cw_even_c1_0 even_c1_0 vss 1f
Cw_even_c1_1 even_c1_1 vss 1f
Cw_even_c1_2 even_c1_2 vss 1f
Cw_even_c1_3 even_c1_3 vss 1f
Cw_even_c1_4 even_c1_4 vss 1f
Cw_even_c1_5 even_c1_5 vss 1f
Cw_even_c1_6 even_c1_6 vss 1f
Cw_even_c1_7 even_c1_7 vss 1f
Cw_even_c1_8 even_c1_8 vss 1f
Cw_even_c1_9 even_c1_9 vss 1f
Cw_even_c1_10 even_c1_10 vss 1f
Cw_even_c1_11 even_c1_11 vss 1f
Cw_even_c1_12 even_c1_12 vss 1f
Cw_even_c1_13 even_c1_13 vss 1f
Cw_even_c1_14 even_c1_14 vss 1f
Cw_even_c1_15 even_c1_15 vss 1f
Cw_even_c1_16 even_c1_16 vss 1f
Cw_even_c2_0 even_c2_0 vss 2f
Cw_even_c2_1 even_c2_1 vss 2f
Cw_even_c2_2 even_c2_2 vss 2f
Cw_even_c2_3 even_c2_3 vss 2f
Cw_even_c2_4 even_c2_4 vss 2f
Cw_even_c2_5 even_c2_5 vss 2f
Cw_even_c3_0 even_c3_0 vss 3f
Cw_even_c3_1 even_c3_1 vss 3f
Cw_even_c3_2 even_c3_2 vss 3f
Cw_even_c4_0 even_c4_0 vss 5f
Cw_even_c4_1 even_c4_1 vss 5f
Cw_even_c_root even_c_root vss 3f

* odd tree, in-phase rails
Xodd_t0_0 tap_c1 odd_en0 odd_t1_0 vdd vss tap_gate
Xodd_t0_1 tap_c3 odd_en1 odd_t1_1 vdd vss tap_gate
Xodd_t0_2 tap_c5 odd_en2 odd_t1_2 vdd vss tap_gate
Xodd_t0_3 tap_c7 odd_en3 odd_t1_3 vdd vss tap_gate
Xodd_t0_4 tap_c9 odd_en4 odd_t1_4 vdd vss tap_gate
Xodd_t0_5 tap_c11 odd_en5 odd_t1_5 vdd vss tap_gate
Xodd_t0_6 tap_c13 odd_en6 odd_t1_6 vdd vss tap_gate
Xodd_t0_7 tap_c15 odd_en7 odd_t1_7 vdd vss tap_gate
Xodd_t0_8 tap_c17 odd_en8 odd_t1_8 vdd vss tap_gate
Xodd_t0_9 tap_c19 odd_en9 odd_t1_9 vdd vss tap_gate
Xodd_t0_10 tap_c21 odd_en10 odd_t1_10 vdd vss tap_gate
Xodd_t0_11 tap_c23 odd_en11 odd_t1_11 vdd vss tap_gate
Xodd_t0_12 tap_c25 odd_en12 odd_t1_12 vdd vss tap_gate
Xodd_t0_13 tap_c27 odd_en13 odd_t1_13 vdd vss tap_gate
Xodd_t0_14 tap_c29 odd_en14 odd_t1_14 vdd vss tap_gate
Xodd_t0_15 tap_c31 odd_en15 odd_t1_15 vdd vss tap_gate
Xodd_t1_0 odd_t1_0 odd_t1_1 odd_t1_2 odd_t2_0 vdd vss tap_nand3
Xodd_t1_1 odd_t1_3 odd_t1_4 odd_t1_5 odd_t2_1 vdd vss tap_nand3
Xodd_t1_2 odd_t1_6 odd_t1_7 odd_t1_8 odd_t2_2 vdd vss tap_nand3
Xodd_t1_3 odd_t1_9 odd_t1_10 odd_t1_11 odd_t2_3 vdd vss tap_nand3
Xodd_t1_4 odd_t1_12 odd_t1_13 odd_t1_14 odd_t2_4 vdd vss tap_nand3
Xodd_t1_5 odd_t1_15 vdd vdd odd_t2_5 vdd vss tap_nand3
Xodd_t2_0 odd_t2_0 odd_t2_1 odd_t3_0 vdd vss tap_nor2
Xodd_t2_1 odd_t2_2 odd_t2_3 odd_t3_1 vdd vss tap_nor2
Xodd_t2_2 odd_t2_4 odd_t2_5 odd_t3_2 vdd vss tap_nor2
Xodd_t3_0 odd_t3_0 odd_t3_1 odd_t4_0 vdd vss tap_nand2
Xodd_t3_1 odd_t3_2 vdd odd_t4_1 vdd vss tap_nand2
Xodd_t4_0 odd_t4_0 odd_t4_1 odd_t_root vdd vss tap_nor2
Cw_odd_t1_0 odd_t1_0 vss 1f
Cw_odd_t1_1 odd_t1_1 vss 1f
Cw_odd_t1_2 odd_t1_2 vss 1f
Cw_odd_t1_3 odd_t1_3 vss 1f
Cw_odd_t1_4 odd_t1_4 vss 1f
Cw_odd_t1_5 odd_t1_5 vss 1f
Cw_odd_t1_6 odd_t1_6 vss 1f
Cw_odd_t1_7 odd_t1_7 vss 1f
Cw_odd_t1_8 odd_t1_8 vss 1f
Cw_odd_t1_9 odd_t1_9 vss 1f
Cw_odd_t1_10 odd_t1_10 vss 1f
Cw_odd_t1_11 odd_t1_11 vss 1f
Cw_odd_t1_12 odd_t1_12 vss 1f
Cw_odd_t1_13 odd_t1_13 vss 1f
Cw_odd_t1_14 odd_t1_14 vss 1f
Cw_odd_t1_15 odd_t1_15 vss 1f
Cw_odd_t2_0 odd_t2_0 vss 2f
Cw_odd_t2_1 odd_t2_1 vss 2f
Cw_odd_t2_2 odd_t2_2 vss 2f
Cw_odd_t2_3 odd_t2_3 vss 2f
Cw_odd_t2_4 odd_t2_4 vss 2f
Cw_odd_t2_5 odd_t2_5 vss 2f
Cw_odd_t3_0 odd_t3_0 vss 3f
Cw_odd_t3_1 odd_t3_1 vss 3f
Cw_odd_t3_2 odd_t3_2 vss 3f
Cw_odd_t4_0 odd_t4_0 vss 5f
Cw_odd_t4_1 odd_t4_1 vss 5f
Cw_odd_t_root odd_t_root vss 3f

* odd tree, complement rails
Xodd_c0_0 tap_t1 odd_en0 odd_c1_0 vdd vss tap_gate
Xodd_c0_1 tap_t3 odd_en1 odd_c1_1 vdd vss tap_gate
Xodd_c0_2 tap_t5 odd_en2 odd_c1_2 vdd vss tap_gate
Xodd_c0_3 tap_t7 odd_en3 odd_c1_3 vdd vss tap_gate
Xodd_c0_4 tap_t9 odd_en4 odd_c1_4 vdd vss tap_gate
Xodd_c0_5 tap_t11 odd_en5 odd_c1_5 vdd vss tap_gate
Xodd_c0_6 tap_t13 odd_en6 odd_c1_6 vdd vss tap_gate
Xodd_c0_7 tap_t15 odd_en7 odd_c1_7 vdd vss tap_gate
Xodd_c0_8 tap_t17 odd_en8 odd_c1_8 vdd vss tap_gate
Xodd_c0_9 tap_t19 odd_en9 odd_c1_9 vdd vss tap_gate
Xodd_c0_10 tap_t21 odd_en10 odd_c1_10 vdd vss tap_gate
Xodd_c0_11 tap_t23 odd_en11 odd_c1_11 vdd vss tap_gate
Xodd_c0_12 tap_t25 odd_en12 odd_c1_12 vdd vss tap_gate
Xodd_c0_13 tap_t27 odd_en13 odd_c1_13 vdd vss tap_gate
Xodd_c0_14 tap_t29 odd_en14 odd_c1_14 vdd vss tap_gate
Xodd_c0_15 tap_t31 odd_en15 odd_c1_15 vdd vss tap_gate
Xodd_c1_0 odd_c1_0 odd_c1_1 odd_c1_2 odd_c2_0 vdd vss tap_nand3
Xodd_c1_1 odd_c1_3 odd_c1_4 odd_c1_5 odd_c2_1 vdd vss tap_nand3
Xodd_c1_2 odd_c1_6 odd_c1_7 odd_c1_8 odd_c2_2 vdd vss tap_nand3
Xodd_c1_3 odd_c1_9 odd_c1_10 odd_c1_11 odd_c2_3 vdd vss tap_nand3
Xodd_c1_4 odd_c1_12 odd_c1_13 odd_c1_14 odd_c2_4 vdd vss tap_nand3
Xodd_c1_5 odd_c1_15 vdd vdd odd_c2_5 vdd vss tap_nand3
Xodd_c2_0 odd_c2_0 odd_c2_1 odd_c3_0 vdd vss tap_nor2
Xodd_c2_1 odd_c2_2 odd_c2_3 odd_c3_1 vdd vss tap_nor2
Xodd_c2_2 odd_c2_4 odd_c2_5 odd_c3_2 vdd vss tap_nor2
Xodd_c3_0 odd_c3_0 odd_c3_1 odd_c4_0 vdd vss tap_nand2
Xodd_c3_1 odd_c3_2 vdd odd_c4_1 vdd vss tap_nand2
Xodd_c4_0 odd_c4_0 odd_c4_1 odd_c_root vdd vss tap_nor2
Cw_odd_c1_0 odd_c1_0 vss 1f
Cw_odd_c1_1 odd_c1_1 vss 1f
Cw_odd_c1_2 odd_c1_2 vss 1f
Cw_odd_c1_3 odd_c1_3 vss 1f
Cw_odd_c1_4 odd_c1_4 vss 1f
Cw_odd_c1_5 odd_c1_5 vss 1f
Cw_odd_c1_6 odd_c1_6 vss 1f
Cw_odd_c1_7 odd_c1_7 vss 1f
Cw_odd_c1_8 odd_c1_8 vss 1f
Cw_odd_c1_9 odd_c1_9 vss 1f
Cw_odd_c1_10 odd_c1_10 vss 1f
Cw_odd_c1_11 odd_c1_11 vss 1f
Cw_odd_c1_12 odd_c1_12 vss 1f
Cw_odd_c1_13 odd_c1_13 vss 1f
Cw_odd_c1_14 odd_c1_14 vss 1f
Cw_odd_c1_15 odd_c1_15 vss 1f
Cw_odd_c2_0 odd_c2_0 vss 2f
Cw_odd_c2_1 odd_c2_1 vss 2f
Cw_odd_c2_2 odd_c2_2 vss 2f
Cw_odd_c2_3 odd_c2_3 vss 2f
Cw_odd_c2_4 odd_c2_4 vss 2f
Cw_odd_c2_5 odd_c2_5 vss 2f
Cw_odd_c3_0 odd_c3_0 vss 3f
Cw_odd_c3_1 odd_c3_1 vss 3f
Cw_odd_c3_2 odd_c3_2 vss 3f
Cw_odd_c4_0 odd_c4_0 vss 5f
Cw_odd_c4_1 odd_c4_1 vss 5f
Cw_odd_c_root odd_c_root vss 3f

* interpolator
Xfine even_t_root even_c_root odd_t_root odd_c_root weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 fine_t fine_c vdd vss fine_delay
Cw_fine_t fine_t vss 2f
Cw_fine_c fine_c vss 2f

* The shared strobe carries eight deskew lines, the divider and the byte's wire, more than the
* interpolator's output stage can drive with sharp edges.
Xdrive fine_t fine_c out_t out_c vdd vss strobe_driver
.ends
