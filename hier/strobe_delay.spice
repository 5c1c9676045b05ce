* strobe delay line, 32 coarse taps and an eight-step interpolator
.subckt strobe_delay in_t in_c g0 g1 g2 g3 g4 f1 f2 f3 f4 f5 f6 f7 out vdd vss

* The code latches hang on a unit of their own, which gives in_t and in_c equal loads.
* Their clock follows in_t one unit later.
Xclock in_t in_c latch_clk_b latch_clk vdd vdd vss delay_unit

* code latches
Xlatch_g0 g0 latch_clk sel0 vdd vss code_latch
Xlatch_g1 g1 latch_clk sel1 vdd vss code_latch
Xlatch_g2 g2 latch_clk sel2 vdd vss code_latch
Xlatch_g3 g3 latch_clk sel3 vdd vss code_latch
Xlatch_g4 g4 latch_clk sel4 vdd vss code_latch
Xlatch_f1 f1 latch_clk fine1 vdd vss code_latch
Xlatch_f2 f2 latch_clk fine2 vdd vss code_latch
Xlatch_f3 f3 latch_clk fine3 vdd vss code_latch
Xlatch_f4 f4 latch_clk fine4 vdd vss code_latch
Xlatch_f5 f5 latch_clk fine5 vdd vss code_latch
Xlatch_f6 f6 latch_clk fine6 vdd vss code_latch
Xlatch_f7 f7 latch_clk fine7 vdd vss code_latch

* Unit enables, one a group of four units, from the upper select bits through mux cells
* (tap_mux gives not(sel ? in1 : in0)). An enable for every unit would take about three times
* the cells to save at most three units.
Xlow3_lt2 sel1 vdd sel2 low3_lt2 vdd vss tap_mux
Xlow3_ge6 vdd sel1 sel2 low3_ge6 vdd vss tap_mux
Xlow4_ge2 low3_lt2 vss sel3 low4_ge2 vdd vss tap_mux
Xlow4_lt14 vss low3_lt2 sel3 low4_lt14 vdd vss tap_mux
Xlow4_lt6 low3_ge6 vdd sel3 low4_lt6 vdd vss tap_mux
Xlow4_ge10 vdd low3_ge6 sel3 low4_ge10 vdd vss tap_mux
Xlow4_lt2 low4_ge2 vss vss low4_lt2 vdd vss tap_mux
Xlow4_ge14 low4_lt14 vss vss low4_ge14 vdd vss tap_mux
Xlow4_ge6 low4_lt6 vss vss low4_ge6 vdd vss tap_mux
Xlow4_lt10 low4_ge10 vss vss low4_lt10 vdd vss tap_mux
Xcoarse_ge2 low4_lt2 vss sel4 coarse_ge2 vdd vss tap_mux
Xcoarse_ge6 low4_lt6 vss sel4 coarse_ge6 vdd vss tap_mux
Xcoarse_ge10 low4_lt10 vss sel4 coarse_ge10 vdd vss tap_mux
Xcoarse_ge14 low4_lt14 vss sel4 coarse_ge14 vdd vss tap_mux
Xcoarse_ge18 vdd low4_ge14 sel4 coarse_ge18 vdd vss tap_mux
Xcoarse_ge22 vdd low4_ge10 sel4 coarse_ge22 vdd vss tap_mux
Xcoarse_ge26 vdd low4_ge6 sel4 coarse_ge26 vdd vss tap_mux
Xcoarse_ge30 vdd low4_ge2 sel4 coarse_ge30 vdd vss tap_mux

* Coarse line. At coarse position k every group holding a unit up to k+2 runs, so taps k and k+1
* and the load of tap k+1 are live. A held unit rests with its cell's out_t low, and every even
* unit takes its rails crossed so that this is its idle level.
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

* the last taps see the same next-unit load as every other tap
Xunit_end tap_c31 tap_t31 end_c end_t coarse_ge30 vdd vss delay_unit

