* switchable on-die termination, 60 ohm to vss
.subckt termination pad en vss

* poly legs
* One 5.73 um leg has 59 ohm in its head alone, so four legs in parallel make up the 44 ohm.
XR1 pad drain vss sky130_fd_pr__res_high_po_5p73 l=1.81 ; 59 head + 117 body, 176 ohm a leg
XR2 pad drain vss sky130_fd_pr__res_high_po_5p73 l=1.81
XR3 pad drain vss sky130_fd_pr__res_high_po_5p73 l=1.81
XR4 pad drain vss sky130_fd_pr__res_high_po_5p73 l=1.81

* enable switch
* The switch sits on the vss side of the legs, so it sees only about 40 mV and stays linear.
* Its off capacitance (about 40 fF with the gate overlap) still reaches the pad through the
* legs and is not counted in the 200 fF of pad_esd.
XM1 drain en vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 ; 50/0.15: 16 ohm on at tt

Cw1 drain vss 5f ; wire estimate, four legs to the switch

.ends termination
