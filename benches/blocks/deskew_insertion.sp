* deskew lines from the strobe source to the slicer clocks, at codes 0 and 63, each clock loaded by a slicer
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/byte.spice

vsupply vdd 0 {vdd}
vbyte vdd_byte 0 {vdd}

@RAILS@
* The seven other lanes' deskew inputs. With both lines below the strobe carries one input more than
* a byte has, which slows its edges by a few picoseconds.
xbyte_strobe shared_t shared_c vdd_byte 0 byte_strobe_loads

* code 0
@LINE0@
xclock0 sample_t0 sample_c0 0 0 0 vdd even0 odd0 vdd 0 clock_buffer
Cw_even0 even0 0 5f ; wire estimate
Cw_odd0 odd0 0 5f ; wire estimate
xeven0 inp inn even0 0 0 0 0 vdd qe0 qeb0 vdd 0 slicer
xodd0 inp inn odd0 0 0 0 0 vdd qo0 qob0 vdd 0 slicer

* code 63
@LINE63@
xclock63 sample_t63 sample_c63 0 0 0 vdd even63 odd63 vdd 0 clock_buffer
Cw_even63 even63 0 5f ; wire estimate
Cw_odd63 odd63 0 5f ; wire estimate
xeven63 inp inn even63 0 0 0 0 vdd qe63 qeb63 vdd 0 slicer
xodd63 inp inn odd63 0 0 0 0 vdd qo63 qob63 vdd 0 slicer

* slicer inputs held 20 mV apart
vinp inp 0 0.51
vinn inn 0 0.49

.control
set num_threads=1
save drive shared_t even0 odd0 even63 odd63
tran 5p 7n
@MEASURES@
.endc
.end
