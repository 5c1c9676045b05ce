* tap tree merge, the idle input rests high
.subckt tap_nand2 a b out vdd vss

* pull-down in two mirrored stacks, so either input sees the same stack
XMN1 out a down_ab vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 0.5 a device, 1.0 a stack pair, against a 1.5 pull-up: rise and fall within a few ps in the tree
XMN2 down_ab b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN3 out b down_ba vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4 down_ba a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimate
Cw_out out vss 0.5f ; drain strap
.ends
