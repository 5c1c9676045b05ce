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

* Unit enables, one a group of four units, from the odd tree's select (tap_mux gives
* not(sel ? in1 : in0)). The odd leaf is k>>1, so odd leaf 2g-1 or above means k >= 4g-2.
Xlow3_lt2 odd_sel0 vdd odd_sel1 low3_lt2 vdd vss tap_mux
Xlow3_ge6 vdd odd_sel0 odd_sel1 low3_ge6 vdd vss tap_mux
Xlow4_ge2 low3_lt2 vss odd_sel2 low4_ge2 vdd vss tap_mux
Xlow4_lt14 vss low3_lt2 odd_sel2 low4_lt14 vdd vss tap_mux
Xlow4_lt6 low3_ge6 vdd odd_sel2 low4_lt6 vdd vss tap_mux
Xlow4_ge10 vdd low3_ge6 odd_sel2 low4_ge10 vdd vss tap_mux
Xlow4_lt2 low4_ge2 vss vss low4_lt2 vdd vss tap_mux
Xlow4_ge14 low4_lt14 vss vss low4_ge14 vdd vss tap_mux
Xlow4_ge6 low4_lt6 vss vss low4_ge6 vdd vss tap_mux
Xlow4_lt10 low4_ge10 vss vss low4_lt10 vdd vss tap_mux
Xcoarse_ge2 low4_lt2 vss odd_sel3 coarse_ge2 vdd vss tap_mux
Xcoarse_ge6 low4_lt6 vss odd_sel3 coarse_ge6 vdd vss tap_mux
Xcoarse_ge10 low4_lt10 vss odd_sel3 coarse_ge10 vdd vss tap_mux
Xcoarse_ge14 low4_lt14 vss odd_sel3 coarse_ge14 vdd vss tap_mux
Xcoarse_ge18 vdd low4_ge14 odd_sel3 coarse_ge18 vdd vss tap_mux
Xcoarse_ge22 vdd low4_ge10 odd_sel3 coarse_ge22 vdd vss tap_mux
Xcoarse_ge26 vdd low4_ge6 odd_sel3 coarse_ge26 vdd vss tap_mux
Xcoarse_ge30 vdd low4_ge2 odd_sel3 coarse_ge30 vdd vss tap_mux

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

