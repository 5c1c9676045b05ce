* flop and flop_reset clock to q, setup and hold
.include @HEADER@
.include @CELLS@

.csparam vsup={vdd}
vdd vdd 0 {vdd}

* clock, 1 GHz
vclock clock_src 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rdc clock_src dc_a 100
Xdc1n dc_b dc_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdc1p dc_b dc_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdc2n clock dc_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdc2p clock dc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Every 2 ns a prepare edge loads the old value and a test edge follows. The data change moves by
* 8 ps a test and alternates in polarity. Probes a and c start 8 ps earlier than b and d, so each
* cell is swept in 8 ps steps for each polarity.
vlow low 0 0
vprobe_a probe_a_src 0 pwl(
+ 0 0 2.7250n 0 2.7750n {vdd} 4.7330n {vdd} 4.7830n 0 6.7410n 0 6.7910n {vdd} 8.7490n {vdd}
+ 8.7990n 0 10.7570n 0 10.8070n {vdd} 12.7650n {vdd} 12.8150n 0 14.7730n 0 14.8230n {vdd} 16.7810n {vdd}
+ 16.8310n 0 18.7890n 0 18.8390n {vdd} 20.7970n {vdd} 20.8470n 0 22.8050n 0 22.8550n {vdd} 24.8130n {vdd}
+ 24.8630n 0 26.8210n 0 26.8710n {vdd} 28.8290n {vdd} 28.8790n 0 30.8370n 0 30.8870n {vdd} 32.8450n {vdd}
+ 32.8950n 0 34.8530n 0 34.9030n {vdd} 36.8610n {vdd} 36.9110n 0 38.8690n 0 38.9190n {vdd} 40.8770n {vdd}
+ 40.9270n 0 42.8850n 0 42.9350n {vdd} 44.8930n {vdd} 44.9430n 0 46.9010n 0 46.9510n {vdd} 48.9090n {vdd}
+ 48.9590n 0 50.9170n 0 50.9670n {vdd} 52.9250n {vdd} 52.9750n 0 54.9330n 0 54.9830n {vdd} 56.9410n {vdd}
+ 56.9910n 0 58.9490n 0 58.9990n {vdd} 60.9570n {vdd} 61.0070n 0 62.9650n 0 63.0150n {vdd} 64.9730n {vdd}
+ 65.0230n 0 66.9810n 0 67.0310n {vdd} 68.9890n {vdd} 69.0390n 0 70.9970n 0 71.0470n {vdd} 73.0050n {vdd}
+ 73.0550n 0
+ )
rdpa probe_a_src dpa_a 100
Xdpa1n dpa_b dpa_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpa1p dpa_b dpa_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpa2n d_a dpa_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpa2p d_a dpa_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa d_a clock q_a qb_a vdd 0 flop
Cq_a q_a 0 10f ; two flop inputs and wire

vprobe_b probe_b_src 0 pwl(
+ 0 0 2.7330n 0 2.7830n {vdd} 4.7410n {vdd} 4.7910n 0 6.7490n 0 6.7990n {vdd} 8.7570n {vdd}
+ 8.8070n 0 10.7650n 0 10.8150n {vdd} 12.7730n {vdd} 12.8230n 0 14.7810n 0 14.8310n {vdd} 16.7890n {vdd}
+ 16.8390n 0 18.7970n 0 18.8470n {vdd} 20.8050n {vdd} 20.8550n 0 22.8130n 0 22.8630n {vdd} 24.8210n {vdd}
+ 24.8710n 0 26.8290n 0 26.8790n {vdd} 28.8370n {vdd} 28.8870n 0 30.8450n 0 30.8950n {vdd} 32.8530n {vdd}
+ 32.9030n 0 34.8610n 0 34.9110n {vdd} 36.8690n {vdd} 36.9190n 0 38.8770n 0 38.9270n {vdd} 40.8850n {vdd}
+ 40.9350n 0 42.8930n 0 42.9430n {vdd} 44.9010n {vdd} 44.9510n 0 46.9090n 0 46.9590n {vdd} 48.9170n {vdd}
+ 48.9670n 0 50.9250n 0 50.9750n {vdd} 52.9330n {vdd} 52.9830n 0 54.9410n 0 54.9910n {vdd} 56.9490n {vdd}
+ 56.9990n 0 58.9570n 0 59.0070n {vdd} 60.9650n {vdd} 61.0150n 0 62.9730n 0 63.0230n {vdd} 64.9810n {vdd}
+ 65.0310n 0 66.9890n 0 67.0390n {vdd} 68.9970n {vdd} 69.0470n 0 71.0050n 0 71.0550n {vdd} 73.0130n {vdd}
+ 73.0630n 0
+ )
rdpb probe_b_src dpb_a 100
Xdpb1n dpb_b dpb_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpb1p dpb_b dpb_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpb2n d_b dpb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpb2p d_b dpb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb d_b clock q_b qb_b vdd 0 flop
Cq_b q_b 0 10f ; two flop inputs and wire

