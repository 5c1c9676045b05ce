* receiver bias, constant-gm PMOS reference
.subckt bias pbias nbias vdd vss

* core loop
XMP1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror master for every tail
XMP2 nbias pbias src src sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; K=4 sets gm = 1/Rs
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRS vdd src vss sky130_fd_pr__res_high_po_0p69 l=12 ; about 6k

* start-up
* The injector pulls nbias up while pbias sits near vdd after power-up. Its gate ends about 0.4 V below its
* source, so it draws nothing in operation.
XMS1 vdd pbias nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The receiver tails hang about 1.4 pF on pbias, far more than the core current can slew in a few ns. The
* replica below compares the pbias current with half the nbias current and pulls pbias down hard until the
* replica wins, which happens a few tens of mV short of the final value.
XMS2 sense pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 sense nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half the core current
XMS4 kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS5 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS6 pbias kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wires
Cw1 pbias vss 20f ; wire estimate, pbias across the byte's receivers
Cw2 nbias vss 2f ; wire estimate
Cw3 src vss 1f ; wire estimate
Cw4 kick vss 1f ; wire estimate

.ends bias
