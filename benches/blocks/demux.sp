* nile-strobe divider and demux timing
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/demux.spice

* Slicer arrival after the strobe, ends of the deskew range. The corner is recognised by its supply.
.param arrival_early={vdd < 1.75 ? 0.57n : (vdd > 1.85 ? 0.29n : 0.40n)}
.param arrival_late={vdd < 1.75 ? 1.03n : (vdd > 1.85 ? 0.51n : 0.72n)}
.csparam vsup={vdd}
.csparam early_ps={arrival_early*1e12}
.csparam late_ps={arrival_late*1e12}

* supplies, divider with the early demux on its own
vdd vdd 0 {vdd}
vclock vdd_clock 0 {vdd}
vlate vdd_late 0 {vdd}

* strobe, 1 GHz, rising at 1 ns + k
vstrobe strobe_src 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rds strobe_src ds_a 100
Xds1n ds_b ds_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xds1p ds_b ds_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xds2n strobe ds_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xds2p strobe ds_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_strobe strobe 0 10f ; wire estimate, strobe across the byte

* divider reset
vrst rst_src 0 pwl(0 {vdd} 6.025n {vdd} 6.075n 0)
rdr rst_src dr_a 100
Xdr1n dr_b dr_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdr1p dr_b dr_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdr2n div_rst dr_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdr2p div_rst dr_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slicer outputs, PRBS7 split into even and odd bits, through the same drivers as the strobe
vqe_early qe_early_src 0 pwl(
+ 0.000n {vdd} 4.975n {vdd} 5.025n 0 10.975n 0 11.025n {vdd} 11.975n {vdd} 12.025n 0 16.975n 0
+ 17.025n {vdd} 18.975n {vdd} 19.025n 0 22.975n 0 23.025n {vdd} 23.975n {vdd} 24.025n 0 24.975n 0
+ 25.025n {vdd} 25.975n {vdd} 26.025n 0 28.975n 0 29.025n {vdd} 32.975n {vdd} 33.025n 0 34.975n 0
+ 35.025n {vdd} 35.975n {vdd} 36.025n 0 38.975n 0 39.025n {vdd} 39.975n {vdd} 40.025n 0 40.975n 0
+ 41.025n {vdd} 42.975n {vdd} 43.025n 0 44.975n 0 45.025n {vdd} 47.975n {vdd} 48.025n 0 48.975n 0
+ 49.025n {vdd} 49.975n {vdd} 50.025n 0 50.975n 0 51.025n {vdd} 51.975n {vdd} 52.025n 0 53.975n 0
+ 54.025n {vdd} 58.975n {vdd} 59.025n 0 59.975n 0 60.025n {vdd} 60.975n {vdd} 61.025n 0 64.975n 0
+ 65.025n {vdd} 67.975n {vdd} 68.025n 0 70.975n 0 71.025n {vdd} 71.975n {vdd} 72.025n 0 73.975n 0
+ 74.025n {vdd} 74.975n {vdd} 75.025n 0 76.975n 0 77.025n {vdd} 78.975n {vdd} 79.025n 0 79.975n 0
+ 80.025n {vdd} 81.975n {vdd} 82.025n 0 82.975n 0 83.025n {vdd} 83.975n {vdd} 84.025n 0 84.975n 0
+ 85.025n {vdd} 86.975n {vdd} 87.025n 0 87.975n 0 88.025n {vdd}
+ ) td={arrival_early}
rdee qe_early_src dee_a 100
Xdee1n dee_b dee_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdee1p dee_b dee_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdee2n qe_early dee_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdee2p qe_early dee_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qe_early qe_early 0 5f ; wire estimate, slicer to demux
vqo_early qo_early_src 0 pwl(
+ 0.000n {vdd} 4.475n {vdd} 4.525n 0 7.475n 0 7.525n {vdd} 8.475n {vdd} 8.525n 0 10.475n 0
+ 10.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 15.475n {vdd} 15.525n 0 16.475n 0
+ 16.525n {vdd} 18.475n {vdd} 18.525n 0 19.475n 0 19.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0
+ 21.525n {vdd} 23.475n {vdd} 23.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0
+ 29.525n {vdd} 31.475n {vdd} 31.525n 0 34.475n 0 34.525n {vdd} 36.475n {vdd} 36.525n 0 37.475n 0
+ 37.525n {vdd} 38.475n {vdd} 38.525n 0 40.475n 0 40.525n {vdd} 41.475n {vdd} 41.525n 0 42.475n 0
+ 42.525n {vdd} 45.475n {vdd} 45.525n 0 46.475n 0 46.525n {vdd} 49.475n {vdd} 49.525n 0 51.475n 0
+ 51.525n {vdd} 53.475n {vdd} 53.525n 0 55.475n 0 55.525n {vdd} 56.475n {vdd} 56.525n 0 57.475n 0
+ 57.525n {vdd} 58.475n {vdd} 58.525n 0 59.475n 0 59.525n {vdd} 60.475n {vdd} 60.525n 0 61.475n 0
+ 61.525n {vdd} 68.475n {vdd} 68.525n 0 74.475n 0 74.525n {vdd} 75.475n {vdd} 75.525n 0 80.475n 0
+ 80.525n {vdd} 82.475n {vdd} 82.525n 0 86.475n 0 86.525n {vdd} 87.475n {vdd} 87.525n 0 88.475n 0
+ 88.525n {vdd} 89.475n {vdd} 89.525n 0
+ ) td={arrival_early}
rdoe qo_early_src doe_a 100
Xdoe1n doe_b doe_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdoe1p doe_b doe_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdoe2n qo_early doe_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdoe2p qo_early doe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qo_early qo_early 0 5f ; wire estimate, slicer to demux
vqe_late qe_late_src 0 pwl(
+ 0.000n {vdd} 4.975n {vdd} 5.025n 0 10.975n 0 11.025n {vdd} 11.975n {vdd} 12.025n 0 16.975n 0
+ 17.025n {vdd} 18.975n {vdd} 19.025n 0 22.975n 0 23.025n {vdd} 23.975n {vdd} 24.025n 0 24.975n 0
+ 25.025n {vdd} 25.975n {vdd} 26.025n 0 28.975n 0 29.025n {vdd} 32.975n {vdd} 33.025n 0 34.975n 0
+ 35.025n {vdd} 35.975n {vdd} 36.025n 0 38.975n 0 39.025n {vdd} 39.975n {vdd} 40.025n 0 40.975n 0
+ 41.025n {vdd} 42.975n {vdd} 43.025n 0 44.975n 0 45.025n {vdd} 47.975n {vdd} 48.025n 0 48.975n 0
+ 49.025n {vdd} 49.975n {vdd} 50.025n 0 50.975n 0 51.025n {vdd} 51.975n {vdd} 52.025n 0 53.975n 0
+ 54.025n {vdd} 58.975n {vdd} 59.025n 0 59.975n 0 60.025n {vdd} 60.975n {vdd} 61.025n 0 64.975n 0
+ 65.025n {vdd} 67.975n {vdd} 68.025n 0 70.975n 0 71.025n {vdd} 71.975n {vdd} 72.025n 0 73.975n 0
+ 74.025n {vdd} 74.975n {vdd} 75.025n 0 76.975n 0 77.025n {vdd} 78.975n {vdd} 79.025n 0 79.975n 0
+ 80.025n {vdd} 81.975n {vdd} 82.025n 0 82.975n 0 83.025n {vdd} 83.975n {vdd} 84.025n 0 84.975n 0
+ 85.025n {vdd} 86.975n {vdd} 87.025n 0 87.975n 0 88.025n {vdd}
+ ) td={arrival_late}
rdel qe_late_src del_a 100
Xdel1n del_b del_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdel1p del_b del_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdel2n qe_late del_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdel2p qe_late del_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qe_late qe_late 0 5f ; wire estimate, slicer to demux
vqo_late qo_late_src 0 pwl(
+ 0.000n {vdd} 4.475n {vdd} 4.525n 0 7.475n 0 7.525n {vdd} 8.475n {vdd} 8.525n 0 10.475n 0
+ 10.525n {vdd} 11.475n {vdd} 11.525n 0 13.475n 0 13.525n {vdd} 15.475n {vdd} 15.525n 0 16.475n 0
+ 16.525n {vdd} 18.475n {vdd} 18.525n 0 19.475n 0 19.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0
+ 21.525n {vdd} 23.475n {vdd} 23.525n 0 24.475n 0 24.525n {vdd} 28.475n {vdd} 28.525n 0 29.475n 0
+ 29.525n {vdd} 31.475n {vdd} 31.525n 0 34.475n 0 34.525n {vdd} 36.475n {vdd} 36.525n 0 37.475n 0
+ 37.525n {vdd} 38.475n {vdd} 38.525n 0 40.475n 0 40.525n {vdd} 41.475n {vdd} 41.525n 0 42.475n 0
+ 42.525n {vdd} 45.475n {vdd} 45.525n 0 46.475n 0 46.525n {vdd} 49.475n {vdd} 49.525n 0 51.475n 0
+ 51.525n {vdd} 53.475n {vdd} 53.525n 0 55.475n 0 55.525n {vdd} 56.475n {vdd} 56.525n 0 57.475n 0
+ 57.525n {vdd} 58.475n {vdd} 58.525n 0 59.475n 0 59.525n {vdd} 60.475n {vdd} 60.525n 0 61.475n 0
+ 61.525n {vdd} 68.475n {vdd} 68.525n 0 74.475n 0 74.525n {vdd} 75.475n {vdd} 75.525n 0 80.475n 0
+ 80.525n {vdd} 82.475n {vdd} 82.525n 0 86.475n 0 86.525n {vdd} 87.475n {vdd} 87.525n 0 88.475n 0
+ 88.525n {vdd} 89.475n {vdd} 89.525n 0
+ ) td={arrival_late}
rdol qo_late_src dol_a 100
Xdol1n dol_b dol_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdol1p dol_b dol_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdol2n qo_late dol_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdol2p qo_late dol_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_qo_late qo_late 0 5f ; wire estimate, slicer to demux