vprobe_c probe_c_src 0 pwl(
+ 0 0 2.7250n 0 2.7750n {vdd} 4.7330n {vdd} 4.7830n 0 6.7410n 0 6.7910n {vdd} 8.7490n {vdd}
+ 8.7990n 0 10.7570n 0 10.8070n {vdd} 12.7650n {vdd} 12.8150n 0 14.7730n 0 14.8230n {vdd} 16.7810n {vdd}
+ 16.8310n 0 18.7890n 0 18.8390n {vdd} 20.7970n {vdd} 20.8470n 0 22.8050n 0 22.8550n {vdd} 24.8130n {vdd}
+ 24.8630n 0 26.8210n 0 26.8710n {vdd} 28.8290n {vdd} 28.8790n 0 30.8370n 0 30.8870n {vdd} 32.8450n {vdd}
+ 32.8950n 0 34.8530n 0 34.9030n {vdd} 36.8610n {vdd} 36.9110n 0 38.8690n 0 38.9190n {vdd} 40.8770n {vdd}
+ 40.9270n 0 42.8850n 0 42.9350n {vdd} 44.8930n {vdd} 44.9430n 0 46.9010n 0 46.9510n {vdd} 48.9090n {vdd}
+ 48.9590n 0 50.9170n 0 50.9670n {vdd} 52.9250n {vdd} 52.9750n 0 54.9330n 0 54.9830n {vdd} 56.9410n {vdd}
+ 56.9910n 0 58.9490n 0 58.9990n {vdd} 60.9570n {vdd} 61.0070n 0 62.9650n 0 63.0150n {vdd} 64.9730n {vdd}
+ 65.0230n 0 66.9810n 0 67.0310n {vdd} 68.9890n {vdd} 69.0390n 0 70.9970n 0 71.0470n {vdd} 73.0050n {vdd}
+ 73.0550n 0
+ )
rdpc probe_c_src dpc_a 100
Xdpc1n dpc_b dpc_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpc1p dpc_b dpc_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpc2n d_c dpc_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpc2p d_c dpc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc d_c clock low q_c qb_c vdd 0 flop_reset
Cq_c q_c 0 10f ; two flop inputs and wire

vprobe_d probe_d_src 0 pwl(
+ 0 0 2.7330n 0 2.7830n {vdd} 4.7410n {vdd} 4.7910n 0 6.7490n 0 6.7990n {vdd} 8.7570n {vdd}
+ 8.8070n 0 10.7650n 0 10.8150n {vdd} 12.7730n {vdd} 12.8230n 0 14.7810n 0 14.8310n {vdd} 16.7890n {vdd}
+ 16.8390n 0 18.7970n 0 18.8470n {vdd} 20.8050n {vdd} 20.8550n 0 22.8130n 0 22.8630n {vdd} 24.8210n {vdd}
+ 24.8710n 0 26.8290n 0 26.8790n {vdd} 28.8370n {vdd} 28.8870n 0 30.8450n 0 30.8950n {vdd} 32.8530n {vdd}
+ 32.9030n 0 34.8610n 0 34.9110n {vdd} 36.8690n {vdd} 36.9190n 0 38.8770n 0 38.9270n {vdd} 40.8850n {vdd}
+ 40.9350n 0 42.8930n 0 42.9430n {vdd} 44.9010n {vdd} 44.9510n 0 46.9090n 0 46.9590n {vdd} 48.9170n {vdd}
+ 48.9670n 0 50.9250n 0 50.9750n {vdd} 52.9330n {vdd} 52.9830n 0 54.9410n 0 54.9910n {vdd} 56.9490n {vdd}
+ 56.9990n 0 58.9570n 0 59.0070n {vdd} 60.9650n {vdd} 61.0150n 0 62.9730n 0 63.0230n {vdd} 64.9810n {vdd}
+ 65.0310n 0 66.9890n 0 67.0390n {vdd} 68.9970n {vdd} 69.0470n 0 71.0050n 0 71.0550n {vdd} 73.0130n {vdd}
+ 73.0630n 0
+ )
rdpd probe_d_src dpd_a 100
Xdpd1n dpd_b dpd_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpd1p dpd_b dpd_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpd2n d_d dpd_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpd2p d_d dpd_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd d_d clock low q_d qb_d vdd 0 flop_reset
Cq_d q_d 0 10f ; two flop inputs and wire

