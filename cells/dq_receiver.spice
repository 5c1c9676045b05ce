* DQ preamplifier, PMOS input with poly loads
.subckt dq_receiver pad vref cal pbias outp outn vdd vss

* cal inverter
XMCP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pad switch, open in cal
XMSN pad calb gpad vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 250 ohm at 0.15 V
XMSP pad cal gpad vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie to vref in cal
XMTN vref cal gpad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP vref calb gpad vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The vref input goes through a copy of the pad switch held on, so both gates see the same series RC.
XMRN vref vdd gref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP vref vss gref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=38 m=38 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 38 bias units, 0.87 mA
XM1 outn gpad tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 mult=4 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 9.6 um2 for offset
XM2 outp gref tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 mult=4 m=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loads
XR1 outn vss vss sky130_fd_pr__res_high_po_1p41 l=3.8 ; 1.1k, 0.5 V common mode
XR2 outp vss vss sky130_fd_pr__res_high_po_1p41 l=3.8
Cw1 outp vss 3f ; wire estimate
Cw2 outn vss 3f ; wire estimate

.ends dq_receiver
