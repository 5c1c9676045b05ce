* per-bit deskew line, 8 coarse taps and an eight-step interpolator
.subckt deskew_delay in g0 g1 g2 f1 f2 f3 f4 f5 f6 f7 out vdd vss

* rails
Xsplit in in_t in_c vdd vss rail_splitter

* The code latches hang on a unit of their own, which gives in_t and in_c equal loads.
* Their clock follows in_t one unit later.
Xclock in_t in_c latch_clk_b latch_clk vdd vdd vss delay_unit

* code latches
Xlatch_g0 g0 latch_clk sel0 vdd vss code_latch
Xlatch_g1 g1 latch_clk sel1 vdd vss code_latch
Xlatch_g2 g2 latch_clk sel2 vdd vss code_latch
Xlatch_f1 f1 latch_clk fine1 vdd vss code_latch
Xlatch_f2 f2 latch_clk fine2 vdd vss code_latch
Xlatch_f3 f3 latch_clk fine3 vdd vss code_latch
Xlatch_f4 f4 latch_clk fine4 vdd vss code_latch
Xlatch_f5 f5 latch_clk fine5 vdd vss code_latch
Xlatch_f6 f6 latch_clk fine6 vdd vss code_latch
Xlatch_f7 f7 latch_clk fine7 vdd vss code_latch

* unit enables, groups of four as in the strobe line
Xcoarse_lt2 sel1 vdd sel2 coarse_lt2 vdd vss tap_mux
Xcoarse_ge2 coarse_lt2 vss vss coarse_ge2 vdd vss tap_mux
Xcoarse_ge6 vdd sel1 sel2 coarse_ge6 vdd vss tap_mux

* coarse line, every even unit with its rails crossed as in the strobe line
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

* the last taps see the same next-unit load as every other tap
Xunit_end tap_c7 tap_t7 end_c end_t coarse_ge6 vdd vss delay_unit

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

* True tap tree. Leaf address a carries tap k = gray_inverse(a), so the select bits are the
* Gray code bits and a +1 code step flips one select. The true tap of k is tap_t for even k
* and tap_c for odd k, so every leaf has the same polarity.
Xtrue0_0 tap_t0 tap_c1 sel0 true1_0 vdd vss tap_mux
Xtrue0_1 tap_c3 tap_t2 sel0 true1_1 vdd vss tap_mux
Xtrue0_2 tap_c7 tap_t6 sel0 true1_2 vdd vss tap_mux
Xtrue0_3 tap_t4 tap_c5 sel0 true1_3 vdd vss tap_mux
Xtrue1_0 true1_0 true1_1 sel1 true2_0 vdd vss tap_mux
Xtrue1_1 true1_2 true1_3 sel1 true2_1 vdd vss tap_mux
Xtrue2_0 true2_0 true2_1 sel2 true_root vdd vss tap_mux
Cw17 true1_0 vss 1f ; wire estimate
Cw18 true1_1 vss 1f ; wire estimate
Cw19 true1_2 vss 1f ; wire estimate
Cw20 true1_3 vss 1f ; wire estimate
Cw21 true2_0 vss 2f ; wire estimate
Cw22 true2_1 vss 2f ; wire estimate
Cw23 true_root vss 3f ; wire estimate

* complement tap tree, same wiring on the other rail
Xcomp0_0 tap_c0 tap_t1 sel0 comp1_0 vdd vss tap_mux
Xcomp0_1 tap_t3 tap_c2 sel0 comp1_1 vdd vss tap_mux
Xcomp0_2 tap_t7 tap_c6 sel0 comp1_2 vdd vss tap_mux
Xcomp0_3 tap_c4 tap_t5 sel0 comp1_3 vdd vss tap_mux
Xcomp1_0 comp1_0 comp1_1 sel1 comp2_0 vdd vss tap_mux
Xcomp1_1 comp1_2 comp1_3 sel1 comp2_1 vdd vss tap_mux
Xcomp2_0 comp2_0 comp2_1 sel2 comp_root vdd vss tap_mux
Cw24 comp1_0 vss 1f ; wire estimate
Cw25 comp1_1 vss 1f ; wire estimate
Cw26 comp1_2 vss 1f ; wire estimate
Cw27 comp1_3 vss 1f ; wire estimate
Cw28 comp2_0 vss 2f ; wire estimate
Cw29 comp2_1 vss 2f ; wire estimate
Cw30 comp_root vss 3f ; wire estimate

* interpolator
Xfine true_root comp_root fine1 fine2 fine3 fine4 fine5 fine6 fine7 out vdd vss fine_delay
.ends
