* deskew lines from the shared strobe to their outputs, at codes 0 and 63, each loaded by a clock buffer
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/deskew_delay.spice

vsupply vdd 0 {vdd}

* shared strobe as in the demux deck
vstrobe drive 0 pulse(0 {vdd} 1n 50p 50p 450p 1n)
rsource drive drive_r 100
xsource drive_r shared shared_c vdd 0 rail_splitter
cwire shared 0 10f ; wire estimate, strobe across the byte
cwire_c shared_c 0 10f ; wire estimate, strobe across the byte

* code 0
xdeskew0 shared shared_c 0 0 0 0 0 0 0 0 0 0 0 0 0 sample_0 sample_c0 vdd 0 deskew_delay
xclock0 sample_0 sample_c0 0 0 0 vdd even0 odd0 vdd 0 clock_buffer
ceven0 even0 0 9f ; slicer clock input
codd0 odd0 0 9f ; slicer clock input

* code 63: even leaf 4 (Gray 110), odd leaf 3 (Gray 10), weight 1 on the odd tree
xdeskew63 shared shared_c 0 vdd vdd 0 vdd vdd 0 0 0 0 0 0 0 sample_63 sample_c63 vdd 0 deskew_delay
xclock63 sample_63 sample_c63 0 0 0 vdd even63 odd63 vdd 0 clock_buffer
ceven63 even63 0 9f ; slicer clock input
codd63 odd63 0 9f ; slicer clock input

.control
set num_threads=1
save shared sample_0 sample_63
tran 5p 6n
@MEASURES@
.endc
.end
