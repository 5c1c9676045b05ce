* per-bit deskew line, 9 taps on two rails, four tap trees and an interpolator
.subckt deskew_delay in_t in_c e0 e1 e2 o0 o1
+ f1 f2 f3 f4 f5 f6 f7 f8 out_t out_c vdd vss

* The code latches hang on a unit of their own, which gives in_t and in_c equal loads.
* Their clock follows in_t one unit later, so they load while the line is idle.
Xclock in_t in_c latch_clk_b latch_clk vdd vdd vss delay_unit

* code latches
Xlatch_e0 e0 latch_clk even_sel0 vdd vss code_latch
Xlatch_e1 e1 latch_clk even_sel1 vdd vss code_latch
Xlatch_e2 e2 latch_clk even_sel2 vdd vss code_latch
Xlatch_o0 o0 latch_clk odd_sel0 vdd vss code_latch
Xlatch_o1 o1 latch_clk odd_sel1 vdd vss code_latch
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
Xeven_lo0 even_selb1 even_selb0 even_lo_b0 vdd vss logic_nand2
Xeven_lo1 even_selb1 even_sel0 even_lo_b1 vdd vss logic_nand2
Xeven_lo2 even_sel1 even_selb0 even_lo_b2 vdd vss logic_nand2
Xeven_lo3 even_sel1 even_sel0 even_lo_b3 vdd vss logic_nand2
Xeven_en0 even_lo_b0 even_sel2 even_en0 vdd vss logic_nor2
Xeven_en1 even_lo_b1 even_sel2 even_en1 vdd vss logic_nor2
Xeven_en2 even_lo_b3 even_sel2 even_en2 vdd vss logic_nor2
Xeven_en3 even_lo_b2 even_sel2 even_en3 vdd vss logic_nor2
Xeven_en4 even_lo_b2 even_selb2 even_en4 vdd vss logic_nor2

* odd tree's select decoder
Xodd_selb0 odd_sel0 odd_selb0 vdd vss logic_inv
Xodd_selb1 odd_sel1 odd_selb1 vdd vss logic_inv
Xodd_en0 odd_sel1 odd_sel0 odd_en0 vdd vss logic_nor2
Xodd_en1 odd_sel1 odd_selb0 odd_en1 vdd vss logic_nor2
Xodd_en2 odd_selb1 odd_selb0 odd_en2 vdd vss logic_nor2
Xodd_en3 odd_selb1 odd_sel0 odd_en3 vdd vss logic_nor2

* The unit group enables come from the odd select as in the strobe line.
Xcoarse_ge2 odd_en0 coarse_ge2 vdd vss enable_driver
Xgroup_lt6 odd_en3 group_lt6 vdd vss logic_inv
Xcoarse_ge6 group_lt6 coarse_ge6 vdd vss enable_driver

* decoder wires, a leaf enable across both trees of its kind, a group enable along four units
Cw_even_selb0 even_selb0 vss 1f
Cw_even_selb1 even_selb1 vss 1f
Cw_even_selb2 even_selb2 vss 1f
Cw_even_lo_b0 even_lo_b0 vss 1f
Cw_even_lo_b1 even_lo_b1 vss 1f
Cw_even_lo_b2 even_lo_b2 vss 1f
Cw_even_lo_b3 even_lo_b3 vss 1f
Cw_even_en0 even_en0 vss 3f
Cw_even_en1 even_en1 vss 3f
Cw_even_en2 even_en2 vss 3f
Cw_even_en3 even_en3 vss 3f
Cw_even_en4 even_en4 vss 3f
Cw_odd_selb0 odd_selb0 vss 1f
Cw_odd_selb1 odd_selb1 vss 1f
Cw_odd_en0 odd_en0 vss 3f
Cw_odd_en1 odd_en1 vss 3f
Cw_odd_en2 odd_en2 vss 3f
Cw_odd_en3 odd_en3 vss 3f
Cw_coarse_ge2 coarse_ge2 vss 5f
Cw_group_lt6 group_lt6 vss 1f
Cw_coarse_ge6 coarse_ge6 vss 5f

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

* unit 8
Xunit8 tap_c7 tap_t7 tap_c8 tap_t8 coarse_ge6 vdd vss delay_unit
* the late tap sees the same next-unit load as every other tap
Xunit_end tap_t8 tap_c8 end_t end_c coarse_ge6 vdd vss delay_unit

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