* tap wires
Cw1 tap_t0 vss 1.5f ; wire estimate
Cw2 tap_c0 vss 1.5f ; wire estimate
Cw3 tap_t1 vss 1.5f ; wire estimate
Cw4 tap_c1 vss 1.5f ; wire estimate
Cw5 tap_t2 vss 1.5f ; wire estimate
Cw6 tap_c2 vss 1.5f ; wire estimate
Cw7 tap_t3 vss 1.5f ; wire estimate
Cw8 tap_c3 vss 1.5f ; wire estimate
Cw9 tap_t4 vss 1.5f ; wire estimate
Cw10 tap_c4 vss 1.5f ; wire estimate
Cw11 tap_t5 vss 1.5f ; wire estimate
Cw12 tap_c5 vss 1.5f ; wire estimate
Cw13 tap_t6 vss 1.5f ; wire estimate
Cw14 tap_c6 vss 1.5f ; wire estimate
Cw15 tap_t7 vss 1.5f ; wire estimate
Cw16 tap_c7 vss 1.5f ; wire estimate
Cw17 tap_t8 vss 1.5f ; wire estimate
Cw18 tap_c8 vss 1.5f ; wire estimate
Cw19 tap_t9 vss 1.5f ; wire estimate
Cw20 tap_c9 vss 1.5f ; wire estimate
Cw21 tap_t10 vss 1.5f ; wire estimate
Cw22 tap_c10 vss 1.5f ; wire estimate
Cw23 tap_t11 vss 1.5f ; wire estimate
Cw24 tap_c11 vss 1.5f ; wire estimate
Cw25 tap_t12 vss 1.5f ; wire estimate
Cw26 tap_c12 vss 1.5f ; wire estimate
Cw27 tap_t13 vss 1.5f ; wire estimate
Cw28 tap_c13 vss 1.5f ; wire estimate
Cw29 tap_t14 vss 1.5f ; wire estimate
Cw30 tap_c14 vss 1.5f ; wire estimate
Cw31 tap_t15 vss 1.5f ; wire estimate
Cw32 tap_c15 vss 1.5f ; wire estimate
Cw33 tap_t16 vss 1.5f ; wire estimate
Cw34 tap_c16 vss 1.5f ; wire estimate
Cw35 tap_t17 vss 1.5f ; wire estimate
Cw36 tap_c17 vss 1.5f ; wire estimate
Cw37 tap_t18 vss 1.5f ; wire estimate
Cw38 tap_c18 vss 1.5f ; wire estimate
Cw39 tap_t19 vss 1.5f ; wire estimate
Cw40 tap_c19 vss 1.5f ; wire estimate
Cw41 tap_t20 vss 1.5f ; wire estimate
Cw42 tap_c20 vss 1.5f ; wire estimate
Cw43 tap_t21 vss 1.5f ; wire estimate
Cw44 tap_c21 vss 1.5f ; wire estimate
Cw45 tap_t22 vss 1.5f ; wire estimate
Cw46 tap_c22 vss 1.5f ; wire estimate
Cw47 tap_t23 vss 1.5f ; wire estimate
Cw48 tap_c23 vss 1.5f ; wire estimate
Cw49 tap_t24 vss 1.5f ; wire estimate
Cw50 tap_c24 vss 1.5f ; wire estimate
Cw51 tap_t25 vss 1.5f ; wire estimate
Cw52 tap_c25 vss 1.5f ; wire estimate
Cw53 tap_t26 vss 1.5f ; wire estimate
Cw54 tap_c26 vss 1.5f ; wire estimate
Cw55 tap_t27 vss 1.5f ; wire estimate
Cw56 tap_c27 vss 1.5f ; wire estimate
Cw57 tap_t28 vss 1.5f ; wire estimate
Cw58 tap_c28 vss 1.5f ; wire estimate
Cw59 tap_t29 vss 1.5f ; wire estimate
Cw60 tap_c29 vss 1.5f ; wire estimate
Cw61 tap_t30 vss 1.5f ; wire estimate
Cw62 tap_c30 vss 1.5f ; wire estimate
Cw63 tap_t31 vss 1.5f ; wire estimate
Cw64 tap_c31 vss 1.5f ; wire estimate

