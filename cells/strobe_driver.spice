* shared strobe driver, one inverter a rail, rails crossed so the polarity is kept
.subckt strobe_driver in_t in_c out_t out_c vdd vss
XMN1 out_t in_c vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 ; 4.2/10.5: eight deskew lines, the divider and 35 fF of byte wire, about 110 fF a rail
XMP1 out_t in_c vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
XMN2 out_c in_t vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMP2 out_c in_t vdd vdd sky130_fd_pr__pfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
.ends
