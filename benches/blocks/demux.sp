* divider and demux behind two slicers on a small PRBS7, clocked through the deskew line and clock buffer
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/demux.spice
.include @ROOT@/hier/byte.spice
.include @DIR@/codes.spice
.include @DIR@/data.spice

* separate supplies, so the divider and demux are measured alone
vsupply vdd 0 {vdd}
vblocks vdd_blocks 0 {vdd}
* the seven other lanes' loads on the shared nets
vbyte vdd_byte 0 {vdd}

@RAILS@
xbyte_strobe shared_t shared_c vdd_byte 0 byte_strobe_loads
vrst rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)

* bit clocks
@LINE@
xclock sample_t sample_c d0 d1 d2 d3 even odd vdd 0 clock_buffer
Cw_even even 0 5f ; wire estimate
Cw_odd odd 0 5f ; wire estimate

* slicers
* The PRBS7 sources sit on the preamplifier's output common mode, and 1k stands for its output resistance.
vcm cm 0 0.5
rdata_p sp inp 1k
rdata_n sn inn 1k
Cw_inp inp 0 3f ; wire estimate
Cw_inn inn 0 3f ; wire estimate
xeven inp inn even 0 0 0 0 vdd qe qeb vdd 0 slicer
xodd inp inn odd 0 0 0 0 vdd qo qob vdd 0 slicer

* byte clocks
xdivider shared_t shared_c rst ck4 ck4b rxclk vdd_blocks 0 divider
Cw_ck4 ck4 0 5f ; wire estimate
Cw_ck4b ck4b 0 5f ; wire estimate
xbyte_clock ck4 ck4b vdd_byte 0 byte_clock_loads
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
rusage totcputime space
.endc
.end
