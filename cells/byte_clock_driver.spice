* byte clock driver, one for ck4 and one for ck4b
.subckt byte_clock_driver in out vdd vss

XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5/3.5: about 7 fF on the divider flop's q, a fanout of four into the output stage
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 6/15: ck4b carries 64 flop clocks and 40 fF of wire (about 170 fF), 20-80 % edges of 70 to 85 ps at tt
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; p/n of 2.5 for equal edges

* wires
Cw1 mid vss 1f ; wire estimate
.ends
