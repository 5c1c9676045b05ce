* inverting 2:1 tap selector, both branches identical
.subckt tap_mux in0 in1 sel out vdd vss

* select inverter
XMN1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* branch 0, on while sel low
* The pull-down stacks are low-threshold. With standard nfets a level fell about 30 ps late at
* ss, the trees' outputs ran 557 ps high in a period, and a first strobe pulse shrank by about
* 130 ps through five levels, so the complement trees lost it.
XMP2 pull0 in0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 1.26 against 0.42 lvt stacks: equal rise and fall at ss as at tt
XMP3 out sel pull0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN3 out selb push0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2 push0 in0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* branch 1, on while sel high
XMP4 pull1 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMP5 out selb pull1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMN5 out sel push1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 push1 in1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
Cw_out out vss 0.5f ; strap joining both branches
Cw_selb selb vss 0.3f
.ends
