* DQ preamplifier, PMOS input with poly loads
.subckt dq_receiver pad vref cal pbias outp outn vdd vss

* cal inverter
XMCP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pad switch, open in cal
XMSN pad calb gpad vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5/0.15: about 100 ohm at 0.15 V, 10 to 11 ps into the pair's gate at ss
XMSP pad cal gpad vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie to vref in cal
XMTN vref cal gpad vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP vref calb gpad vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The vref input goes through a copy of the pad switch held on, so both gates see the same series RC.
XMRN vref vdd gref vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRP vref vss gref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=38 m=38 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 38 bias units, 0.87 mA
XM1 outn gpad tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 40/0.15: 6 um2, gain 2.1 at ff; shared drains keep outn light
XM2 outp gref tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* loads
XR1 outn vss vss sky130_fd_pr__res_high_po_1p41 l=3.8 ; 1.1k, 0.5 V common mode
XR2 outp vss vss sky130_fd_pr__res_high_po_1p41 l=3.8
Cw1 outp vss 3f ; wire estimate
Cw2 outn vss 3f ; wire estimate

.ends dq_receiver