* True tap tree. Leaf address a carries tap k = gray_inverse(a), so the select bits are the
* Gray code bits and a +1 code step flips one select. The true tap of k is tap_t for even k
* and tap_c for odd k, so every leaf has the same polarity.
Xtrue0_0 tap_t0 tap_c1 sel0 true1_0 vdd vss tap_mux
Xtrue0_1 tap_c3 tap_t2 sel0 true1_1 vdd vss tap_mux
Xtrue0_2 tap_c7 tap_t6 sel0 true1_2 vdd vss tap_mux
Xtrue0_3 tap_t4 tap_c5 sel0 true1_3 vdd vss tap_mux
Xtrue0_4 tap_c15 tap_t14 sel0 true1_4 vdd vss tap_mux
Xtrue0_5 tap_t12 tap_c13 sel0 true1_5 vdd vss tap_mux
Xtrue0_6 tap_t8 tap_c9 sel0 true1_6 vdd vss tap_mux
Xtrue0_7 tap_c11 tap_t10 sel0 true1_7 vdd vss tap_mux
Xtrue0_8 tap_c31 tap_t30 sel0 true1_8 vdd vss tap_mux
Xtrue0_9 tap_t28 tap_c29 sel0 true1_9 vdd vss tap_mux
Xtrue0_10 tap_t24 tap_c25 sel0 true1_10 vdd vss tap_mux
Xtrue0_11 tap_c27 tap_t26 sel0 true1_11 vdd vss tap_mux
Xtrue0_12 tap_t16 tap_c17 sel0 true1_12 vdd vss tap_mux
Xtrue0_13 tap_c19 tap_t18 sel0 true1_13 vdd vss tap_mux
Xtrue0_14 tap_c23 tap_t22 sel0 true1_14 vdd vss tap_mux
Xtrue0_15 tap_t20 tap_c21 sel0 true1_15 vdd vss tap_mux
Xtrue1_0 true1_0 true1_1 sel1 true2_0 vdd vss tap_mux
Xtrue1_1 true1_2 true1_3 sel1 true2_1 vdd vss tap_mux
Xtrue1_2 true1_4 true1_5 sel1 true2_2 vdd vss tap_mux
Xtrue1_3 true1_6 true1_7 sel1 true2_3 vdd vss tap_mux
Xtrue1_4 true1_8 true1_9 sel1 true2_4 vdd vss tap_mux
Xtrue1_5 true1_10 true1_11 sel1 true2_5 vdd vss tap_mux
Xtrue1_6 true1_12 true1_13 sel1 true2_6 vdd vss tap_mux
Xtrue1_7 true1_14 true1_15 sel1 true2_7 vdd vss tap_mux
Xtrue2_0 true2_0 true2_1 sel2 true3_0 vdd vss tap_mux
Xtrue2_1 true2_2 true2_3 sel2 true3_1 vdd vss tap_mux
Xtrue2_2 true2_4 true2_5 sel2 true3_2 vdd vss tap_mux
Xtrue2_3 true2_6 true2_7 sel2 true3_3 vdd vss tap_mux
Xtrue3_0 true3_0 true3_1 sel3 true4_0 vdd vss tap_mux
Xtrue3_1 true3_2 true3_3 sel3 true4_1 vdd vss tap_mux
Xtrue4_0 true4_0 true4_1 sel4 true_root vdd vss tap_mux
Cw65 true1_0 vss 1f ; wire estimate
Cw66 true1_1 vss 1f ; wire estimate
Cw67 true1_2 vss 1f ; wire estimate
Cw68 true1_3 vss 1f ; wire estimate
Cw69 true1_4 vss 1f ; wire estimate
Cw70 true1_5 vss 1f ; wire estimate
Cw71 true1_6 vss 1f ; wire estimate
Cw72 true1_7 vss 1f ; wire estimate
Cw73 true1_8 vss 1f ; wire estimate
Cw74 true1_9 vss 1f ; wire estimate
Cw75 true1_10 vss 1f ; wire estimate
Cw76 true1_11 vss 1f ; wire estimate
Cw77 true1_12 vss 1f ; wire estimate
Cw78 true1_13 vss 1f ; wire estimate
Cw79 true1_14 vss 1f ; wire estimate
Cw80 true1_15 vss 1f ; wire estimate
Cw81 true2_0 vss 2f ; wire estimate
Cw82 true2_1 vss 2f ; wire estimate
Cw83 true2_2 vss 2f ; wire estimate
Cw84 true2_3 vss 2f ; wire estimate
Cw85 true2_4 vss 2f ; wire estimate
Cw86 true2_5 vss 2f ; wire estimate
Cw87 true2_6 vss 2f ; wire estimate
Cw88 true2_7 vss 2f ; wire estimate
Cw89 true3_0 vss 3f ; wire estimate
Cw90 true3_1 vss 3f ; wire estimate
Cw91 true3_2 vss 3f ; wire estimate
Cw92 true3_3 vss 3f ; wire estimate
Cw93 true4_0 vss 5f ; wire estimate
Cw94 true4_1 vss 5f ; wire estimate
Cw95 true_root vss 8f ; wire estimate

