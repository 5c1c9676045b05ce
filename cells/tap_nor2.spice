* tap tree merge, the idle input rests low
.subckt tap_nor2 a b out vdd vss

* pull-down
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 ; 0.62 against a 2.52 pull-up stack pair: rise and fall within a few ps in the tree
XMN2 out b vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82

* pull-up in two mirrored stacks, so either input sees the same stack
XMP1 up_ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP2 out b up_ab vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP3 up_ba b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP4 out a up_ba vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* wire estimate
Cw_out out vss 0.5f ; drain strap
.ends
