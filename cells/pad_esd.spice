* DQ/DQS pad with secondary ESD diodes
.subckt pad_esd pad vdd vss

* ESD diodes
XD1 vss pad sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=24 ; 2 x 10 um n+ stripe, about 26 fF
XD2 pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=20 perim=24 ; 2 x 10 um p+ stripe, about 11 fF

* pad plate
* The MIM stands in for the bond pad metal and trims this cell alone to 200 fF at 0.15 V.
* The termination's off switch and the receiver gate come on top (about 243 fF in all).
XC1 pad vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 ; about 142 fF
Cw1 pad vss 20f ; wire estimate, pad to receiver

.ends pad_esd
