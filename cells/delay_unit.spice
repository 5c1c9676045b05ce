* two-rail delay unit, one inverter a rail, held still while en is low
.subckt delay_unit in_t in_c out_t out_c en vdd vss

* enable phase
XMN5 en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum: en moves only while the strobe is idle
XMP5 en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Rail switches, shared by both rail inverters because each edge pulls one rail up and the
* other down. They sit on the supply side, so the taps carry no extra junction.
XMP6 rail_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 20/0.15: with the wider inverters below, the unit keeps its delay
XMN6 rail_n en vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 ; 8.4/0.15, same ratio as the rail inverters

* rail inverters
XMN1 out_t in_t rail_n vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52 ; 0.97/0.15, 15 % over the ungated unit to make up for the rail switches
XMP1 out_t in_t rail_p vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18
XMN2 out_c in_c rail_n vss sky130_fd_pr__nfet_01v8 w=0.97 l=0.15 ad=0.281 as=0.281 pd=2.52 ps=2.52
XMP2 out_c in_c rail_p vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18

* cross-coupled keeper
* The keeper is minimum size but still costs about 15 ps a unit, because its nfet fights
* each rising rail until the other rail falls. It also halves the ss to ff spread of the unit.
XMN3 out_c out_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP3 out_c out_t vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN4 out_t out_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP4 out_t out_c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Held state. A held unit pulls out_t low, and the line wires each unit so that this is its
* idle level, so enabling or holding a unit while the strobe is idle moves no tap. The pull-down
* also sets the held state at power-up, where the keeper alone could settle midway.
XMN7 out_t en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum: beats the keeper pfet
XMN8 out_c vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; off, matches the junction on out_t

* wire estimates
Cw_rail_p rail_p vss 1f ; switched rail along both inverters
Cw_rail_n rail_n vss 1f
Cw_out_t out_t vss 0.5f ; drain strap to the keeper
Cw_out_c out_c vss 0.5f
.ends
