* StrongARM slicer, PMOS input, 5-bit current trim, NAND SR latch
.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss

* clock inversion
* The PMOS tail conducts while clkb is low, so the cell inverts clk to evaluate on its rising edge.
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast fall turns the tail on

* tail and input pair
XMT s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1 p1 inp s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20/0.15: 3 um2 for offset, short L for headroom at 0.65 V
XM2 p2 inn s vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20/0.15: 3 um2 for offset, short L for headroom at 0.65 V

* cross-coupled pairs
XM3 x1 x2 p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 x2 x1 p2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 x1 x2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset
XMR3 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim gate drivers
* Each gate line is driven locally with an NMOS sized to its weight. The tail swing kicks these lines
* through the trim gates, and equal kick on both sides keeps code 16 at zero.
XMI0P tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0N tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ0P ta0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ0N ta0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ1P ta1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ1N ta1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2P tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ2P ta2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ2N ta2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMI3P tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMJ3P ta3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ3N ta3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMI4P tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4N tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMJ4P ta4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ4N ta4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
XMHP th vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN th vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim current sources
* Each bit steers its binary weight of unit sources to p1 when set and to p2 when clear, so the trim
* current and the load on both nodes stay the same at every code. The fixed unit on p2 puts the zero on code 16.
XTA0 p1 tb0 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/1.1: about 7.7 mV a code
XTA1 p1 tb1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA2 p1 tb2 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA3 p1 tb3 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA4 p1 tb4 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB0 p2 ta0 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB1 p2 ta1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB2 p2 ta2 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB3 p2 ta3 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB4 p2 ta4 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTH p2 th s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
XMO1P y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1N y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2P y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2N y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch
XMQP1 q y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQP2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN1 q y2 nq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 qb y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 qb y1 nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 nb q vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Cwq q vss 2f ; wire estimate
Cwqb qb vss 2f ; wire estimate
.ends slicer
