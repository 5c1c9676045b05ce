* Double-tail slicer with PMOS input stage, 5-bit current and capacitor trim, SR output latch
.subckt slicer inp inn clk t0 t1 t2 t3 t4 q qb vdd vss

* clock phases
* Both stages evaluate while clk is high. clkb switches the input stage, clkd releases the latch precharge.
XMCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/2: about 30 ps on clkb, 8 fF on clk
XMCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: drives the two precharge gates only
XMDN clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
XMT s clkb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/0.15: s settles within 0.2 V of vdd
XM1 d1 inp s vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 20/0.15: 3 um2 for offset, short L for current at 0.65 V in, ss
XM2 d2 inn s vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 20/0.15: as XM1
XMR1 d1 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: empties d within 100 ps of reset
XMR2 d2 clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch stage
XMO1 o1 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: precharge, small to keep o light
XMO2 o2 clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: regenerates in about 10 ps
XMP2 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 o1 o2 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: as XMP1
XMN2 o2 o1 m2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1 m1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: fires once d passes about 0.5 V
XMI2 m2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trim decode
* Codes above 16 switch current onto d1 and capacitance onto d2, which raises the threshold. Codes below 16
* do the reverse and code 16 has no unit on. The last inverter of each enable is sized to its weight because
* the rise of s kicks the unit gates, and an equal kick per unit keeps the steps even across the major carries.
XKI0P tn0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size, static logic
XKI0N tn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI1P tn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI1N tn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI2P tn2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI2N tn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI3P tn3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI3N tn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI4P tn4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKI4N tn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enables above 16, ea = t4 and tk
XKA0P1 na0 tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA0P2 ea0 tn0 na0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA0N1 ea0 tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA0N2 ea0 tn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA0P3 ga0 ea0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA0N3 ga0 ea0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42 per unit of load
XKA1P1 na1 tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1P2 ea1 tn1 na1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1N1 ea1 tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1N2 ea1 tn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1P3 ga1 ea1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA1N3 ga1 ea1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKA2P1 na2 tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2P2 ea2 tn2 na2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2N1 ea2 tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2N2 ea2 tn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2P3 ga2 ea2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA2N3 ga2 ea2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XKA3P1 na3 tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA3P2 ea3 tn3 na3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA3N1 ea3 tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA3N2 ea3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA3P3 ga3 ea3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKA3N3 ga3 ea3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* enables below 16, eb = not t4 and not tk
XKB0P1 nb0 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0P2 eb0 t0 nb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0N1 eb0 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0N2 eb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0P3 gb0 eb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB0N3 gb0 eb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42 per unit of load
XKB1P1 nb1 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1P2 eb1 t1 nb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1N1 eb1 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1N2 eb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1P3 gb1 eb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB1N3 gb1 eb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKB2P1 nb2 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2P2 eb2 t2 nb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2N1 eb2 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2N2 eb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2P3 gb2 eb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB2N3 gb2 eb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XKB3P1 nb3 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3P2 eb3 t3 nb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3N1 eb3 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3N2 eb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3P3 gb3 eb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKB3N3 gb3 eb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XKHP gh tn4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKHN gh tn4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capacitor unit drivers, PMOS sized to the weight like the current unit drivers
XKCA0P ca0 ga0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCA0N ca0 ga0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCA1P ca1 ga1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKCA1N ca1 ga1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCA2P ca2 ga2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XKCA2N ca2 ga2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCA3P ca3 ga3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XKCA3N ca3 ga3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCB0P cb0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCB0N cb0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCB1P cb1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKCB1N cb1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCB2P cb2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XKCB2N cb2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCB3P cb3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XKCB3N cb3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCHP ch gh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKCHN ch gh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim current units
* A current unit moves the threshold more at a high input common mode and a capacitor unit slightly less,
* so each code switches one of each, on opposite sides. The sum also spreads less over the corners.
* XTH and XCH add the sixteenth unit below code 16, and XTD and XCD match their load on the other side.
XTA0 d1 ga0 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.82: about 3 mV a code at tt, rising with common mode
XTA1 d1 ga1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA2 d1 ga2 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTA3 d1 ga3 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB0 d2 gb0 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB1 d2 gb1 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB2 d2 gb2 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB3 d2 gb3 s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTH d2 gh s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTD d1 vdd s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.82 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim capacitor units, NMOS gate capacitance to the d node while c is high
XCA0 d2 ca0 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.35, about 1.3 fF: 4.5 mV a code at tt, falling with common mode
XCA1 d2 ca1 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA2 d2 ca2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCA3 d2 ca3 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB0 d1 cb0 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB1 d1 cb1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB2 d1 cb2 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB3 d1 cb3 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCH d1 ch d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCD d2 vss d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers
XMB1P r1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.5: light on o, drives one 1 um gate
XMB1N r1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2P r2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2N r2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch
* o2 low sets q through XMSP1 and clears qb through XMSN2, so both outputs move without waiting on the keeper.
XMSP1 q o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/0.15: 50 ps edge into 7 fF
XMSN1 q r1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: as XMSP1
XMSP2 qb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 qb r2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42/0.3: weak keeper, holds through reset
XMKN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Cwq q vss 2f ; wire estimate
Cwqb qb vss 2f ; wire estimate
.ends slicer
