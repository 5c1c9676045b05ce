* inverting driver of a unit group enable
.subckt enable_driver a out vdd vss
XMN1 out a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 1.5/3.0: four units' enables, about 40 fF of gate, in about 100 ps
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
