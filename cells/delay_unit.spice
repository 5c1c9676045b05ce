* two-rail delay unit, one inverter a rail
.subckt delay_unit in_t in_c out_t out_c vdd vss

* rail inverters
XMN1 out_t in_t vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; 0.84/0.15 with the keeper: 50 ps tt, 40 ps ff
XMP1 out_t in_t vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 out_c in_c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 out_c in_c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled keeper
* The keeper is minimum size but still costs about 15 ps a unit, because its nfet fights
* each rising rail until the other rail falls. It also halves the ss to ff spread of the unit.
XMN3 out_c out_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 out_c out_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 out_t out_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 out_t out_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