* complement tap tree, same wiring on the other rail
Xcomp0_0 tap_c0 tap_t1 sel0 comp1_0 vdd vss tap_mux
Xcomp0_1 tap_t3 tap_c2 sel0 comp1_1 vdd vss tap_mux
Xcomp0_2 tap_t7 tap_c6 sel0 comp1_2 vdd vss tap_mux
Xcomp0_3 tap_c4 tap_t5 sel0 comp1_3 vdd vss tap_mux
Xcomp0_4 tap_t15 tap_c14 sel0 comp1_4 vdd vss tap_mux
Xcomp0_5 tap_c12 tap_t13 sel0 comp1_5 vdd vss tap_mux
Xcomp0_6 tap_c8 tap_t9 sel0 comp1_6 vdd vss tap_mux
Xcomp0_7 tap_t11 tap_c10 sel0 comp1_7 vdd vss tap_mux
Xcomp0_8 tap_t31 tap_c30 sel0 comp1_8 vdd vss tap_mux
Xcomp0_9 tap_c28 tap_t29 sel0 comp1_9 vdd vss tap_mux
Xcomp0_10 tap_c24 tap_t25 sel0 comp1_10 vdd vss tap_mux
Xcomp0_11 tap_t27 tap_c26 sel0 comp1_11 vdd vss tap_mux
Xcomp0_12 tap_c16 tap_t17 sel0 comp1_12 vdd vss tap_mux
Xcomp0_13 tap_t19 tap_c18 sel0 comp1_13 vdd vss tap_mux
Xcomp0_14 tap_t23 tap_c22 sel0 comp1_14 vdd vss tap_mux
Xcomp0_15 tap_c20 tap_t21 sel0 comp1_15 vdd vss tap_mux
Xcomp1_0 comp1_0 comp1_1 sel1 comp2_0 vdd vss tap_mux
Xcomp1_1 comp1_2 comp1_3 sel1 comp2_1 vdd vss tap_mux
Xcomp1_2 comp1_4 comp1_5 sel1 comp2_2 vdd vss tap_mux
Xcomp1_3 comp1_6 comp1_7 sel1 comp2_3 vdd vss tap_mux
Xcomp1_4 comp1_8 comp1_9 sel1 comp2_4 vdd vss tap_mux
Xcomp1_5 comp1_10 comp1_11 sel1 comp2_5 vdd vss tap_mux
Xcomp1_6 comp1_12 comp1_13 sel1 comp2_6 vdd vss tap_mux
Xcomp1_7 comp1_14 comp1_15 sel1 comp2_7 vdd vss tap_mux
Xcomp2_0 comp2_0 comp2_1 sel2 comp3_0 vdd vss tap_mux
Xcomp2_1 comp2_2 comp2_3 sel2 comp3_1 vdd vss tap_mux
Xcomp2_2 comp2_4 comp2_5 sel2 comp3_2 vdd vss tap_mux
Xcomp2_3 comp2_6 comp2_7 sel2 comp3_3 vdd vss tap_mux
Xcomp3_0 comp3_0 comp3_1 sel3 comp4_0 vdd vss tap_mux
Xcomp3_1 comp3_2 comp3_3 sel3 comp4_1 vdd vss tap_mux
Xcomp4_0 comp4_0 comp4_1 sel4 comp_root vdd vss tap_mux
Cw96 comp1_0 vss 1f ; wire estimate
Cw97 comp1_1 vss 1f ; wire estimate
Cw98 comp1_2 vss 1f ; wire estimate
Cw99 comp1_3 vss 1f ; wire estimate
Cw100 comp1_4 vss 1f ; wire estimate
Cw101 comp1_5 vss 1f ; wire estimate
Cw102 comp1_6 vss 1f ; wire estimate
Cw103 comp1_7 vss 1f ; wire estimate
Cw104 comp1_8 vss 1f ; wire estimate
Cw105 comp1_9 vss 1f ; wire estimate
Cw106 comp1_10 vss 1f ; wire estimate
Cw107 comp1_11 vss 1f ; wire estimate
Cw108 comp1_12 vss 1f ; wire estimate
Cw109 comp1_13 vss 1f ; wire estimate
Cw110 comp1_14 vss 1f ; wire estimate
Cw111 comp1_15 vss 1f ; wire estimate
Cw112 comp2_0 vss 2f ; wire estimate
Cw113 comp2_1 vss 2f ; wire estimate
Cw114 comp2_2 vss 2f ; wire estimate
Cw115 comp2_3 vss 2f ; wire estimate
Cw116 comp2_4 vss 2f ; wire estimate
Cw117 comp2_5 vss 2f ; wire estimate
Cw118 comp2_6 vss 2f ; wire estimate
Cw119 comp2_7 vss 2f ; wire estimate
Cw120 comp3_0 vss 3f ; wire estimate
Cw121 comp3_1 vss 3f ; wire estimate
Cw122 comp3_2 vss 3f ; wire estimate
Cw123 comp3_3 vss 3f ; wire estimate
Cw124 comp4_0 vss 5f ; wire estimate
Cw125 comp4_1 vss 5f ; wire estimate
Cw126 comp_root vss 8f ; wire estimate

* interpolator
Xfine true_root comp_root fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd vss fine_delay
.ends
