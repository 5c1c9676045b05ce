* DQS receiver, PMOS input, trimmed, two-rail CMOS out
.subckt dqs_receiver dqs_t dqs_c vref cal t0 t1 t2 t3 t4 pbias strobe_t strobe_c vdd vss

* cal inverter
XMCP calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pad switches, open in cal
XMSTN dqs_t calb gt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSTP dqs_t cal gt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSCN dqs_c calb gc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSCP dqs_c cal gc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tie to vref in cal
XMTTN vref cal gt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTTP vref calb gt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCN vref cal gc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTCP vref calb gc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
XMT1 tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=11 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 11 units, 0.25 mA
XM1 an gt tail1 tail1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 2.4 um2, about 4 mV sigma
XM2 ap gc tail1 tail1 sky130_fd_pr__pfet_01v8 w=8 l=0.15 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR1 an vss vss sky130_fd_pr__res_high_po_1p41 l=6 ; 1.6k
XR2 ap vss vss sky130_fd_pr__res_high_po_1p41 l=6
Cw1 an vss 2f ; wire estimate
Cw2 ap vss 2f ; wire estimate

* trim inverters
XMI0P t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI0N t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI1P t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI1N t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI2N t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI3P t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI3N t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI4P t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMI4N t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trim current DAC
* Each bit steers its binary-weighted current into the dqs_t side (an) when set and into the dqs_c side
* (ap) when clear. The fixed unit on ap makes code 16 balanced and a higher code raises the threshold.
XMU0 u0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=2 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; two devices a unit, about 2 uA, l=1.8 keeps the step above 3 mV at ss
XMU1 u1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2 u2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=8 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU3 u3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=16 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU4 u4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=32 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMUF ap pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=2 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD0N an t0b u0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD0P ap t0 u0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1N an t1b u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD1P ap t1 u1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2N an t2b u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2P ap t2 u2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD3N an t3b u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 29 uA
XMD3P ap t3 u3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMD4N an t4b u4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84 ; 58 uA
XMD4P ap t4 u4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.84 ps=3.84

* hysteresis
* Three trim units follow the rails, into ap while strobe_t is high and into an while it is low, so the
* trip point moves away from the present level. cal turns the source off, so that calibration finds the
* centre between the two trip points.
XMH hsrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 mult=6 m=6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; three units, 1.5 trim steps of the hysteresis
XMHC hcur cal hsrc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.1 V drop, the source keeps its current
XMHN an strobe_t hcur vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small gate load on the rails
XMHP ap strobe_c hcur vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* second stage, one mirror amplifier per rail
XMT2 tail2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=7 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 da ap tail2 tail2 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA2 xt an tail2 tail2 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA3 da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; w=2 brings the balance level near the drivers' trip, l=0.3 starves it at ss
XMA4 xt da vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 tail3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=7 m=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 db an tail3 tail3 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2 xc ap tail3 tail3 sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3 db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 xc db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers
XMP5 strobe_t xc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN5 strobe_t xc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP6 strobe_c xt vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN6 strobe_c xt vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower assist
* Each rail also follows the opposite amplifier through a complementary source follower, so both of its edges
* get help from both amplifiers. This evens out the push and mirror speeds of the amplifiers.
XMF1 vdd xt strobe_t vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2 vss xt strobe_t vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF3 vdd xc strobe_c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4 vss xc strobe_c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail latch
* A weak cross-coupled pair keeps the two rails complementary and gives most of the hysteresis. Without
* it both rails rest near 0.17 V around balance, where neither is a logic level. It is powered off while
* cal is asserted, so that calibration sees no hysteresis.
XMLH lvdd cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 4 mV drop
XMLF lvss calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 4 mV drop
XMLP1 strobe_t strobe_c lvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.42 left both rails low within +-8 mV at tt
XMLN1 strobe_t strobe_c lvss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, the rails rest low at balance
XMLP2 strobe_c strobe_t lvdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMLN2 strobe_c strobe_t lvss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

Cw3 strobe_t vss 3f ; wire estimate
Cw4 strobe_c vss 3f ; wire estimate

.ends dqs_receiver