* Tap trees. Leaf j of a tree sits at address gray(j), so a select changes one bit a step.
* Every unit inverts, so the in-phase rail of an odd tap is its tap_c. A branch with one leaf
* passes padding muxes with their select tied low, so every path has 5 inverting levels.
* The interpolator sits between the four roots, so a root wire is short.
* even tree, in-phase rails
Xeven_t0_0 tap_t0 tap_t2 even_sel0 even_t1_0 vdd vss tap_mux
Xeven_t0_1 tap_t6 tap_t4 even_sel0 even_t1_1 vdd vss tap_mux
Xeven_t0_2 tap_t14 tap_t12 even_sel0 even_t1_2 vdd vss tap_mux
Xeven_t0_3 tap_t8 tap_t10 even_sel0 even_t1_3 vdd vss tap_mux
Xeven_t0_4 tap_t30 tap_t28 even_sel0 even_t1_4 vdd vss tap_mux
Xeven_t0_5 tap_t24 tap_t26 even_sel0 even_t1_5 vdd vss tap_mux
Xeven_t0_6 tap_t16 tap_t18 even_sel0 even_t1_6 vdd vss tap_mux
Xeven_t0_7 tap_t22 tap_t20 even_sel0 even_t1_7 vdd vss tap_mux
Xeven_t0_12 tap_t32 vss vss even_t1_12 vdd vss tap_mux
Xeven_t1_0 even_t1_0 even_t1_1 even_sel1 even_t2_0 vdd vss tap_mux
Xeven_t1_1 even_t1_2 even_t1_3 even_sel1 even_t2_1 vdd vss tap_mux
Xeven_t1_2 even_t1_4 even_t1_5 even_sel1 even_t2_2 vdd vss tap_mux
Xeven_t1_3 even_t1_6 even_t1_7 even_sel1 even_t2_3 vdd vss tap_mux
Xeven_t1_6 even_t1_12 vss vss even_t2_6 vdd vss tap_mux
Xeven_t2_0 even_t2_0 even_t2_1 even_sel2 even_t3_0 vdd vss tap_mux
Xeven_t2_1 even_t2_2 even_t2_3 even_sel2 even_t3_1 vdd vss tap_mux
Xeven_t2_3 even_t2_6 vss vss even_t3_3 vdd vss tap_mux
Xeven_t3_0 even_t3_0 even_t3_1 even_sel3 even_t4_0 vdd vss tap_mux
Xeven_t3_1 even_t3_3 vss vss even_t4_1 vdd vss tap_mux
Xeven_t4_0 even_t4_0 even_t4_1 even_sel4 even_t_root vdd vss tap_mux
Cw_even_t1_0 even_t1_0 vss 1f
Cw_even_t1_1 even_t1_1 vss 1f
Cw_even_t1_2 even_t1_2 vss 1f
Cw_even_t1_3 even_t1_3 vss 1f
Cw_even_t1_4 even_t1_4 vss 1f
Cw_even_t1_5 even_t1_5 vss 1f
Cw_even_t1_6 even_t1_6 vss 1f
Cw_even_t1_7 even_t1_7 vss 1f
Cw_even_t1_12 even_t1_12 vss 1f
Cw_even_t2_0 even_t2_0 vss 2f
Cw_even_t2_1 even_t2_1 vss 2f
Cw_even_t2_2 even_t2_2 vss 2f
Cw_even_t2_3 even_t2_3 vss 2f
Cw_even_t2_6 even_t2_6 vss 2f
Cw_even_t3_0 even_t3_0 vss 3f
Cw_even_t3_1 even_t3_1 vss 3f
Cw_even_t3_3 even_t3_3 vss 3f
Cw_even_t4_0 even_t4_0 vss 5f
Cw_even_t4_1 even_t4_1 vss 5f
Cw_even_t_root even_t_root vss 3f

* even tree, complement rails
Xeven_c0_0 tap_c0 tap_c2 even_sel0 even_c1_0 vdd vss tap_mux
Xeven_c0_1 tap_c6 tap_c4 even_sel0 even_c1_1 vdd vss tap_mux
Xeven_c0_2 tap_c14 tap_c12 even_sel0 even_c1_2 vdd vss tap_mux
Xeven_c0_3 tap_c8 tap_c10 even_sel0 even_c1_3 vdd vss tap_mux
Xeven_c0_4 tap_c30 tap_c28 even_sel0 even_c1_4 vdd vss tap_mux
Xeven_c0_5 tap_c24 tap_c26 even_sel0 even_c1_5 vdd vss tap_mux
Xeven_c0_6 tap_c16 tap_c18 even_sel0 even_c1_6 vdd vss tap_mux
Xeven_c0_7 tap_c22 tap_c20 even_sel0 even_c1_7 vdd vss tap_mux
Xeven_c0_12 tap_c32 vss vss even_c1_12 vdd vss tap_mux
Xeven_c1_0 even_c1_0 even_c1_1 even_sel1 even_c2_0 vdd vss tap_mux
Xeven_c1_1 even_c1_2 even_c1_3 even_sel1 even_c2_1 vdd vss tap_mux
Xeven_c1_2 even_c1_4 even_c1_5 even_sel1 even_c2_2 vdd vss tap_mux
Xeven_c1_3 even_c1_6 even_c1_7 even_sel1 even_c2_3 vdd vss tap_mux
Xeven_c1_6 even_c1_12 vss vss even_c2_6 vdd vss tap_mux
Xeven_c2_0 even_c2_0 even_c2_1 even_sel2 even_c3_0 vdd vss tap_mux
Xeven_c2_1 even_c2_2 even_c2_3 even_sel2 even_c3_1 vdd vss tap_mux
Xeven_c2_3 even_c2_6 vss vss even_c3_3 vdd vss tap_mux
Xeven_c3_0 even_c3_0 even_c3_1 even_sel3 even_c4_0 vdd vss tap_mux
Xeven_c3_1 even_c3_3 vss vss even_c4_1 vdd vss tap_mux
Xeven_c4_0 even_c4_0 even_c4_1 even_sel4 even_c_root vdd vss tap_mux
Cw_even_c1_0 even_c1_0 vss 1f
Cw_even_c1_1 even_c1_1 vss 1f
Cw_even_c1_2 even_c1_2 vss 1f
Cw_even_c1_3 even_c1_3 vss 1f
Cw_even_c1_4 even_c1_4 vss 1f
Cw_even_c1_5 even_c1_5 vss 1f
Cw_even_c1_6 even_c1_6 vss 1f
Cw_even_c1_7 even_c1_7 vss 1f
Cw_even_c1_12 even_c1_12 vss 1f
Cw_even_c2_0 even_c2_0 vss 2f
Cw_even_c2_1 even_c2_1 vss 2f
Cw_even_c2_2 even_c2_2 vss 2f
Cw_even_c2_3 even_c2_3 vss 2f
Cw_even_c2_6 even_c2_6 vss 2f
Cw_even_c3_0 even_c3_0 vss 3f
Cw_even_c3_1 even_c3_1 vss 3f
Cw_even_c3_3 even_c3_3 vss 3f
Cw_even_c4_0 even_c4_0 vss 5f
Cw_even_c4_1 even_c4_1 vss 5f
Cw_even_c_root even_c_root vss 3f

