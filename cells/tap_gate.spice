* tap tree leaf: the tap passed inverted while its enable is high, high while it is low
.subckt tap_gate a en out vdd vss

* One tap a leaf, so an idle tap has no path to the selected one and the selected tap's edges
* do not depend on what its neighbours are doing. The tap devices sit next to the output.
XMP1 out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 0.5 n and 1.26 p: the tap load of the former tap_mux, so the unit keeps its delay
XMN1 out a down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2 down en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; five times the tap device, so the leaf falls about as fast as it rises; static, so the width costs no switching energy
XMP2 out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: only holds an unselected leaf high

* wire estimate
Cw_out out vss 0.3f ; drain strap
.ends
