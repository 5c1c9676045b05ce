wrdata layouts read by measure.waveform
vsup vdd 0 1.8
rload vdd 0 1.8k
vclk rxclk 0 pulse(0 1.8 0.2n 50p 50p 0.45n 1n)
rclk rxclk 0 10k
.control
set num_threads=1
tran 0.1n 1n
let i_vdd = i(vsup)
set wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt rxclk i_vdd
unset wr_singlescale
wrdata wrdata_pairs.txt rxclk i_vdd
.endc
.end
