* divider and demux on the strobe, the bit's clocks through a stand-in for the deskew line, PRBS7 from slicer stand-ins
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/demux.spice
.include @DIR@/codes.spice
.include @DIR@/standins.spice

* separate supplies, so the divider and demux are measured alone
vsupply vdd 0 {vdd}
vblocks vdd_blocks 0 {vdd}

* shared strobe, idle low, then a 1 GHz burst
vstrobe drive 0 pulse(0 {vdd} @START@ 50p 50p 450p 1n)
rsource drive shared 100
cwire shared 0 10f ; wire estimate, strobe across the byte
vrst rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)

* bit clocks
* The deskew line is stood in for by the strobe delayed by the line's own insertion, rising and falling
* edges apart, as the insertion deck measured it at this corner and code.
vsample sample_drive 0 pulse(0 {vdd} @SAMPLE_START@ 50p 50p @SAMPLE_WIDTH@ 1n)
rsample sample_drive sample 100
xsample sample sample_t sample_c vdd 0 rail_splitter
xclock sample_t sample_c d0 d1 d2 d3 even odd vdd 0 clock_buffer
ceven even 0 9f ; slicer clock input
codd odd 0 9f ; slicer clock input

* byte clocks
xsplit shared shared_t shared_c vdd 0 rail_splitter
xdivider shared_t shared_c rst ck4 ck4b rxclk vdd_blocks 0 divider
cw_ck4 ck4 0 5f ; wire estimate
cw_ck4b ck4b 0 5f ; wire estimate
crxclk rxclk 0 20f ; logic input

xdemux qe qo even odd rst ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd_blocks 0 demux
crxd0 rxd0 0 3f
crxd1 rxd1 0 3f
crxd2 rxd2 0 3f
crxd3 rxd3 0 3f
crxd4 rxd4 0 3f
crxd5 rxd5 0 3f
crxd6 rxd6 0 3f
crxd7 rxd7 0 3f

.control
set num_threads=1
save @SAVES@ i(vblocks)
tran 20p @TSTOP@
let i_blocks = i(vblocks)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt @SAVES@ i_blocks
.endc
.end