* blocks
xdivider strobe div_rst ck2 ck2b ck2q ck2qb ck4 ck4b rxclk vdd_clock 0 divider
xearly qe_early qo_early ck2 ck2b ck2q ck2qb ck4 ck4b
+ early0 early1 early2 early3 early4 early5 early6 early7 vdd_clock 0 demux
xlate qe_late qo_late ck2 ck2b ck2q ck2qb ck4 ck4b
+ late0 late1 late2 late3 late4 late5 late6 late7 vdd_late 0 demux

* clock wires and logic loads
Cw_ck2 ck2 0 5f ; wire estimate
Cw_ck2b ck2b 0 5f ; wire estimate
Cw_ck2q ck2q 0 5f ; wire estimate
Cw_ck2qb ck2qb 0 5f ; wire estimate
Cw_ck4 ck4 0 5f ; wire estimate
Cw_ck4b ck4b 0 5f ; wire estimate
Crxclk rxclk 0 20f ; logic clock input and wire
Cearly0 early0 0 8f ; logic input and wire
Cearly1 early1 0 8f ; logic input and wire
Cearly2 early2 0 8f ; logic input and wire
Cearly3 early3 0 8f ; logic input and wire
Cearly4 early4 0 8f ; logic input and wire
Cearly5 early5 0 8f ; logic input and wire
Cearly6 early6 0 8f ; logic input and wire
Cearly7 early7 0 8f ; logic input and wire
Clate0 late0 0 8f ; logic input and wire
Clate1 late1 0 8f ; logic input and wire
Clate2 late2 0 8f ; logic input and wire
Clate3 late3 0 8f ; logic input and wire
Clate4 late4 0 8f ; logic input and wire
Clate5 late5 0 8f ; logic input and wire
Clate6 late6 0 8f ; logic input and wire
Clate7 late7 0 8f ; logic input and wire