* odd tree, in-phase rails
Xodd_t0_0 tap_c1 tap_c3 odd_sel0 odd_t1_0 vdd vss tap_mux
Xodd_t0_1 tap_c7 tap_c5 odd_sel0 odd_t1_1 vdd vss tap_mux
Xodd_t0_2 tap_c15 tap_c13 odd_sel0 odd_t1_2 vdd vss tap_mux
Xodd_t0_3 tap_c9 tap_c11 odd_sel0 odd_t1_3 vdd vss tap_mux
Xodd_t0_4 tap_c31 tap_c29 odd_sel0 odd_t1_4 vdd vss tap_mux
Xodd_t0_5 tap_c25 tap_c27 odd_sel0 odd_t1_5 vdd vss tap_mux
Xodd_t0_6 tap_c17 tap_c19 odd_sel0 odd_t1_6 vdd vss tap_mux
Xodd_t0_7 tap_c23 tap_c21 odd_sel0 odd_t1_7 vdd vss tap_mux
Xodd_t1_0 odd_t1_0 odd_t1_1 odd_sel1 odd_t2_0 vdd vss tap_mux
Xodd_t1_1 odd_t1_2 odd_t1_3 odd_sel1 odd_t2_1 vdd vss tap_mux
Xodd_t1_2 odd_t1_4 odd_t1_5 odd_sel1 odd_t2_2 vdd vss tap_mux
Xodd_t1_3 odd_t1_6 odd_t1_7 odd_sel1 odd_t2_3 vdd vss tap_mux
Xodd_t2_0 odd_t2_0 odd_t2_1 odd_sel2 odd_t3_0 vdd vss tap_mux
Xodd_t2_1 odd_t2_2 odd_t2_3 odd_sel2 odd_t3_1 vdd vss tap_mux
Xodd_t3_0 odd_t3_0 odd_t3_1 odd_sel3 odd_t4_0 vdd vss tap_mux
Xodd_t4_0 odd_t4_0 vss vss odd_t_root vdd vss tap_mux
Cw_odd_t1_0 odd_t1_0 vss 1f
Cw_odd_t1_1 odd_t1_1 vss 1f
Cw_odd_t1_2 odd_t1_2 vss 1f
Cw_odd_t1_3 odd_t1_3 vss 1f
Cw_odd_t1_4 odd_t1_4 vss 1f
Cw_odd_t1_5 odd_t1_5 vss 1f
Cw_odd_t1_6 odd_t1_6 vss 1f
Cw_odd_t1_7 odd_t1_7 vss 1f
Cw_odd_t2_0 odd_t2_0 vss 2f
Cw_odd_t2_1 odd_t2_1 vss 2f
Cw_odd_t2_2 odd_t2_2 vss 2f
Cw_odd_t2_3 odd_t2_3 vss 2f
Cw_odd_t3_0 odd_t3_0 vss 3f
Cw_odd_t3_1 odd_t3_1 vss 3f
Cw_odd_t4_0 odd_t4_0 vss 5f
Cw_odd_t_root odd_t_root vss 3f

