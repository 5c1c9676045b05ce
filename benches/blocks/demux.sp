* nile-strobe divider and demux timing
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/demux.spice

* Slicer arrival after the strobe at the ends of the deskew range. The corner is recognised by its
* supply. Each data change takes one end or the other from a second PRBS7, so one run puts the late
* end against setup and the early end against hold at every stage-one flop.
.param early={vdd < 1.75 ? 0.57n : (vdd > 1.85 ? 0.29n : 0.40n)}
.param late={vdd < 1.75 ? 1.03n : (vdd > 1.85 ? 0.51n : 0.72n)}
.csparam vsup={vdd}

* supplies, divider and demux on their own
vdd vdd 0 {vdd}
vclock vdd_clock 0 {vdd}

* strobe, 1 GHz, rising at 1 ns + k
vstrobe strobe_src 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rds strobe_src ds_a 100
Xds1n ds_b ds_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xds1p ds_b ds_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xds2n strobe ds_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xds2p strobe ds_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_strobe strobe 0 10f ; wire estimate, strobe across the byte

* divider reset
vrst rst_src 0 pwl(0 {vdd} 2.975n {vdd} 3.025n 0)
rdr rst_src dr_a 100
Xdr1n dr_b dr_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdr1p dr_b dr_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdr2n div_rst dr_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdr2p div_rst dr_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slicer outputs, PRBS7 split into even and odd bits, through the same drivers as the strobe
vqe qe_src 0 pwl(
+ 0 {vdd} {4.975n+early} {vdd} {5.025n+early} 0 {10.975n+early} 0 {11.025n+early} {vdd} {11.975n+late} {vdd}
+ {12.025n+late} 0 {16.975n+late} 0 {17.025n+late} {vdd} {18.975n+late} {vdd} {19.025n+late} 0 {22.975n+early} 0
+ {23.025n+early} {vdd} {23.975n+early} {vdd} {24.025n+early} 0 {24.975n+early} 0 {25.025n+early} {vdd} {25.975n+late} {vdd}
+ {26.025n+late} 0 {28.975n+early} 0 {29.025n+early} {vdd} {32.975n+early} {vdd} {33.025n+early} 0 {34.975n+late} 0
+ {35.025n+late} {vdd} {35.975n+early} {vdd} {36.025n+early} 0 {38.975n+late} 0 {39.025n+late} {vdd} {39.975n+early} {vdd}
+ {40.025n+early} 0 {40.975n+late} 0 {41.025n+late} {vdd} {42.975n+early} {vdd} {43.025n+early} 0 {44.975n+early} 0
+ {45.025n+early} {vdd} {47.975n+early} {vdd} {48.025n+early} 0 {48.975n+late} 0 {49.025n+late} {vdd} {49.975n+late} {vdd}
+ {50.025n+late} 0 {50.975n+late} 0 {51.025n+late} {vdd} {51.975n+late} {vdd} {52.025n+late} 0 {53.975n+late} 0
+ {54.025n+late} {vdd} {58.975n+late} {vdd} {59.025n+late} 0 {59.975n+late} 0 {60.025n+late} {vdd} {60.975n+early} {vdd}
+ {61.025n+early} 0 {64.975n+late} 0 {65.025n+late} {vdd} {67.975n+late} {vdd} {68.025n+late} 0 {70.975n+late} 0
+ {71.025n+late} {vdd} {71.975n+late} {vdd} {72.025n+late} 0 {73.975n+early} 0 {74.025n+early} {vdd} {74.975n+early} {vdd}
+ {75.025n+early} 0 {76.975n+late} 0 {77.025n+late} {vdd} {78.975n+early} {vdd} {79.025n+early} 0
+ )
rdqe qe_src dqe_a 100
Xdqe1n dqe_b dqe_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdqe1p dqe_b dqe_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdqe2n qe dqe_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdqe2p qe dqe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qe qe 0 5f ; wire estimate, slicer to demux
vqo qo_src 0 pwl(
+ 0 {vdd} {4.475n+late} {vdd} {4.525n+late} 0 {7.475n+late} 0 {7.525n+late} {vdd} {8.475n+late} {vdd}
+ {8.525n+late} 0 {10.475n+late} 0 {10.525n+late} {vdd} {11.475n+early} {vdd} {11.525n+early} 0 {13.475n+late} 0
+ {13.525n+late} {vdd} {15.475n+early} {vdd} {15.525n+early} 0 {16.475n+early} 0 {16.525n+early} {vdd} {18.475n+late} {vdd}
+ {18.525n+late} 0 {19.475n+early} 0 {19.525n+early} {vdd} {20.475n+late} {vdd} {20.525n+late} 0 {21.475n+early} 0
+ {21.525n+early} {vdd} {23.475n+late} {vdd} {23.525n+late} 0 {24.475n+early} 0 {24.525n+early} {vdd} {28.475n+early} {vdd}
+ {28.525n+early} 0 {29.475n+late} 0 {29.525n+late} {vdd} {31.475n+late} {vdd} {31.525n+late} 0 {34.475n+late} 0
+ {34.525n+late} {vdd} {36.475n+early} {vdd} {36.525n+early} 0 {37.475n+early} 0 {37.525n+early} {vdd} {38.475n+late} {vdd}
+ {38.525n+late} 0 {40.475n+late} 0 {40.525n+late} {vdd} {41.475n+early} {vdd} {41.525n+early} 0 {42.475n+late} 0
+ {42.525n+late} {vdd} {45.475n+late} {vdd} {45.525n+late} 0 {46.475n+late} 0 {46.525n+late} {vdd} {49.475n+late} {vdd}
+ {49.525n+late} 0 {51.475n+early} 0 {51.525n+early} {vdd} {53.475n+early} {vdd} {53.525n+early} 0 {55.475n+early} 0
+ {55.525n+early} {vdd} {56.475n+early} {vdd} {56.525n+early} 0 {57.475n+late} 0 {57.525n+late} {vdd} {58.475n+early} {vdd}
+ {58.525n+early} 0 {59.475n+early} 0 {59.525n+early} {vdd} {60.475n+early} {vdd} {60.525n+early} 0 {61.475n+early} 0
+ {61.525n+early} {vdd} {68.475n+early} {vdd} {68.525n+early} 0 {74.475n+early} 0 {74.525n+early} {vdd} {75.475n+late} {vdd}
+ {75.525n+late} 0
+ )
rdqo qo_src dqo_a 100
Xdqo1n dqo_b dqo_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdqo1p dqo_b dqo_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdqo2n qo dqo_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdqo2p qo dqo_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qo qo 0 5f ; wire estimate, slicer to demux

