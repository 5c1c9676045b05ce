* setup and hold of the demux flops on their own, data edges swept across clock edges driven as in the demux
.include @HEADER@
.include @CELLS@
.include @DIR@/banks.spice

vsupply vdd 0 {vdd}

.control
set num_threads=1
save @SAVES@
tran 5p @TSTOP@
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt @SAVES@
rusage totcputime space
.endc
.end
