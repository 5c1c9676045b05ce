* Behavioural stand-ins of the lane's blocks, same names and ports as cells/ and hier/, typical corner only

.subckt pad_esd pad vdd vss
cpad pad vss 200f
.ends pad_esd

.subckt termination pad en vss
bleg pad vss i = v(pad) / 60 * (v(en) > 0.9 ? 1 : 0)
.ends termination

.subckt bias pbias nbias vdd vss
rp1 vdd pbias 10k
rp2 pbias vss 10k
rn1 vdd nbias 10k
rn2 nbias vss 10k
.ends bias

.subckt vref_ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 vref vdd vss
bcode code vss v = (v(sel0) > 0.9) + 2 * (v(sel1) > 0.9) + 4 * (v(sel2) > 0.9) + 8 * (v(sel3) > 0.9)
+ + 16 * (v(sel4) > 0.9) + 32 * (v(sel5) > 0.9) + 64 * (v(sel6) > 0.9)
bref vref vss v = 0.05 + 0.4 / 127 * v(code)
.ends vref_ladder

* gain 3 about the reference, soft limit at 0.25 V, one pole at 2 GHz
.subckt dq_receiver pad vref cal pbias outp outn vdd vss
bgain raw vss v = 0.25 * tanh(3 * (v(pad) - v(vref)) / 0.25)
rpole raw pole 1k
cpole pole vss 79.6f
bp outp vss v = 0.5 + v(pole) / 2
bn outn vss v = 0.5 - v(pole) / 2
.ends dq_receiver

.subckt dqs_receiver dqs_t dqs_c vref cal t0 t1 t2 t3 t4 pbias strobe_t strobe_c vdd vss
bcomp raw vss v = 0.9 * (1 + tanh((v(dqs_t) - v(dqs_c)) / 0.01))
rpole raw pole 1k
cpole pole vss 20f
bt strobe_t vss v = v(pole)
bc strobe_c vss v = 1.8 - v(pole)
.ends dqs_receiver

.subckt tap_mux in0 in1 sel out vdd vss
bmux out vss v = v(sel) > 0.9 ? v(in1) : v(in0)
.ends tap_mux

* delay lines: one lossless line each, its delay set from the codes by the deck (strobe_td, deskew_td)
.subckt strobe_delay in_t in_c g0 g1 g2 g3 g4 f1 f2 f3 f4 f5 f6 f7 out vdd vss
tline in_t vss far vss z0=50 td={strobe_td}
rend far vss 50
bout out vss v = v(far)
.ends strobe_delay

.subckt deskew_delay in g0 g1 g2 f1 f2 f3 f4 f5 f6 f7 out vdd vss
tline in vss far vss z0=50 td={deskew_td}
rend far vss 50
bout out vss v = v(far)
.ends deskew_delay

.subckt clock_buffer in even odd vdd vss
be even vss v = v(in)
bo odd vss v = 1.8 - v(in)
.ends clock_buffer

* slicer: a comparator sampled by a flip-flop on the clock's rising edge, 60 ps clock to q
.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss
bdecide decide vss v = v(inp) > v(inn) ? 1 : 0
adecide [decide clk] [ddecide dclk] toggle_adc
aflop ddecide dclk NULL NULL dq dqb flop_model
aout [dq dqb] [q qb] level_dac
.ends slicer

* divider: 500 MHz on both strobe edges, 250 MHz on the falling 500 MHz edge, 125 MHz word clock
.subckt divider in rst ck2 ck2b ck2q ck2qb ck4 ck4b rxclk vdd vss
ain [in rst] [din drst] toggle_adc
a2 d2b din NULL drst d2 d2b flop_model
ainb din dinb inverter_model
a2q d2 dinb NULL drst d2q d2qb flop_model
a4 d4b d2b NULL drst d4 d4b flop_model
a8 d8b d4 NULL drst d8 d8b flop_model
aout [d2 d2b d2q d2qb d4 d4b d8] [ck2 ck2b ck2q ck2qb ck4 ck4b rxclk] level_dac
.ends divider

* demux: each stream into two on its own 500 MHz phases, then both into a word at the 250 MHz edges
.subckt demux de do ck2 ck2b ck2q ck2qb ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd vss
ain [de do ck2 ck2b ck2q ck2qb ck4 ck4b] [dde ddo dck2 dck2b dck2q dck2qb dck4 dck4b] toggle_adc
ae0 dde dck2 NULL NULL e0 NULL flop_model
ae1 dde dck2b NULL NULL e1 NULL flop_model
ae1r e1 dck2 NULL NULL e1r NULL flop_model
ao0 ddo dck2q NULL NULL o0 NULL flop_model
ao1 ddo dck2qb NULL NULL o1 NULL flop_model
ao1r o1 dck2q NULL NULL o1r NULL flop_model
ap0 e1r dck4 NULL NULL p0 NULL flop_model
ap1 o1r dck4 NULL NULL p1 NULL flop_model
ap2 e0 dck4 NULL NULL p2 NULL flop_model
ap3 o0 dck4 NULL NULL p3 NULL flop_model
aw0 p0 dck4b NULL NULL w0 NULL flop_model
aw1 p1 dck4b NULL NULL w1 NULL flop_model
aw2 p2 dck4b NULL NULL w2 NULL flop_model
aw3 p3 dck4b NULL NULL w3 NULL flop_model
aw4 e1r dck4b NULL NULL w4 NULL flop_model
aw5 o1r dck4b NULL NULL w5 NULL flop_model
aw6 e0 dck4b NULL NULL w6 NULL flop_model
aw7 o0 dck4b NULL NULL w7 NULL flop_model
aout [w0 w1 w2 w3 w4 w5 w6 w7] [rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7] level_dac
.ends demux

.model toggle_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model flop_model d_dff(clk_delay=60e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12
+ fall_delay=1e-12)
.model inverter_model d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model level_dac dac_bridge(out_low=0 out_high=1.8 t_rise=40e-12 t_fall=40e-12)