* reset while the clock runs with d high, asserted at 75.25 ns
vreset reset_src 0 pwl(0 0 75.225n 0 75.275n {vdd})
rdrs reset_src drs_a 100
Xdrs1n drs_b drs_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdrs1p drs_b drs_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrs2n reset drs_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrs2p reset drs_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr high clock reset q_r qb_r vdd 0 flop_reset
vhigh high 0 {vdd}
Cq_r q_r 0 10f ; two flop inputs and wire

.control
set num_threads=1
tran 10p 77n
let half = vsup/2

* For each polarity the tests run in order of data time. Setup is the last lead before clock to q grows
* by 10 %, and hold is the earliest lag from which on the old value is kept with q moving less than 10 %.
foreach cell 1 2
  set first = a
  set second = b
  if $cell eq 2
    set first = c
    set second = d
  end
  let reference = vector(2)*0
  let setup_time = vector(2)*0
  let setup_done = vector(2)*0
  let hold_time = vector(2)*0
  let hold_set = vector(2)*0
  let m = 0
  while m lt 18
    let polarity = 0
    while polarity lt 2
      let n = 2*m + polarity
      let cycle = 2*n + 3
      let change_index = n + 1
      foreach probe $first $second
        meas tran test_edge when v(clock)=half rise=$&cycle
        meas tran test_change when v(d_$probe)=half cross=$&change_index
        let offset = test_change - test_edge
        let settled = test_edge + 0.6n
        meas tran test_level find v(q_$probe) at=$&settled
        let new_value = (test_level gt half) eq (polarity eq 0)
        if new_value
          meas tran test_out when v(q_$probe)=half cross=1 from=$&test_edge to=$&settled
          let delay = test_out - test_edge
          if reference[polarity] eq 0
            let reference[polarity] = delay
          end
          if (setup_done[polarity] eq 0) and (delay le 1.1*reference[polarity])
            let setup_time[polarity] = -offset
          else
            let setup_done[polarity] = 1
          end
          let hold_set[polarity] = 0
        else
          let setup_done[polarity] = 1
          meas tran test_high max v(q_$probe) from=$&test_edge to=$&settled
          meas tran test_low min v(q_$probe) from=$&test_edge to=$&settled
          let disturbance = test_high
          if polarity eq 1
            let disturbance = vsup - test_low
          end
          if disturbance lt 0.1*vsup
            if hold_set[polarity] eq 0
              let hold_time[polarity] = offset
              let hold_set[polarity] = 1
            end
          else
            let hold_set[polarity] = 0
          end
        end
      end
      let polarity = polarity + 1
    end
    let m = m + 1
  end
  let clock_to_q_ps = 1e12*vecmax(reference)
  let setup_ps = 1e12*vecmax(setup_time)
  let hold_ps = 1e12*vecmax(hold_time)
  if $cell eq 1
    echo "flop_clock_to_q_ps = $&clock_to_q_ps"
    echo "flop_setup_ps = $&setup_ps"
    echo "flop_hold_ps = $&hold_ps"
  else
    echo "flop_reset_clock_to_q_ps = $&clock_to_q_ps"
    echo "flop_reset_setup_ps = $&setup_ps"
    echo "flop_reset_hold_ps = $&hold_ps"
  end
end

* reset to q
meas tran reset_edge when v(reset)=half rise=1
meas tran reset_out when v(q_r)=half fall=1 from=70n
let flop_reset_reset_to_q_ps = (reset_out - reset_edge)*1e12
echo "flop_reset_reset_to_q_ps = $&flop_reset_reset_to_q_ps"
.endc
.end