* odd tree, complement rails
Xodd_c0_0 tap_t1 tap_t3 odd_sel0 odd_c1_0 vdd vss tap_mux
Xodd_c0_1 tap_t7 tap_t5 odd_sel0 odd_c1_1 vdd vss tap_mux
Xodd_c0_2 tap_t15 tap_t13 odd_sel0 odd_c1_2 vdd vss tap_mux
Xodd_c0_3 tap_t9 tap_t11 odd_sel0 odd_c1_3 vdd vss tap_mux
Xodd_c0_4 tap_t31 tap_t29 odd_sel0 odd_c1_4 vdd vss tap_mux
Xodd_c0_5 tap_t25 tap_t27 odd_sel0 odd_c1_5 vdd vss tap_mux
Xodd_c0_6 tap_t17 tap_t19 odd_sel0 odd_c1_6 vdd vss tap_mux
Xodd_c0_7 tap_t23 tap_t21 odd_sel0 odd_c1_7 vdd vss tap_mux
Xodd_c1_0 odd_c1_0 odd_c1_1 odd_sel1 odd_c2_0 vdd vss tap_mux
Xodd_c1_1 odd_c1_2 odd_c1_3 odd_sel1 odd_c2_1 vdd vss tap_mux
Xodd_c1_2 odd_c1_4 odd_c1_5 odd_sel1 odd_c2_2 vdd vss tap_mux
Xodd_c1_3 odd_c1_6 odd_c1_7 odd_sel1 odd_c2_3 vdd vss tap_mux
Xodd_c2_0 odd_c2_0 odd_c2_1 odd_sel2 odd_c3_0 vdd vss tap_mux
Xodd_c2_1 odd_c2_2 odd_c2_3 odd_sel2 odd_c3_1 vdd vss tap_mux
Xodd_c3_0 odd_c3_0 odd_c3_1 odd_sel3 odd_c4_0 vdd vss tap_mux
Xodd_c4_0 odd_c4_0 vss vss odd_c_root vdd vss tap_mux
Cw_odd_c1_0 odd_c1_0 vss 1f
Cw_odd_c1_1 odd_c1_1 vss 1f
Cw_odd_c1_2 odd_c1_2 vss 1f
Cw_odd_c1_3 odd_c1_3 vss 1f
Cw_odd_c1_4 odd_c1_4 vss 1f
Cw_odd_c1_5 odd_c1_5 vss 1f
Cw_odd_c1_6 odd_c1_6 vss 1f
Cw_odd_c1_7 odd_c1_7 vss 1f
Cw_odd_c2_0 odd_c2_0 vss 2f
Cw_odd_c2_1 odd_c2_1 vss 2f
Cw_odd_c2_2 odd_c2_2 vss 2f
Cw_odd_c2_3 odd_c2_3 vss 2f
Cw_odd_c3_0 odd_c3_0 vss 3f
Cw_odd_c3_1 odd_c3_1 vss 3f
Cw_odd_c4_0 odd_c4_0 vss 5f
Cw_odd_c_root odd_c_root vss 3f

* interpolator
Xfine even_t_root even_c_root odd_t_root odd_c_root weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 out_t out_c vdd vss fine_delay
.ends