* flop characterisation, one prepare edge and one test edge per 2 ns
vprobe_clock probe_clock_src 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rdpc probe_clock_src dpc_a 100
Xdpc1n dpc_b dpc_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpc1p dpc_b dpc_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpc2n probe_clock dpc_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpc2p probe_clock dpc_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_a probe_a_src 0 pwl(
+ 0 0 2.7050n 0 2.7550n {vdd} 4.7130n {vdd} 4.7630n 0 6.7210n 0 6.7710n {vdd} 8.7290n {vdd}
+ 8.7790n 0 10.7370n 0 10.7870n {vdd} 12.7450n {vdd} 12.7950n 0 14.7530n 0 14.8030n {vdd} 16.7610n {vdd}
+ 16.8110n 0 18.7690n 0 18.8190n {vdd} 20.7770n {vdd} 20.8270n 0 22.7850n 0 22.8350n {vdd} 24.7930n {vdd}
+ 24.8430n 0 26.8010n 0 26.8510n {vdd} 28.8090n {vdd} 28.8590n 0 30.8170n 0 30.8670n {vdd} 32.8250n {vdd}
+ 32.8750n 0 34.8330n 0 34.8830n {vdd} 36.8410n {vdd} 36.8910n 0 38.8490n 0 38.8990n {vdd} 40.8570n {vdd}
+ 40.9070n 0 42.8650n 0 42.9150n {vdd} 44.8730n {vdd} 44.9230n 0 46.8810n 0 46.9310n {vdd} 48.8890n {vdd}
+ 48.9390n 0 50.8970n 0 50.9470n {vdd} 52.9050n {vdd} 52.9550n 0 54.9130n 0 54.9630n {vdd} 56.9210n {vdd}
+ 56.9710n 0 58.9290n 0 58.9790n {vdd} 60.9370n {vdd} 60.9870n 0 62.9450n 0 62.9950n {vdd} 64.9530n {vdd}
+ 65.0030n 0 66.9610n 0 67.0110n {vdd} 68.9690n {vdd} 69.0190n 0 70.9770n 0 71.0270n {vdd} 72.9850n {vdd}
+ 73.0350n 0 74.9930n 0 75.0430n {vdd} 77.0010n {vdd} 77.0510n 0 79.0090n 0 79.0590n {vdd} 81.0170n {vdd}
+ 81.0670n 0
+ )
rdpa probe_a_src dpa_a 100
Xdpa1n dpa_b dpa_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpa1p dpa_b dpa_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpa2n probe_d_a dpa_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpa2p probe_d_a dpa_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_a probe_d_a probe_clock probe_q_a probe_qb_a vdd 0 flop
Cprobe_a probe_q_a 0 10f ; two flop inputs and wire
vprobe_b probe_b_src 0 pwl(
+ 0 0 2.7130n 0 2.7630n {vdd} 4.7210n {vdd} 4.7710n 0 6.7290n 0 6.7790n {vdd} 8.7370n {vdd}
+ 8.7870n 0 10.7450n 0 10.7950n {vdd} 12.7530n {vdd} 12.8030n 0 14.7610n 0 14.8110n {vdd} 16.7690n {vdd}
+ 16.8190n 0 18.7770n 0 18.8270n {vdd} 20.7850n {vdd} 20.8350n 0 22.7930n 0 22.8430n {vdd} 24.8010n {vdd}
+ 24.8510n 0 26.8090n 0 26.8590n {vdd} 28.8170n {vdd} 28.8670n 0 30.8250n 0 30.8750n {vdd} 32.8330n {vdd}
+ 32.8830n 0 34.8410n 0 34.8910n {vdd} 36.8490n {vdd} 36.8990n 0 38.8570n 0 38.9070n {vdd} 40.8650n {vdd}
+ 40.9150n 0 42.8730n 0 42.9230n {vdd} 44.8810n {vdd} 44.9310n 0 46.8890n 0 46.9390n {vdd} 48.8970n {vdd}
+ 48.9470n 0 50.9050n 0 50.9550n {vdd} 52.9130n {vdd} 52.9630n 0 54.9210n 0 54.9710n {vdd} 56.9290n {vdd}
+ 56.9790n 0 58.9370n 0 58.9870n {vdd} 60.9450n {vdd} 60.9950n 0 62.9530n 0 63.0030n {vdd} 64.9610n {vdd}
+ 65.0110n 0 66.9690n 0 67.0190n {vdd} 68.9770n {vdd} 69.0270n 0 70.9850n 0 71.0350n {vdd} 72.9930n {vdd}
+ 73.0430n 0 75.0010n 0 75.0510n {vdd} 77.0090n {vdd} 77.0590n 0 79.0170n 0 79.0670n {vdd} 81.0250n {vdd}
+ 81.0750n 0
+ )
rdpb probe_b_src dpb_a 100
Xdpb1n dpb_b dpb_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpb1p dpb_b dpb_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpb2n probe_d_b dpb_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpb2p probe_d_b dpb_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprobe_b probe_d_b probe_clock probe_q_b probe_qb_b vdd 0 flop
Cprobe_b probe_q_b 0 10f ; two flop inputs and wire