* blocks
xdivider strobe div_rst ck2 ck2b ck2q ck2qb ck4 ck4b rxclk vdd_clock 0 divider
xdemux qe qo ck2 ck2b ck2q ck2qb ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd_clock 0 demux

* wires and logic loads
Cw_ck2 ck2 0 5f ; wire estimate
Cw_ck2b ck2b 0 5f ; wire estimate
Cw_ck2q ck2q 0 5f ; wire estimate
Cw_ck2qb ck2qb 0 5f ; wire estimate
Cw_ck4 ck4 0 5f ; wire estimate
Cw_ck4b ck4b 0 5f ; wire estimate
Crxclk rxclk 0 20f ; logic clock input and wire
Crxd0 rxd0 0 8f ; logic input and wire
Crxd1 rxd1 0 8f ; logic input and wire
Crxd2 rxd2 0 8f ; logic input and wire
Crxd3 rxd3 0 8f ; logic input and wire
Crxd4 rxd4 0 8f ; logic input and wire
Crxd5 rxd5 0 8f ; logic input and wire
Crxd6 rxd6 0 8f ; logic input and wire
Crxd7 rxd7 0 8f ; logic input and wire

.control
set num_threads=1
tran 20p 78n
let half = vsup/2

* slicer arrival as built
meas tran early_strobe when v(strobe)=half rise=5
meas tran early_change when v(qe)=half cross=1
meas tran late_strobe when v(strobe)=half rise=12
meas tran late_change when v(qe)=half cross=3
let demux_arrival_early_ps = (early_change - early_strobe)*1e12
let demux_arrival_late_ps = (late_change - late_strobe)*1e12

