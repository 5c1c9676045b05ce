* static inverter for the select decoders
.subckt logic_inv a out vdd vss
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; kit minimum: moves only while the strobe is idle
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