.control
set num_threads=1
tran 5p 90n
let half = vsup/2

* arrival of the slicer data after the strobe
meas tran strobe_edge when v(strobe)=$&half rise=5
meas tran early_edge when v(qe_early)=$&half cross=1
meas tran late_edge when v(qe_late)=$&half cross=1
let demux_arrival_early_ps = (early_edge - strobe_edge)*1e12
let demux_arrival_late_ps = (late_edge - strobe_edge)*1e12
echo "demux_arrival_early_ps = $&demux_arrival_early_ps"
echo "demux_arrival_late_ps = $&demux_arrival_late_ps"

* stage one margins
* Every data change is paired with the sampling edges either side of it, so no search can run off the
* end of the record.
let setup_worst = 1
let hold_worst = 1
let crossings = 42
foreach data qe_early qe_late
  foreach clock ck2 ck2b
    let n = 1
    while n <= crossings
      meas tran change when v($data)=$&half cross=$&n
      if (change > 14n) and (change < 86n)
        let before = change - 2n
        let after = change + 2n
        meas tran edge_before when v($clock)=$&half rise=1 from=$&before to=$&change
        meas tran edge_after when v($clock)=$&half rise=1 from=$&change to=$&after
        if (edge_after - change) < setup_worst
          let setup_worst = edge_after - change
        end
        if (change - edge_before) < hold_worst
          let hold_worst = change - edge_before
        end
      end
      let n = n + 1
    end
  end