* stage-one margins
* Each data change is paired with the sampling edge before and after it, within one 2 ns period, so no
* search runs off the record.
let setup_worst = 1
let hold_worst = 1
foreach pair 33:qe:ck2 33:qe:ck2b 39:qo:ck2q 39:qo:ck2qb
  strslice count $pair 0 2
  strslice data $pair 3 2
  strslice clock $pair 6 10
  let crossings = $count
  let n = 1
  while n le crossings
    meas tran change when v($data)=half cross=$&n
    if (change gt 12n) and (change lt 77n)
      let before = change - 2n
      let after = change + 2n
      meas tran edge_before when v($clock)=half rise=1 from=$&before to=$&change
      meas tran edge_after when v($clock)=half rise=1 from=$&change to=$&after
      let setup_worst = min(setup_worst, edge_after - change)
      let hold_worst = min(hold_worst, change - edge_before)
    end
    let n = n + 1
  end
end
let demux_setup_margin_ps = setup_worst*1e12
let demux_hold_margin_ps = hold_worst*1e12

* divider margins, ck2 and ck2q into the 1 GHz phase flops
let setup_worst = 1
let hold_worst = 1
foreach pair 1 2 3
  set data = ck2
  set clock = strobe_late
  if $pair eq 2
    set clock = strobe_late_n
  end
  if $pair eq 3
    set data = ck2q
  end
  let n = 1
  while n le 60
    meas tran change when v($data)=half cross=$&n from=10n
    let before = change - 1n
    let after = change + 1n
    meas tran edge_before when v(xdivider.$clock)=half rise=1 from=$&before to=$&change
    meas tran edge_after when v(xdivider.$clock)=half rise=1 from=$&change to=$&after
    let setup_worst = min(setup_worst, edge_after - change)
    let hold_worst = min(hold_worst, change - edge_before)
    let n = n + 1
  end
end
let divider_setup_margin_ps = setup_worst*1e12
let divider_hold_margin_ps = hold_worst*1e12

* words at the rxclk edges
compose stream values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0
let words = 0
let captured = vector(8*20)*0
let j = 1
while j le 19
  meas tran word_edge when v(rxclk)=half cross=$&j
  if (word_edge gt 12n) and (word_edge lt 77n)
    let i = 0
    while i lt 8
      let index = 8*words + i
      meas tran level find v(rxd$&i) at=$&word_edge
      let captured[index] = level gt half
      let i = i + 1
    end
    let words = words + 1
  end
  let j = j + 1
end

* Words may start at any even bit, so we take the best start and count what is left.
let total = 8*words
let demux_bit_errors = total
let start = 0
let word_start = -1
while start + total le length(stream)
  let count = 0
  let index = 0
  while (index lt total) and (count lt demux_bit_errors)
    if captured[index] ne stream[start + index]
      let count = count + 1
    end
    let index = index + 1
  end
  if count lt demux_bit_errors
    let demux_bit_errors = count
    let word_start = start
  end
  let start = start + 2
end

* divider and demux supply
meas tran clock_current avg i(vclock) from=14n to=78n
let divider_demux_power_uw = -clock_current*vsup*1e6

echo "demux_arrival_early_ps = $&demux_arrival_early_ps"
echo "demux_arrival_late_ps = $&demux_arrival_late_ps"
echo "demux_bit_errors = $&demux_bit_errors"
echo "demux_words = $&words"
echo "demux_word_start = $&word_start"
echo "demux_setup_margin_ps = $&demux_setup_margin_ps"
echo "demux_hold_margin_ps = $&demux_hold_margin_ps"
echo "divider_setup_margin_ps = $&divider_setup_margin_ps"
echo "divider_hold_margin_ps = $&divider_hold_margin_ps"
echo "divider_demux_power_uw = $&divider_demux_power_uw"
.endc
.end
