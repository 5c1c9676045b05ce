* the seven other lanes of a byte on the shared nets, powered from a supply of their own
* Written by hier/byte.tcl from cells/flop.spice and cells/delay_unit.spice; edit those, not this.

* The kit's device models are copied for every MOSFET, about 0.85 MB each, so the seven lanes'
* loads are lumped: one copy of a cell with every device n times as wide in n fingers behaves as n
* copies in the same state (tests/test_byte_loads.py runs four flops against one lumped flop).

.subckt byte_flop d clk q qb vdd vss n=1
XMC1n clock_n clk vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMC1p clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 ad={0.2436*n} as={0.2436*n} pd={2.26*n} ps={2.26*n} nf={n}
XMC2n clock_p clock_n vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMC2p clock_p clock_n vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 ad={0.2436*n} as={0.2436*n} pd={2.26*n} ps={2.26*n} nf={n}
XMT1n master clock_n d vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMT1p master clock_p d vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMM1n master_b master vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMM1p master_b master vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 ad={0.2436*n} as={0.2436*n} pd={2.26*n} ps={2.26*n} nf={n}
XMK1p1 master_up master_b vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK1p2 master clock_n master_up vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK1n2 master clock_p master_down vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK1n1 master_down master_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMT2n slave clock_p master_b vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMT2p slave clock_n master_b vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMS1n slave_b slave vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMS1p slave_b slave vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 ad={0.2436*n} as={0.2436*n} pd={2.26*n} ps={2.26*n} nf={n}
XMK2p1 slave_up slave_b vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK2p2 slave clock_p slave_up vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK2n2 slave clock_n slave_down vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMK2n1 slave_down slave_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMQn q slave vss vss sky130_fd_pr__nfet_01v8 w={0.64*n} l=0.15 ad={0.1856*n} as={0.1856*n} pd={1.86*n} ps={1.86*n} nf={n}
XMQp q slave vdd vdd sky130_fd_pr__pfet_01v8 w={1.28*n} l=0.15 ad={0.3712*n} as={0.3712*n} pd={3.14*n} ps={3.14*n} nf={n}
XMQBn qb slave_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={1.42*n} ps={1.42*n} nf={n}
XMQBp qb slave_b vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*n} l=0.15 ad={0.2436*n} as={0.2436*n} pd={2.26*n} ps={2.26*n} nf={n}
Cw1 clock_n vss {0.5e-15*n}
Cw2 clock_p vss {0.5e-15*n}
Cw3 master_b vss {0.3e-15*n}
Cw4 slave_b vss {0.3e-15*n}
.ends

.subckt byte_unit in_t in_c out_t out_c en vdd vss n=1
XMN5 en_b en vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMP5 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMP6 rail_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w={20*n} l=0.15 ad={5.8*n} as={5.8*n} pd={40.58*n} ps={40.58*n} nf={n}
XMN6 rail_n en vss vss sky130_fd_pr__nfet_01v8 w={8.4*n} l=0.15 ad={2.436*n} as={2.436*n} pd={17.38*n} ps={17.38*n} nf={n}
XMN1 out_t in_t rail_n vss sky130_fd_pr__nfet_01v8 w={0.97*n} l=0.15 ad={0.281*n} as={0.281*n} pd={2.52*n} ps={2.52*n} nf={n}
XMP1 out_t in_t rail_p vdd sky130_fd_pr__pfet_01v8 w={2.3*n} l=0.15 ad={0.667*n} as={0.667*n} pd={5.18*n} ps={5.18*n} nf={n}
XMN2 out_c in_c rail_n vss sky130_fd_pr__nfet_01v8 w={0.97*n} l=0.15 ad={0.281*n} as={0.281*n} pd={2.52*n} ps={2.52*n} nf={n}
XMP2 out_c in_c rail_p vdd sky130_fd_pr__pfet_01v8 w={2.3*n} l=0.15 ad={0.667*n} as={0.667*n} pd={5.18*n} ps={5.18*n} nf={n}
XMN3 out_c out_t vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMP3 out_c out_t vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMN4 out_t out_c vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMP4 out_t out_c vdd vdd sky130_fd_pr__pfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMN7 out_t en_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
XMN8 out_c vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.122*n} as={0.122*n} pd={1.42*n} ps={1.42*n} nf={n}
Cw_rail_p rail_p vss {1e-15*n}
Cw_rail_n rail_n vss {1e-15*n}
Cw_out_t out_t vss {0.5e-15*n}
Cw_out_c out_c vss {0.5e-15*n}
.ends

* Wire estimates: a byte of eight lanes at about 50 um pitch, so each shared net runs about 400 um
* further at about 0.09 fF/um.

* The shared strobe feeds seven more deskew lines. Each takes its first unit and the unit that
* clocks its code latches on both rails, and the first unit drives the second as in the line.
.subckt byte_strobe_loads shared shared_c vdd_byte vss
Xclock shared shared_c latch_b latch vdd_byte vdd_byte vss byte_unit n=7
Xunit0 shared_c shared tap_c0 tap_t0 vdd_byte vdd_byte vss byte_unit n=7
Xunit1 tap_t0 tap_c0 tap_t1 tap_c1 vdd_byte vdd_byte vss byte_unit n=7
Cw_shared shared vss 25f ; with the lane's own 10 fF, 35 fF across the byte
Cw_shared_c shared_c vss 25f
.ends

* ck4 clocks four stage-two flops of each lane and ck4b eight. The load flops toggle (d from their
* own qb), as data flops do under alternating bits.
.subckt byte_clock_loads ck4 ck4b vdd_byte vss
Xfirst first_n ck4 first first_n vdd_byte vss byte_flop n=28
Xsecond second_n ck4b second second_n vdd_byte vss byte_flop n=56
Cw_ck4 ck4 vss 35f
Cw_ck4b ck4b vss 35f
.ends