end
let crossings = 45
foreach data qo_early qo_late
  foreach clock ck2q ck2qb
    let n = 1
    while n <= crossings
      meas tran change when v($data)=$&half cross=$&n
      if (change > 14n) and (change < 86n)
        let before = change - 2n
        let after = change + 2n
        meas tran edge_before when v($clock)=$&half rise=1 from=$&before to=$&change
        meas tran edge_after when v($clock)=$&half rise=1 from=$&change to=$&after
        if (edge_after - change) < setup_worst
          let setup_worst = edge_after - change
        end
        if (change - edge_before) < hold_worst
          let hold_worst = change - edge_before
        end
      end
      let n = n + 1
    end
  end
end
let demux_setup_margin_ps = setup_worst*1e12
let demux_hold_margin_ps = hold_worst*1e12

* words at the rxclk edges
compose stream values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
let words = 0
let early_bits = vector(8*20)
let late_bits = vector(8*20)
let j = 1
while j <= 19
  meas tran word_edge when v(rxclk)=$&half cross=$&j
  if (word_edge > 20n) and (word_edge < 88.5n)
    let i = 0
    while i < 8
      let index = 8*words + i
      meas tran level find v(early$&i) at=$&word_edge
      let early_bits[index] = level > half
      meas tran level find v(late$&i) at=$&word_edge
      let late_bits[index] = level > half
      let i = i + 1
    end
    let words = words + 1
  end
  let j = j + 1
