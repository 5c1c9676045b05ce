* two-inverter delay on a flop clock
.subckt clock_delay in out vdd vss

XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.84: about 1.5 fF on the clock, like a flop
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.5 long channel: 146, 191 and 111 ps in all at tt, ss and ff into one flop clock
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw1 mid vss 0.5f ; wire estimate
.ends
