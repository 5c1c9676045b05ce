* single-ended strobe to two rails
.subckt rail_splitter in out_t out_c vdd vss

* inverting rail
XMN1 out_c in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; same sizes as the pass gate: the two rails arrive within a few ps at tt
XMP1 out_c in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* pass rail
XMN2 in vdd out_t vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 in vss out_t vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