end

* Words may start at any even bit, so we take the start that fits best and count what is left.
let total = 8*words
let errors_early = total
let errors_late = total
let start = 0
while start + total <= length(stream)
  let count_early = 0
  let count_late = 0
  let index = 0
  while index < total
    let expected = stream[start + index]
    if early_bits[index] <> expected
      let count_early = count_early + 1
    end
    if late_bits[index] <> expected
      let count_late = count_late + 1
    end
    let index = index + 1
  end
  if count_early < errors_early
    let errors_early = count_early
    let start_early = start
  end
  if count_late < errors_late
    let errors_late = count_late
    let start_late = start
  end
  let start = start + 2
end
let demux_bit_errors = errors_early + errors_late
let demux_words = words

* divider with one demux
meas tran clock_current avg i(vclock) from=24n to=88n
let divider_demux_power_uw = -clock_current*vsup*1e6

* flop characterisation
* Tests run in order of data time for each polarity: a rising data edge on even tests, a falling one on
* odd tests. The setup is the last lead before clock to q grows by 10 %, and the hold is the earliest
* lag after which the old value is kept with less than 10 % disturbance on q.
let reference = vector(2)
let setup_edge = vector(2)
let setup_done = vector(2)
let hold_edge = vector(2)
let hold_set = vector(2)
let m = 0
while m < 20
  let polarity = 0
  while polarity < 2
    let n = 2*m + polarity
    let cycle = 2*n + 3
    let change_index = n + 1
    foreach probe a b
      meas tran probe_edge when v(probe_clock)=$&half rise=$&cycle
      meas tran probe_change when v(probe_d_$probe)=$&half cross=$&change_index
      let offset = probe_change - probe_edge
      let settled = probe_edge + 0.6n
      meas tran probe_level find v(probe_q_$probe) at=$&settled
      let captured = (probe_level > half) = (polarity = 0)
      if captured
        meas tran probe_out when v(probe_q_$probe)=$&half cross=1 from=$&probe_edge to=$&settled
        let delay = probe_out - probe_edge
        if reference[polarity] = 0
          let reference[polarity] = delay
        end
        if (setup_done[polarity] = 0) and (delay <= 1.1*reference[polarity])
          let setup_edge[polarity] = -offset
        else
          let setup_done[polarity] = 1
        end
        let hold_set[polarity] = 0
      else
        let setup_done[polarity] = 1
        meas tran probe_high max v(probe_q_$probe) from=$&probe_edge to=$&settled
        meas tran probe_low min v(probe_q_$probe) from=$&probe_edge to=$&settled
        if polarity = 0
          let disturbance = probe_high
        else
          let disturbance = vsup - probe_low
        end
        if disturbance < 0.1*vsup
          if hold_set[polarity] = 0
            let hold_edge[polarity] = offset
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
let flop_clock_to_q_ps = 1e12*max(reference)
let flop_setup_ps = 1e12*max(setup_edge)
let flop_hold_ps = 1e12*max(hold_edge)
let demux_setup_slack_ps = demux_setup_margin_ps - flop_setup_ps
let demux_hold_slack_ps = demux_hold_margin_ps - flop_hold_ps

echo "demux_bit_errors = $&demux_bit_errors"
echo "demux_words = $&demux_words"
echo "demux_word_start_early = $&start_early"
echo "demux_word_start_late = $&start_late"
echo "demux_setup_margin_ps = $&demux_setup_margin_ps"
echo "demux_hold_margin_ps = $&demux_hold_margin_ps"
echo "demux_setup_slack_ps = $&demux_setup_slack_ps"
echo "demux_hold_slack_ps = $&demux_hold_slack_ps"
echo "divider_demux_power_uw = $&divider_demux_power_uw"
echo "flop_clock_to_q_ps = $&flop_clock_to_q_ps"
echo "flop_setup_ps = $&flop_setup_ps"
echo "flop_hold_ps = $&flop_hold_ps"
.endc
.end