* Tap trees. Leaf j of an even tree is tap 2j and of an odd tree tap 2j+1, in line order. Every
* unit inverts, so the in-phase rail of an odd tap is its tap_c. Each tap has a gated leaf of its own,
* followed by NAND3, NOR2, NAND2 and NOR2 levels, and an idle input rests at its gate's
* non-controlling level (high into a NAND, low into a NOR). Spare inputs are tied to that level, so
* every path has 3 inverting levels, each gate loaded by one gate of the next level.
* The interpolator sits between the four roots, so a root wire is short.
* even tree, in-phase rails
Xeven_t0_0 tap_t0 even_en0 even_t1_0 vdd vss tap_gate
Xeven_t0_1 tap_t2 even_en1 even_t1_1 vdd vss tap_gate
Xeven_t0_2 tap_t4 even_en2 even_t1_2 vdd vss tap_gate
Xeven_t0_3 tap_t6 even_en3 even_t1_3 vdd vss tap_gate
Xeven_t0_4 tap_t8 even_en4 even_t1_4 vdd vss tap_gate
Xeven_t1_0 even_t1_0 even_t1_1 even_t1_2 even_t2_0 vdd vss tap_nand3
Xeven_t1_1 even_t1_3 even_t1_4 vdd even_t2_1 vdd vss tap_nand3
Xeven_t2_0 even_t2_0 even_t2_1 even_t_root vdd vss tap_nor2
Cw_even_t1_0 even_t1_0 vss 1f
Cw_even_t1_1 even_t1_1 vss 1f
Cw_even_t1_2 even_t1_2 vss 1f
Cw_even_t1_3 even_t1_3 vss 1f
Cw_even_t1_4 even_t1_4 vss 1f
Cw_even_t2_0 even_t2_0 vss 2f
Cw_even_t2_1 even_t2_1 vss 2f
Cw_even_t_root even_t_root vss 3f

* even tree, complement rails
Xeven_c0_0 tap_c0 even_en0 even_c1_0 vdd vss tap_gate
Xeven_c0_1 tap_c2 even_en1 even_c1_1 vdd vss tap_gate
Xeven_c0_2 tap_c4 even_en2 even_c1_2 vdd vss tap_gate
Xeven_c0_3 tap_c6 even_en3 even_c1_3 vdd vss tap_gate
Xeven_c0_4 tap_c8 even_en4 even_c1_4 vdd vss tap_gate
Xeven_c1_0 even_c1_0 even_c1_1 even_c1_2 even_c2_0 vdd vss tap_nand3
Xeven_c1_1 even_c1_3 even_c1_4 vdd even_c2_1 vdd vss tap_nand3
Xeven_c2_0 even_c2_0 even_c2_1 even_c_root vdd vss tap_nor2
Cw_even_c1_0 even_c1_0 vss 1f
Cw_even_c1_1 even_c1_1 vss 1f
Cw_even_c1_2 even_c1_2 vss 1f
Cw_even_c1_3 even_c1_3 vss 1f
Cw_even_c1_4 even_c1_4 vss 1f
Cw_even_c2_0 even_c2_0 vss 2f
Cw_even_c2_1 even_c2_1 vss 2f
Cw_even_c_root even_c_root vss 3f

* odd tree, in-phase rails
Xodd_t0_0 tap_c1 odd_en0 odd_t1_0 vdd vss tap_gate
Xodd_t0_1 tap_c3 odd_en1 odd_t1_1 vdd vss tap_gate
Xodd_t0_2 tap_c5 odd_en2 odd_t1_2 vdd vss tap_gate
Xodd_t0_3 tap_c7 odd_en3 odd_t1_3 vdd vss tap_gate
Xodd_t1_0 odd_t1_0 odd_t1_1 odd_t1_2 odd_t2_0 vdd vss tap_nand3
Xodd_t1_1 odd_t1_3 vdd vdd odd_t2_1 vdd vss tap_nand3
Xodd_t2_0 odd_t2_0 odd_t2_1 odd_t_root vdd vss tap_nor2
Cw_odd_t1_0 odd_t1_0 vss 1f
Cw_odd_t1_1 odd_t1_1 vss 1f
Cw_odd_t1_2 odd_t1_2 vss 1f
Cw_odd_t1_3 odd_t1_3 vss 1f
Cw_odd_t2_0 odd_t2_0 vss 2f
Cw_odd_t2_1 odd_t2_1 vss 2f
Cw_odd_t_root odd_t_root vss 3f

* odd tree, complement rails
Xodd_c0_0 tap_t1 odd_en0 odd_c1_0 vdd vss tap_gate
Xodd_c0_1 tap_t3 odd_en1 odd_c1_1 vdd vss tap_gate
Xodd_c0_2 tap_t5 odd_en2 odd_c1_2 vdd vss tap_gate
Xodd_c0_3 tap_t7 odd_en3 odd_c1_3 vdd vss tap_gate
Xodd_c1_0 odd_c1_0 odd_c1_1 odd_c1_2 odd_c2_0 vdd vss tap_nand3
Xodd_c1_1 odd_c1_3 vdd vdd odd_c2_1 vdd vss tap_nand3
Xodd_c2_0 odd_c2_0 odd_c2_1 odd_c_root vdd vss tap_nor2
Cw_odd_c1_0 odd_c1_0 vss 1f
Cw_odd_c1_1 odd_c1_1 vss 1f
Cw_odd_c1_2 odd_c1_2 vss 1f
Cw_odd_c1_3 odd_c1_3 vss 1f
Cw_odd_c2_0 odd_c2_0 vss 2f
Cw_odd_c2_1 odd_c2_1 vss 2f
Cw_odd_c_root odd_c_root vss 3f

* interpolator
Xfine even_t_root even_c_root odd_t_root odd_c_root weight1 weight2 weight3 weight4 weight5 weight6 weight7 weight8 out_t out_c vdd vss fine_delay
.ends
