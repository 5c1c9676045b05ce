* shared strobe driver, one inverter a rail, rails crossed so the polarity is kept
.subckt strobe_driver in_t in_c out_t out_c vdd vss
XMN1 out_t in_c vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; 6.3/15.75: eight deskew lines, the divider and 35 fF of byte wire with 20-80 % edges of about 70 ps at ss; twice as wide is slower through the interpolator
XMP1 out_t in_c vdd vdd sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 ad=4.568 as=4.568 pd=32.08 ps=32.08
XMN2 out_c in_t vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XMP2 out_c in_t vdd vdd sky130_fd_pr__pfet_01v8 w=15.75 l=0.15 ad=4.568 as=4.568 pd=32.08 ps=32.08
.ends
